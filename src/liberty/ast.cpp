#include "liberty/ast.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <ostream>
#include <sstream>

namespace settle::liberty {

// values

std::string unquote(const std::string& text) {
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') return text.substr(1, text.size() - 2);
    return text;
}

std::string quote(const std::string& text) { return "\"" + text + "\""; }

std::string format_number(double value) {
    if (!std::isfinite(value)) throw Error("cannot write a number that is not finite (" + std::to_string(value) + ")");
    if (value == 0) return "0";  // also -0
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    // %g drops trailing zeros already; shorten the exponent "e-05" to "e-5"
    std::string s = buffer;
    auto e = s.find('e');
    if (e != std::string::npos) {
        std::string mantissa = s.substr(0, e);
        std::string exponent = s.substr(e + 1);
        char sign = '+';
        std::size_t k = 0;
        if (!exponent.empty() && (exponent[0] == '+' || exponent[0] == '-')) {
            sign = exponent[0];
            k = 1;
        }
        while (k + 1 < exponent.size() && exponent[k] == '0') ++k;
        s = mantissa + "e" + (sign == '-' ? "-" : "") + exponent.substr(k);
    }
    return s;
}

namespace {

bool parse_double(const std::string& text, double& value) {
    if (text.empty()) return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE) return false;
    while (*end == ' ' || *end == '\t') ++end;
    return *end == '\0' && std::isfinite(value);
}

}  // namespace

std::string Attribute::text() const { return values.empty() ? std::string() : unquote(values.front()); }

double Attribute::number() const {
    double value = 0;
    if (values.empty() || !parse_double(text(), value))
        throw Error("attribute " + name + " is not a number: '" + (values.empty() ? "" : values.front()) + "'");
    return value;
}

std::vector<double> Attribute::numbers() const {
    std::vector<double> out;
    for (const auto& v : values) {
        std::string s = unquote(v);
        std::size_t i = 0;
        while (i < s.size()) {
            while (i < s.size() && (s[i] == ',' || s[i] == ' ' || s[i] == '\t' || s[i] == '\n' || s[i] == '\r' ||
                                    s[i] == '\\'))
                ++i;
            if (i >= s.size()) break;
            std::size_t j = i;
            while (j < s.size() && !(s[j] == ',' || s[j] == ' ' || s[j] == '\t' || s[j] == '\n' || s[j] == '\r' ||
                                     s[j] == '\\'))
                ++j;
            double value = 0;
            std::string token = s.substr(i, j - i);
            if (!parse_double(token, value))
                throw Error("attribute " + name + " holds '" + token + "', which is not a number");
            out.push_back(value);
            i = j;
        }
    }
    return out;
}

bool operator==(const Attribute& a, const Attribute& b) {
    return a.name == b.name && a.complex == b.complex && a.values == b.values;
}

bool operator==(const Group& a, const Group& b) {
    return a.type == b.type && a.names == b.names && a.attributes == b.attributes && a.groups == b.groups;
}

// groups

const Attribute* Group::attribute(const std::string& name) const {
    for (const auto& a : attributes)
        if (a.name == name) return &a;
    return nullptr;
}

Attribute& Group::set(const std::string& name, const std::string& value) {
    for (auto& a : attributes)
        if (a.name == name && !a.complex) {
            a.values = {value};
            return a;
        }
    Attribute a;
    a.name = name;
    a.values = {value};
    attributes.push_back(std::move(a));
    return attributes.back();
}

