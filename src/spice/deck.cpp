#include "spice/deck.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace settle::spice {

std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& source)
{
    std::string out;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            break;
        }
        std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos)
            throw Error(source + ": unclosed {{ in deck template");
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw Error(source + ": no value for {{" + key + "}}");
        out.append(text, position, open - position);
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values)
        if (!used.count(key))
            throw Error(source + ": value " + key + " is not used by the template");
    return out;
}

std::string deck_template(const std::string& name)
{
    const char* folder = std::getenv("SETTLE_DECKS");
    std::string path = std::string(folder ? folder : SETTLE_SOURCE_DIR "/decks") + "/" + name;
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read deck template");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9e", value);
    return buffer;
}

std::string vector_lines(const std::string& name, const std::vector<double>& values)
{
    std::ostringstream text;
    text << "let " << name << " = vector(" << values.size() + 1 << ")\n";
    for (std::size_t index = 0; index < values.size(); ++index)
        text << "let " << name << "[" << index << "] = " << number(values[index]) << "\n";
    return text.str();
}

}
