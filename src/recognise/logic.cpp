#include "recognise/logic.hpp"

#include <algorithm>
#include <cctype>
#include <set>

namespace settle::logic {

struct Expression::Node {
    enum class Op { constant, name, negate, conjoin, disjoin, exclusive };
    Op op = Op::constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Expression::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr make(Node::Op op, NodePtr left, NodePtr right = nullptr)
{
    auto node = std::make_shared<Node>();
    node->op = op;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

bool name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' ||
           c == '.';
}

// Liberty precedence: not, then xor, then and, then or
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr run()
    {
        skip();
        if (at_ >= text_.size())
            fail("empty expression");
        NodePtr root = disjunction();
        skip();
        if (at_ < text_.size())
            fail(std::string("unexpected '") + text_[at_] + "'");
        return root;
    }

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("function \"" + text_ + "\" at column " + std::to_string(at_ + 1) + ": " +
                    message);
    }

    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool starts_operand()
    {
        skip();
        if (at_ >= text_.size())
            return false;
        const char c = text_[at_];
        return name_start(c) || c == '(' || c == '!' || c == '0' || c == '1';
    }

    NodePtr disjunction()
    {
        NodePtr node = conjunction();
        for (;;) {
            skip();
            if (at_ < text_.size() && (text_[at_] == '|' || text_[at_] == '+')) {
                ++at_;
                node = make(Node::Op::disjoin, node, conjunction());
            } else {
                return node;
            }
        }
    }

    NodePtr conjunction()
    {
        NodePtr node = exclusive();
        for (;;) {
            skip();
            if (at_ < text_.size() && (text_[at_] == '&' || text_[at_] == '*')) {
                ++at_;
                node = make(Node::Op::conjoin, node, exclusive());
            } else if (starts_operand()) {
                node = make(Node::Op::conjoin, node, exclusive());
            } else {
                return node;
            }
        }
    }

    NodePtr exclusive()
    {
        NodePtr node = unary();
        for (;;) {
            skip();
            if (at_ < text_.size() && text_[at_] == '^') {
                ++at_;
                node = make(Node::Op::exclusive, node, unary());
            } else {
                return node;
            }
        }
    }

    NodePtr unary()
    {
        skip();
        if (at_ < text_.size() && text_[at_] == '!') {
            ++at_;
            return make(Node::Op::negate, unary());
        }
        NodePtr node = primary();
        for (;;) {
            skip();
            if (at_ < text_.size() && text_[at_] == '\'') {
                ++at_;
                node = make(Node::Op::negate, node);
            } else {
                return node;
            }
        }
    }

    NodePtr primary()
    {
        skip();
        if (at_ >= text_.size())
            fail("missing operand");
        const char c = text_[at_];
        if (c == '(') {
            ++at_;
            NodePtr inner = disjunction();
            skip();
            if (at_ >= text_.size() || text_[at_] != ')')
                fail("missing ')'");
            ++at_;
            return inner;
        }
        if (c == '0' || c == '1') {
            ++at_;
            if (at_ < text_.size() && name_char(text_[at_]))
                fail("garbled constant");
            auto node = std::make_shared<Node>();
            node->op = Node::Op::constant;
            node->value = c == '1';
            return node;
        }
        if (name_start(c)) {
            const std::size_t start = at_;
            while (at_ < text_.size() && name_char(text_[at_]))
                ++at_;
            auto node = std::make_shared<Node>();
            node->op = Node::Op::name;
            node->name = text_.substr(start, at_ - start);
            return node;
        }
        fail(std::string("unexpected '") + c + "'");
    }

    const std::string& text_;
    std::size_t at_ = 0;
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values, const std::string& text)
{
    switch (node.op) {
    case Node::Op::constant:
        return node.value;
    case Node::Op::name: {
        const auto found = values.find(node.name);
        if (found == values.end())
            throw Error("function \"" + text + "\": no value for " + node.name);
        return found->second;
    }
    case Node::Op::negate:
        return !evaluate(*node.left, values, text);
    case Node::Op::conjoin:
        return evaluate(*node.left, values, text) && evaluate(*node.right, values, text);
    case Node::Op::disjoin:
        return evaluate(*node.left, values, text) || evaluate(*node.right, values, text);
    case Node::Op::exclusive:
        return evaluate(*node.left, values, text) != evaluate(*node.right, values, text);
    }
    return false;
}

