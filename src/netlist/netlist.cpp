#include "netlist/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

namespace settle::netlist {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

struct Line {
    std::string text;
    int number = 0;
};

// a value that begins like a number is taken as one and must then be well formed
bool looks_numeric(const std::string& token)
{
    std::size_t at = 0;
    if (at < token.size() && (token[at] == '+' || token[at] == '-'))
        ++at;
    if (at < token.size() && token[at] == '.')
        ++at;
    return at < token.size() && std::isdigit(static_cast<unsigned char>(token[at]));
}

// ';' starts a comment anywhere, '$' only after white space because names may hold it
std::string strip_inline_comment(const std::string& text)
{
    for (std::size_t at = 0; at < text.size(); ++at) {
        const bool spaced = at == 0 || std::isspace(static_cast<unsigned char>(text[at - 1]));
        if (text[at] == ';' || (text[at] == '$' && spaced))
            return text.substr(0, at);
    }
    return text;
}

// split on white space, with "name = value" joined into one token
std::vector<std::string> tokens_of(const std::string& text)
{
    std::vector<std::string> raw;
    std::istringstream in(text);
    for (std::string word; in >> word;)
        raw.push_back(word);

    std::vector<std::string> joined;
    for (std::size_t k = 0; k < raw.size(); ++k) {
        const bool leads = raw[k].front() == '=';
        const bool trails = raw[k].back() == '=';
        if (leads && !joined.empty())
            joined.back() += raw[k];
        else
            joined.push_back(raw[k]);
        if ((trails || raw[k] == "=") && k + 1 < raw.size())
            joined.back() += raw[++k];
    }
    return joined;
}

std::optional<Kind> mos_polarity(const std::string& model)
{
    const std::string name = lower(model);
    for (const char* mark : {"nfet", "nmos", "nch"})
        if (name.find(mark) != std::string::npos)
            return Kind::nmos;
    for (const char* mark : {"pfet", "pmos", "pch"})
        if (name.find(mark) != std::string::npos)
            return Kind::pmos;
    return std::nullopt;
}

class Reader {
public:
    explicit Reader(std::string source) : source_(std::move(source)) {}

