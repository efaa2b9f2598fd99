#pragma once

#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace settle::logic {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a Liberty boolean expression: ! and postfix ' for not, & * or a space for and, | + for or,
// ^ for xor, parentheses, 0 and 1
class Expression {
public:
    static Expression parse(const std::string& text);

    bool eval(const std::map<std::string, bool>& values) const;  // throws Error on an unbound name
    std::vector<std::string> variables() const;                  // sorted, unique
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

// minimal sum of products over vars, written as Liberty ("(A&!B) | (C)" style, or "0" / "1");
// truth(bits) is called with bits[k] the value of vars[k]
std::string sum_of_products(const std::vector<std::string>& vars,
                            const std::function<bool(const std::vector<bool>&)>& truth);

// true when both expressions agree on every assignment of the union of their variables
bool equivalent(const Expression& a, const Expression& b);

}