void collect(const Node& node, std::set<std::string>& names)
{
    if (node.op == Node::Op::name)
        names.insert(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

// a product term: care marks the variables present, value their polarity
struct Cube {
    unsigned care = 0;
    unsigned value = 0;
};

int literals(const Cube& cube)
{
    int count = 0;
    for (unsigned bits = cube.care; bits; bits &= bits - 1)
        ++count;
    return count;
}

bool covers(const Cube& cube, unsigned minterm)
{
    return (minterm & cube.care) == cube.value;
}

// order of terms in the written function: by variable, positive before negative before absent
bool term_before(const Cube& a, const Cube& b, std::size_t count)
{
    for (std::size_t k = 0; k < count; ++k) {
        const unsigned bit = 1u << k;
        const auto rank = [bit](const Cube& cube) {
            if (!(cube.care & bit))
                return 2;
            return (cube.value & bit) ? 0 : 1;
        };
        if (rank(a) != rank(b))
            return rank(a) < rank(b);
    }
    return false;
}

// smallest cover of the on-set by primes: fewest terms, then fewest literals
class Cover {
public:
    Cover(const std::vector<Cube>& primes, const std::vector<unsigned>& onset)
        : primes_(primes), onset_(onset)
    {
    }

    std::vector<int> best()
    {
        for (std::size_t limit = 1; limit <= onset_.size(); ++limit) {
            std::vector<int> chosen;
            search(chosen, limit);
            if (found_)
                return best_;
        }
        return best_;
    }

private:
    void search(std::vector<int>& chosen, std::size_t limit)
    {
        unsigned open = 0;
        bool any_open = false;
        for (unsigned minterm : onset_) {
            const bool covered = std::any_of(chosen.begin(), chosen.end(), [&](int prime) {
                return covers(primes_[prime], minterm);
            });
            if (!covered) {
                open = minterm;
                any_open = true;
                break;
            }
        }
        if (!any_open) {
            int cost = 0;
            for (int prime : chosen)
                cost += literals(primes_[prime]);
            if (!found_ || cost < best_cost_) {
                found_ = true;
                best_cost_ = cost;
                best_ = chosen;
            }
            return;
        }
        if (chosen.size() >= limit)
            return;
        for (std::size_t prime = 0; prime < primes_.size(); ++prime) {
            if (!covers(primes_[prime], open))
                continue;
            chosen.push_back(static_cast<int>(prime));
            search(chosen, limit);
            chosen.pop_back();
        }
    }

    const std::vector<Cube>& primes_;
    const std::vector<unsigned>& onset_;
    bool found_ = false;
    int best_cost_ = 0;
    std::vector<int> best_;
};

}

Expression Expression::parse(const std::string& text)
{
    Expression expression;
    expression.text_ = text;
    expression.root_ = Parser(text).run();
    return expression;
}

bool Expression::eval(const std::map<std::string, bool>& values) const
{
    if (!root_)
        throw Error("empty function");
    return evaluate(*root_, values, text_);
}

std::vector<std::string> Expression::variables() const
{
    std::set<std::string> names;
    if (root_)
        collect(*root_, names);
    return {names.begin(), names.end()};
}

std::string sum_of_products(const std::vector<std::string>& vars,
                            const std::function<bool(const std::vector<bool>&)>& truth)
{
    const std::size_t count = vars.size();
    if (count > 12)
        throw Error("sum of products over " + std::to_string(count) +
                    " variables is more than this search handles");

    const unsigned states = 1u << count;
    std::vector<bool> table(states);
    std::vector<unsigned> onset;
    for (unsigned minterm = 0; minterm < states; ++minterm) {
        std::vector<bool> bits(count);
        for (std::size_t k = 0; k < count; ++k)
            bits[k] = (minterm >> k) & 1u;
        table[minterm] = truth(bits);
        if (table[minterm])
            onset.push_back(minterm);
    }
    if (onset.empty())
        return "0";
    if (onset.size() == states)
        return "1";

    // implicants by exhaustion over every cube, then the primes among them
    const auto implicant = [&](const Cube& cube) {
        for (unsigned minterm = 0; minterm < states; ++minterm)
            if (covers(cube, minterm) && !table[minterm])
                return false;
        return true;
    };
    std::vector<Cube> primes;
    for (unsigned care = 0; care < states; ++care) {
        for (unsigned value = care;; value = (value - 1) & care) {
            const Cube cube{care, value};
            if (implicant(cube)) {
                bool prime = true;
                for (std::size_t k = 0; k < count && prime; ++k) {
                    const unsigned bit = 1u << k;
                    if (care & bit)
                        prime = !implicant(Cube{care & ~bit, value & ~bit});
                }
                if (prime)
                    primes.push_back(cube);
            }
            if (value == 0)
                break;
        }
    }
    std::sort(primes.begin(), primes.end(),
              [count](const Cube& a, const Cube& b) { return term_before(a, b, count); });

    std::vector<Cube> terms;
    for (int prime : Cover(primes, onset).best())
        terms.push_back(primes[prime]);
    std::sort(terms.begin(), terms.end(),
              [count](const Cube& a, const Cube& b) { return term_before(a, b, count); });

    std::string text;
    for (const Cube& term : terms) {
        std::string product;
        for (std::size_t k = 0; k < count; ++k) {
            const unsigned bit = 1u << k;
            if (!(term.care & bit))
                continue;
            if (!product.empty())
                product += "&";
            product += (term.value & bit) ? vars[k] : "!" + vars[k];
        }
        if (!text.empty())
            text += " | ";
        text += terms.size() > 1 ? "(" + product + ")" : product;
    }
    return text;
}

bool equivalent(const Expression& a, const Expression& b)
{
    std::set<std::string> names;
    for (const std::string& name : a.variables())
        names.insert(name);
    for (const std::string& name : b.variables())
        names.insert(name);
    const std::vector<std::string> vars(names.begin(), names.end());
    if (vars.size() > 20)
        throw Error("too many variables to compare \"" + a.text() + "\" and \"" + b.text() + "\"");

    std::map<std::string, bool> values;
    for (unsigned long state = 0; state < (1ul << vars.size()); ++state) {
        for (std::size_t k = 0; k < vars.size(); ++k)
            values[vars[k]] = (state >> k) & 1u;
        if (a.eval(values) != b.eval(values))
            return false;
    }
    return true;
}

}
