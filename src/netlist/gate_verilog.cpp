#include "netlist/gate_verilog.hpp"

#include <algorithm>
#include <cctype>

#include "netlist/netlist.hpp"

namespace settle::netlist {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

std::vector<Token> tokens_of(const std::string& text, const std::string& source)
{
    std::vector<Token> out;
    int line = 1;
    for (std::size_t k = 0; k < text.size();) {
        char c = text[k];
        if (c == '\n') {
            ++line;
            ++k;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++k;
        } else if (text.compare(k, 2, "//") == 0) {
            k = text.find('\n', k);
            if (k == std::string::npos)
                k = text.size();
        } else if (text.compare(k, 2, "/*") == 0) {
            std::size_t end = text.find("*/", k + 2);
            if (end == std::string::npos)
                throw Error(source + ":" + std::to_string(line) + ": a comment is not closed");
            line += static_cast<int>(std::count(text.begin() + static_cast<long>(k), text.begin() + static_cast<long>(end), '\n'));
            k = end + 2;
        } else if (c == '`') {
            // compiler directives, such as `timescale, take the rest of their line
            k = text.find('\n', k);
            if (k == std::string::npos)
                k = text.size();
        } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '\\' || c == '$') {
            std::size_t end = k + 1;
            if (c == '\\') {
                while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])))
                    ++end;
            } else {
                while (end < text.size()
                       && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_' || text[end] == '$'))
                    ++end;
            }
            out.push_back({text.substr(k, end - k), line});
            k = end;
        } else {
            out.push_back({std::string(1, c), line});
            ++k;
        }
    }
    return out;
}

class Reader {
public:
    Reader(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    GateDesign module()
    {
        GateDesign design;
        expect("module");
        design.name = name();
        if (peek() == "(") {
            next();
            while (peek() != ")") {
                name();
                if (peek() == ",")
                    next();
            }
            next();
        }
        expect(";");
        while (peek() != "endmodule") {
            std::string word = peek();
            if (word == "input" || word == "output" || word == "wire") {
                next();
                if (peek() == "[")
                    fail("a bus, which the reader does not take");
                auto& list = word == "input" ? design.inputs : word == "output" ? design.outputs : design.wires;
                for (;;) {
                    list.push_back(name());
                    if (peek() != ",")
                        break;
                    next();
                }
                expect(";");
            } else if (word == "assign" || word == "always" || word == "reg" || word == "initial") {
                fail("a " + word + " statement, which a gate-level netlist does not hold");
            } else {
                design.instances.push_back(instance());
            }
        }
        next();
        if (at_ < tokens_.size())
            fail("a second module or text after endmodule");
        return design;
    }

private:
    GateInstance instance()
    {
        GateInstance out;
        out.cell = name();
        out.name = name();
        expect("(");
        while (peek() != ")") {
            if (peek() != ".")
                fail("a connection by position in " + out.name + ", which the reader does not take");
            next();
            std::string pin = name();
            expect("(");
            std::string net;
            if (peek() != ")")
                net = name();
            expect(")");
            out.pins.push_back({pin, net});
            if (peek() == ",")
                next();
        }
        next();
        expect(";");
        return out;
    }

    const std::string& peek()
    {
        if (at_ >= tokens_.size())
            throw Error(source_ + ": the module ends early");
        return tokens_[at_].text;
    }

    std::string next()
    {
        std::string text = peek();
        ++at_;
        return text;
    }

    void expect(const std::string& word)
    {
        if (peek() != word)
            fail("\"" + word + "\" expected, not \"" + peek() + "\"");
        next();
    }

    std::string name()
    {
        std::string text = peek();
        if (!(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_' || text[0] == '\\'))
            fail("a name expected, not \"" + text + "\"");
        return next();
    }

    [[noreturn]] void fail(const std::string& what)
    {
        int line = at_ < tokens_.size() ? tokens_[at_].line : (tokens_.empty() ? 0 : tokens_.back().line);
        throw Error(source_ + ":" + std::to_string(line) + ": " + what);
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t at_ = 0;
};

}

GateDesign read_gate_verilog(const std::string& text, const std::string& source)
{
    return Reader(tokens_of(text, source), source).module();
}

}
