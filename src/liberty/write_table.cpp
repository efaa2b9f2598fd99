#include "liberty/write_table.hpp"

namespace settle::liberty {

namespace {

std::string row(const std::vector<double>& numbers, std::size_t begin, std::size_t end) {
    std::string s;
    for (std::size_t i = begin; i < end; ++i) {
        if (i > begin) s += ", ";
        s += format_number(numbers[i]);
    }
    return quote(s);
}

Attribute complex(const std::string& name, std::vector<std::string> values) {
    Attribute a;
    a.name = name;
    a.values = std::move(values);
    a.complex = true;
    return a;
}

}  // namespace

Group table_group(const std::string& type, const std::string& template_name, const Table& table) {
    try {
        table.validate();
    } catch (const Error& e) {
        throw Error(type + " (" + template_name + "): " + e.what());
    }
    Group g;
    g.type = type;
    g.names.push_back(template_name);
    g.attributes.push_back(complex("index_1", {row(table.index_1, 0, table.index_1.size())}));
    if (table.index_2.empty()) {
        g.attributes.push_back(complex("values", {row(table.values, 0, table.values.size())}));
        return g;
    }
    g.attributes.push_back(complex("index_2", {row(table.index_2, 0, table.index_2.size())}));
    std::vector<std::string> rows;
    std::size_t n2 = table.index_2.size();
    for (std::size_t i = 0; i < table.index_1.size(); ++i) rows.push_back(row(table.values, i * n2, (i + 1) * n2));
    g.attributes.push_back(complex("values", std::move(rows)));
    return g;
}

Table table_of(const Group& group) {
    std::string what = group.type + " (" + (group.names.empty() ? std::string() : group.names.front()) + ")";
    try {
        Table t;
        const Attribute* i1 = group.attribute("index_1");
        const Attribute* i2 = group.attribute("index_2");
        const Attribute* v = group.attribute("values");
        if (!i1) throw Error("no index_1");
        if (!v) throw Error("no values");
        t.index_1 = i1->numbers();
        if (i2) t.index_2 = i2->numbers();
        t.values = v->numbers();
        t.validate();
        return t;
    } catch (const Error& e) {
        throw Error(what + ": " + e.what());
    }
}

double lookup(const Group& library, const Group& table, const std::map<std::string, double>& values) {
    std::string name = table.names.empty() ? std::string() : table.names.front();
    const Group* found = library.group("lu_table_template", name);
    if (!found) throw Error(table.type + " (" + name + "): the library has no lu_table_template " + name);
    double x[2] = {0, 0};
    int axis = 0;
    for (const char* key : {"variable_1", "variable_2"}) {
        const Attribute* variable = found->attribute(key);
        if (!variable) break;
        auto value = values.find(variable->text());
        if (value == values.end())
            throw Error(table.type + " (" + name + "): no value of " + variable->text() + " to read the table at");
        x[axis++] = value->second;
    }
    return table_of(table).interpolate(x[0], x[1]);
}

}