    Netlist run(const std::string& text)
    {
        Netlist netlist;
        netlist.source = source_;
        const std::vector<Line> lines = logical_lines(text);

        std::optional<Subckt> open;
        int open_line = 0;
        for (const Line& line : lines) {
            const std::string& body = line.text;
            const std::string folded = lower(body);

            if (starts_with(folded, "*.pininfo")) {
                if (open)
                    read_pininfo(body, *open);
                continue;
            }
            if (body.empty() || body[0] == '*')
                continue;

            const std::vector<std::string> words = tokens_of(body);
            if (words.empty())
                continue;
            const std::string keyword = lower(words[0]);

            if (keyword == ".subckt") {
                if (open)
                    fail(line.number, "nested .subckt inside " + open->name);
                if (words.size() < 2)
                    fail(line.number, ".subckt without a name");
                open = Subckt{};
                open->name = words[1];
                open_line = line.number;
                for (std::size_t k = 2; k < words.size(); ++k)
                    if (words[k].find('=') == std::string::npos && lower(words[k]) != "params:")
                        open->ports.push_back(words[k]);
                continue;
            }
            if (keyword == ".ends") {
                if (!open)
                    fail(line.number, ".ends without .subckt");
                netlist.subckts.push_back(std::move(*open));
                open.reset();
                continue;
            }
            if (keyword == ".include" || keyword == ".inc" || keyword == ".lib")
                fail(line.number, keyword + " is not followed by this reader");
            // statements outside a subcircuit belong to a deck, not to a cell
            if (keyword[0] == '.' || !open)
                continue;
            open->devices.push_back(read_device(words, line.number));
        }
        if (open)
            fail(open_line, "subcircuit " + open->name + " has no .ends (truncated file?)");

        resolve_instances(netlist);
        return netlist;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    std::vector<Line> logical_lines(const std::string& text) const
    {
        std::vector<Line> lines;
        std::istringstream in(text);
        int number = 0;
        for (std::string raw; std::getline(in, raw);) {
            ++number;
            if (!raw.empty() && raw.back() == '\r')
                raw.pop_back();

            std::size_t first = raw.find_first_not_of(" \t");
            std::string body = first == std::string::npos ? "" : raw.substr(first);
            if (!body.empty() && body[0] == '*') {
                lines.push_back({body, number});
                continue;
            }
            body = strip_inline_comment(body);

            if (!body.empty() && body[0] == '+') {
                // a continuation after a comment line belongs to the last statement
                auto target = std::find_if(lines.rbegin(), lines.rend(), [](const Line& line) {
                    return !line.text.empty() && line.text[0] != '*';
                });
                if (target == lines.rend())
                    fail(number, "continuation line without a statement");
                target->text += " " + body.substr(1);
                continue;
            }
            lines.push_back({body, number});
        }
        return lines;
    }

    void read_pininfo(const std::string& body, Subckt& cell) const
    {
        std::istringstream in(body);
        std::string word;
        in >> word;
        while (in >> word) {
            const std::size_t colon = word.rfind(':');
            if (colon == std::string::npos || colon == 0 || colon + 1 >= word.size())
                continue;
            cell.pin_info[word.substr(0, colon)] = word.substr(colon + 1);
        }
    }

    void read_param(const std::string& word, Device& device, int line) const
    {
        const std::size_t equal = word.find('=');
        const std::string key = lower(word.substr(0, equal));
        const std::string value = word.substr(equal + 1);
        if (key.empty())
            fail(line, "parameter without a name in " + device.name);
        if (!looks_numeric(value))
            return;
        try {
            device.params[key] = parse_value(value);
        } catch (const Error&) {
            fail(line, "garbled number '" + value + "' for " + key + " of " + device.name);
        }
    }

    Device read_device(const std::vector<std::string>& words, int line) const
    {
        Device device;
        device.name = words[0];
        const unsigned char first = static_cast<unsigned char>(words[0][0]);
        const auto letter = static_cast<char>(std::tolower(first));

        std::vector<std::string> plain;
        for (std::size_t k = 1; k < words.size(); ++k) {
            if (words[k].find('=') != std::string::npos)
                read_param(words[k], device, line);
            else if (words[k] != "/")
                plain.push_back(words[k]);
        }

        switch (letter) {
        case 'm': {
            if (plain.size() < 5)
                fail(line, "MOS device " + device.name +
                               " needs drain, gate, source, bulk and a model");
            if (plain.size() > 5)
                fail(line, "MOS device " + device.name + " has more than four nodes");
            device.nodes.assign(plain.begin(), plain.begin() + 4);
            device.model = plain[4];
            const auto polarity = mos_polarity(device.model);
            if (!polarity)
                fail(line, "MOS device " + device.name + " has model " + device.model +
                               " of unknown polarity");
            device.kind = *polarity;
            break;
        }
        case 'x':
            if (plain.size() < 2)
                fail(line, "instance " + device.name + " needs nodes and a subcircuit");
            device.nodes.assign(plain.begin(), plain.end() - 1);
            device.model = plain.back();
            device.kind = Kind::instance;
            break;
        case 'c':
        case 'r': {
            if (plain.size() < 2)
                fail(line, "device " + device.name + " needs two nodes");
            device.kind = letter == 'c' ? Kind::capacitor : Kind::resistor;
            device.nodes.assign(plain.begin(), plain.begin() + 2);
            const std::string key(1, letter);
            for (std::size_t k = 2; k < plain.size(); ++k) {
                if (looks_numeric(plain[k]) && !device.params.count(key)) {
                    try {
                        device.params[key] = parse_value(plain[k]);
                    } catch (const Error&) {
                        fail(line, "garbled value '" + plain[k] + "' of " + device.name);
                    }
                } else if (device.model.empty()) {
                    device.model = plain[k];
                }
            }
            break;
        }
        default:
            fail(line, "unsupported device " + device.name);
        }
        return device;
    }

    // an X line whose model is no subcircuit of the file but names a transistor is one
    void resolve_instances(Netlist& netlist) const
    {
        std::set<std::string> defined;
        for (const Subckt& cell : netlist.subckts)
            defined.insert(lower(cell.name));

        for (Subckt& cell : netlist.subckts) {
            for (Device& device : cell.devices) {
                if (device.kind != Kind::instance || defined.count(lower(device.model)))
                    continue;
                const auto polarity = mos_polarity(device.model);
                if (!polarity)
                    continue;
                if (device.nodes.size() != 4)
                    throw Error(source_ + ": transistor " + device.name + " in " + cell.name +
                                " has " + std::to_string(device.nodes.size()) +
                                " nodes, not drain, gate, source and bulk");
                device.kind = *polarity;
            }
        }
    }

    std::string source_;
};

}

const Subckt& Netlist::cell(const std::string& name) const
{
    for (const Subckt& subckt : subckts)
        if (subckt.name == name)
            return subckt;
    for (const Subckt& subckt : subckts)
        if (lower(subckt.name) == lower(name))
            return subckt;
    throw Error(source + ": no subcircuit " + name);
}

Netlist parse(const std::string& text, const std::string& source)
{
    return Reader(source).run(text);
}

Netlist read(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

double parse_value(const std::string& token)
{
    const auto garbled = [&]() { return Error("garbled number '" + token + "'"); };

    std::size_t at = 0;
    if (at < token.size() && (token[at] == '+' || token[at] == '-'))
        ++at;
    const std::size_t digits_start = at;
    while (at < token.size() && std::isdigit(static_cast<unsigned char>(token[at])))
        ++at;
    bool digits = at > digits_start;
    if (at < token.size() && token[at] == '.') {
        ++at;
        const std::size_t fraction = at;
        while (at < token.size() && std::isdigit(static_cast<unsigned char>(token[at])))
            ++at;
        digits = digits || at > fraction;
    }
    if (!digits)
        throw garbled();

    // exponent only when digits follow, so "1e" stays a number with a unit letter
    if (at < token.size() && (token[at] == 'e' || token[at] == 'E')) {
        std::size_t look = at + 1;
        if (look < token.size() && (token[look] == '+' || token[look] == '-'))
            ++look;
        if (look < token.size() && std::isdigit(static_cast<unsigned char>(token[look]))) {
            while (look < token.size() && std::isdigit(static_cast<unsigned char>(token[look])))
                ++look;
            at = look;
        }
    }

    double value = 0;
    try {
        value = std::stod(token.substr(0, at));
    } catch (const std::exception&) {
        throw garbled();
    }

    const std::string suffix = lower(token.substr(at));
    if (!std::all_of(suffix.begin(), suffix.end(),
                     [](unsigned char c) { return std::isalpha(c); }))
        throw garbled();

    double scale = 1;
    if (starts_with(suffix, "meg"))
        scale = 1e6;
    else if (starts_with(suffix, "mil"))
        scale = 25.4e-6;
    else if (!suffix.empty()) {
        switch (suffix[0]) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        case 'k': scale = 1e3; break;
        case 'g': scale = 1e9; break;
        case 't': scale = 1e12; break;
        default: break;
        }
    }
    if (!std::isfinite(value * scale))
        throw garbled();
    return value * scale;
}

}