const Group* Group::group(const std::string& type_, const std::string& name) const {
    for (const auto& g : groups)
        if (g.type == type_ && (name.empty() || (!g.names.empty() && g.names.front() == name))) return &g;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(const std::string& type_) const {
    std::vector<const Group*> out;
    for (const auto& g : groups)
        if (g.type == type_) out.push_back(&g);
    return out;
}

Group& Group::add(const std::string& type_, const std::string& name) {
    Group g;
    g.type = type_;
    if (!name.empty()) g.names.push_back(name);
    groups.push_back(std::move(g));
    return groups.back();
}

// parser

namespace {

bool is_name_char(char c) {
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_' || c == '.' ||
           c == '-' || c == '$' || c == '[' || c == ']';
}

std::string printable(char c) {
    if (c >= 32 && c < 127) return std::string("'") + c + "'";
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "byte 0x%02x", static_cast<unsigned char>(c));
    return buffer;
}

class Parser {
public:
    Parser(const std::string& text, const std::string& source)
        : p_(text.data()), end_(text.data() + text.size()), source_(source) {}

    Group run() {
        skip_blank();
        if (p_ == end_) fail(line_, "no library group");
        Group library;
        int line = line_;
        std::string name = read_name();
        skip_blank();
        if (p_ == end_ || *p_ != '(') fail(line_, "expected '(' after " + name);
        std::vector<std::string> args = read_arguments(name, line);
        skip_blank();
        if (p_ == end_) fail(line_, "unexpected end of file after " + name + " (...): expected '{'");
        if (*p_ != '{') fail(line_, "expected '{' after " + name + " (...), found " + printable(*p_));
        ++p_;
        library.type = name;
        for (auto& a : args) library.names.push_back(unquote(a));
        read_body(library, line);
        skip_blank();
        if (p_ != end_) fail(line_, "unexpected text after the closing '}' of " + name + ": " + printable(*p_));
        return library;
    }

private:
    const char* p_;
    const char* end_;
    const std::string& source_;
    int line_ = 1;

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    // a backslash followed by a line end (optionally \r\n); returns the length of it, 0 if none
    std::size_t continuation(const char* q) const {
        if (q >= end_ || *q != '\\') return 0;
        if (q + 1 < end_ && q[1] == '\n') return 2;
        if (q + 2 < end_ && q[1] == '\r' && q[2] == '\n') return 3;
        return 0;
    }

    // skips blanks, comments and continuations; with newlines = false it stops at a line end
    void skip_blank(bool newlines = true) {
        while (p_ < end_) {
            char c = *p_;
            if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++p_;
            } else if (c == '\n') {
                if (!newlines) return;
                ++line_;
                ++p_;
            } else if (c == '/' && p_ + 1 < end_ && p_[1] == '*') {
                int start = line_;
                p_ += 2;
                while (true) {
                    if (p_ + 1 >= end_) fail(start, "unterminated comment");
                    if (*p_ == '*' && p_[1] == '/') break;
                    if (*p_ == '\n') ++line_;
                    ++p_;
                }
                p_ += 2;
            } else if (c == '/' && p_ + 1 < end_ && p_[1] == '/') {
                while (p_ < end_ && *p_ != '\n') ++p_;
            } else if (std::size_t n = continuation(p_)) {
                p_ += n;
                ++line_;
            } else {
                return;
            }
        }
    }

    std::string read_name() {
        const char* start = p_;
        while (p_ < end_ && is_name_char(*p_)) ++p_;
        if (p_ == start) {
            if (p_ == end_) fail(line_, "unexpected end of file");
            fail(line_, "unexpected character " + printable(*p_));
        }
        return std::string(start, p_);
    }

    // at the opening quote; returns the string with its quotes, continuations removed
    std::string read_string() {
        int start = line_;
        std::string out;
        out.push_back('"');
        ++p_;
        while (true) {
            if (p_ >= end_) fail(start, "unterminated string");
            char c = *p_;
            if (c == '"') {
                ++p_;
                break;
            }
            if (c == '\n') fail(start, "unterminated string");
            if (c == '\\') {
                if (std::size_t n = continuation(p_)) {
                    p_ += n;
                    ++line_;
                    continue;
                }
                // an escaped character stays as written
                out.push_back(c);
                ++p_;
                if (p_ < end_ && *p_ != '\n') out.push_back(*p_++);
                continue;
            }
            out.push_back(c);
            ++p_;
        }
        out.push_back('"');
        return out;
    }

    // at '('; returns the values up to the matching ')'
    std::vector<std::string> read_arguments(const std::string& name, int line) {
        ++p_;
        std::vector<std::string> values;
        while (true) {
            skip_blank();
            if (p_ == end_) fail(line, "unexpected end of file in the arguments of " + name);
            char c = *p_;
            if (c == ')') {
                ++p_;
                return values;
            }
            if (c == ',') {
                ++p_;
                continue;
            }
            if (c == '"') {
                values.push_back(read_string());
                continue;
            }
            const char* start = p_;
            while (p_ < end_) {
                char d = *p_;
                if (d == ',' || d == ')' || d == ' ' || d == '\t' || d == '\r' || d == '\n' || d == '"' || d == '(' ||
                    d == ';' || d == '{' || d == '}' || d == '\\' || (d == '/' && p_ + 1 < end_ && (p_[1] == '*' || p_[1] == '/')))
                    break;
                ++p_;
            }
            if (p_ == start) fail(line_, "unexpected " + printable(c) + " in the arguments of " + name);
            values.emplace_back(start, p_);
        }
    }

    // after ':'; the value runs to ';', a line end or '}'
    std::string read_simple_value(const std::string& name) {
        skip_blank(false);
        if (p_ == end_ || *p_ == '\n' || *p_ == ';' || *p_ == '}') fail(line_, "missing value of " + name);
        std::string value;
        if (*p_ == '"') {
            value = read_string();
        } else {
            while (p_ < end_) {
                char c = *p_;
                if (c == ';' || c == '\n' || c == '}') break;
                if (c == '/' && p_ + 1 < end_ && (p_[1] == '*' || p_[1] == '/')) break;
                if (std::size_t n = continuation(p_)) {
                    p_ += n;
                    ++line_;
                    value.push_back(' ');
                    continue;
                }
                if (c == '"' || c == '{' || c == ':')
                    fail(line_, "unexpected " + printable(c) + " in the value of " + name);
                value.push_back(c);
                ++p_;
            }
            while (!value.empty() && (value.back() == ' ' || value.back() == '\t' || value.back() == '\r'))
                value.pop_back();
        }
        skip_blank(false);
        if (p_ < end_ && *p_ == ';') {
            ++p_;
        } else if (p_ < end_ && *p_ != '\n' && *p_ != '}') {
            fail(line_, "unexpected " + printable(*p_) + " after the value of " + name);
        }
        return value;
    }

    // after '{'; reads statements up to the matching '}'
    void read_body(Group& group, int open_line) {
        while (true) {
            skip_blank();
            if (p_ == end_) {
                std::string what = group.type;
                if (!group.names.empty()) what += " (" + group.names.front() + ")";
                fail(line_, "unexpected end of file: group " + what + " opened at line " + std::to_string(open_line) +
                                " is not closed");
            }
            if (*p_ == '}') {
                ++p_;
                return;
            }
            if (*p_ == ';') {  // a stray semicolon, as after a group
                ++p_;
                continue;
            }
            int line = line_;
            std::string name = read_name();
            skip_blank(false);
            if (p_ < end_ && *p_ == ':') {
                ++p_;
                Attribute a;
                a.name = std::move(name);
                a.values.push_back(read_simple_value(a.name));
                group.attributes.push_back(std::move(a));
                continue;
            }
            if (p_ < end_ && *p_ == '(') {
                std::vector<std::string> args = read_arguments(name, line);
                skip_blank();
                if (p_ < end_ && *p_ == '{') {
                    ++p_;
                    Group child;
                    child.type = std::move(name);
                    child.names.reserve(args.size());
                    for (auto& a : args) child.names.push_back(unquote(a));
                    read_body(child, line);
                    group.groups.push_back(std::move(child));
                    continue;
                }
                if (p_ < end_ && *p_ == ';') ++p_;
                Attribute a;
                a.name = std::move(name);
                a.values = std::move(args);
                a.complex = true;
                group.attributes.push_back(std::move(a));
                continue;
            }
            if (p_ == end_) fail(line, "unexpected end of file after " + name);
            fail(line_, "expected ':' or '(' after " + name + ", found " + printable(*p_));
        }
    }
};

}  // namespace

