#include "liberty/table.hpp"

#include <cmath>

#include "liberty/ast.hpp"

namespace settle::liberty {

namespace {

void check_index(const std::vector<double>& index, const char* name) {
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) throw Error(std::string("table ") + name + " holds a value that is not finite");
        if (i && !(index[i] > index[i - 1]))
            throw Error(std::string("table ") + name + " is not strictly increasing at point " + std::to_string(i) +
                        " (" + format_number(index[i - 1]) + ", " + format_number(index[i]) + ")");
    }
}

// the interval [k, k + 1] of the axis that x falls in, the outer one beyond the ends, and the weight of k + 1
struct Position {
    std::size_t k = 0;
    double t = 0;
};

Position locate(const std::vector<double>& index, double x) {
    Position p;
    std::size_t n = index.size();
    if (n < 2) return p;  // a one-point axis is constant
    std::size_t k = 0;
    while (k + 2 < n && x > index[k + 1]) ++k;
    p.k = k;
    p.t = (x - index[k]) / (index[k + 1] - index[k]);
    return p;
}

}  // namespace

double Table::at(std::size_t i, std::size_t j) const {
    std::size_t n2 = index_2.empty() ? 1 : index_2.size();
    if (i >= index_1.size() || j >= n2 || i * n2 + j >= values.size())
        throw Error("table point (" + std::to_string(i) + ", " + std::to_string(j) + ") is outside the table");
    return values[i * n2 + j];
}

double& Table::at(std::size_t i, std::size_t j) {
    std::size_t n2 = index_2.empty() ? 1 : index_2.size();
    if (i >= index_1.size() || j >= n2 || i * n2 + j >= values.size())
        throw Error("table point (" + std::to_string(i) + ", " + std::to_string(j) + ") is outside the table");
    return values[i * n2 + j];
}

void Table::validate() const {
    if (index_1.empty()) throw Error("table index_1 is empty");
    check_index(index_1, "index_1");
    check_index(index_2, "index_2");
    std::size_t n2 = index_2.empty() ? 1 : index_2.size();
    if (values.size() != index_1.size() * n2)
        throw Error("table holds " + std::to_string(values.size()) + " values for a grid of " +
                    std::to_string(index_1.size()) + " x " + std::to_string(n2));
    for (double v : values)
        if (!std::isfinite(v)) throw Error("table holds a value that is not finite");
}

double Table::interpolate(double x1, double x2) const {
    validate();
    if (!std::isfinite(x1) || !std::isfinite(x2)) throw Error("table interpolation at a point that is not finite");
    Position a = locate(index_1, x1);
    if (index_2.empty()) {
        if (index_1.size() < 2) return values[0];
        return (1 - a.t) * values[a.k] + a.t * values[a.k + 1];
    }
    Position b = locate(index_2, x2);
    std::size_t i0 = a.k, i1 = index_1.size() < 2 ? a.k : a.k + 1;
    std::size_t j0 = b.k, j1 = index_2.size() < 2 ? b.k : b.k + 1;
    double v00 = at(i0, j0), v01 = at(i0, j1), v10 = at(i1, j0), v11 = at(i1, j1);
    return (1 - a.t) * (1 - b.t) * v00 + (1 - a.t) * b.t * v01 + a.t * (1 - b.t) * v10 + a.t * b.t * v11;
}

}  // namespace settle::liberty