Group parse(const std::string& text, const std::string& source) { return Parser(text, source).run(); }

Group read(const std::string& path) {
    std::FILE* file = std::fopen(path.c_str(), "rb");
    if (!file) throw Error(path + ": cannot open: " + std::strerror(errno));
    std::string text;
    char buffer[1 << 16];
    std::size_t n;
    while ((n = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, n);
    bool bad = std::ferror(file);
    std::fclose(file);
    if (bad) throw Error(path + ": read error");
    return parse(text, path);
}

// writer

namespace {

void write_indent(std::ostream& out, int indent) {
    for (int i = 0; i < indent; ++i) out << "  ";
}

}  // namespace

void write(const Group& group, std::ostream& out, int indent) {
    write_indent(out, indent);
    out << group.type << " (";
    for (std::size_t i = 0; i < group.names.size(); ++i) out << (i ? ", " : "") << quote(group.names[i]);
    out << ") {\n";
    for (const auto& a : group.attributes) {
        write_indent(out, indent + 1);
        if (!a.complex) {
            out << a.name << " : " << (a.values.empty() ? std::string("\"\"") : a.values.front()) << " ;\n";
            continue;
        }
        std::size_t length = 0;
        for (const auto& v : a.values) length += v.size() + 2;
        // the rows of a table one a line, other long lists too
        bool rows = a.values.size() > 1 && (a.name == "values" || length > 100);
        out << a.name << " (";
        for (std::size_t i = 0; i < a.values.size(); ++i) {
            if (i) {
                out << ",";
                if (rows) {
                    out << " \\\n";
                    write_indent(out, indent + 3);
                } else {
                    out << " ";
                }
            }
            out << a.values[i];
        }
        out << ") ;\n";
    }
    for (const auto& g : group.groups) write(g, out, indent + 1);
    write_indent(out, indent);
    out << "}\n";
}

void write_file(const Group& group, const std::string& path) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw Error(path + ": cannot open for writing");
    write(group, out);
    out.flush();
    if (!out) throw Error(path + ": write error");
}

}  // namespace settle::liberty
