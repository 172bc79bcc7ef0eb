// Bilinear interpolation with linear extrapolation on a Liberty table
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace cevtqa::liberty {

namespace {

// Where x falls on one axis: the interval [lo, lo + 1] and the fraction t along it
struct AxisPoint {
    std::size_t lo = 0;
    std::size_t hi = 0;
    double t = 0.0;
    bool outside = false;
};

void checkIndex(const std::vector<double>& index, const char* name) {
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i]))
            throw std::invalid_argument(std::string("table ") + name + " holds a value that is not finite");
        if (i > 0 && !(index[i] > index[i - 1]))
            throw std::invalid_argument(std::string("table ") + name + " is not strictly increasing at entry " +
                                        std::to_string(i));
    }
}

AxisPoint locate(const std::vector<double>& index, double x) {
    AxisPoint p;
    const std::size_t n = index.size();
    if (n <= 1) return p;  // one point (or none): constant along this axis
    if (x < index.front()) {
        p.lo = 0;
        p.outside = true;
    } else if (x > index.back()) {
        p.lo = n - 2;
        p.outside = true;
    } else {
        // first entry greater than x, so index[lo] <= x < index[lo + 1]; x == back uses the last interval
        auto it = std::upper_bound(index.begin(), index.end(), x);
        std::size_t k = static_cast<std::size_t>(it - index.begin());
        p.lo = k == 0 ? 0 : std::min(k - 1, n - 2);
    }
    p.hi = p.lo + 1;
    p.t = (x - index[p.lo]) / (index[p.hi] - index[p.lo]);
    return p;
}

}  // namespace

Lookup interpolate(const Table& table, double x1, double x2) {
    if (table.values.empty()) throw std::invalid_argument("empty table");
    checkIndex(table.index1, "index_1");
    checkIndex(table.index2, "index_2");
    const std::size_t expected = table.rows() * table.columns();
    if (table.values.size() != expected)
        throw std::invalid_argument("table has " + std::to_string(table.values.size()) + " values, expected " +
                                    std::to_string(table.rows()) + " x " + std::to_string(table.columns()) +
                                    " = " + std::to_string(expected));

    if (!std::isfinite(x1) || !std::isfinite(x2)) throw std::invalid_argument("lookup point is not finite");
    const AxisPoint a = locate(table.index1, x1);
    const AxisPoint b = locate(table.index2, x2);

    const double v00 = table.at(a.lo, b.lo);
    const double v01 = table.at(a.lo, b.hi);
    const double v10 = table.at(a.hi, b.lo);
    const double v11 = table.at(a.hi, b.hi);

    Lookup out;
    out.value = (1.0 - a.t) * (1.0 - b.t) * v00 + (1.0 - a.t) * b.t * v01 + a.t * (1.0 - b.t) * v10 +
                a.t * b.t * v11;
    out.outside = a.outside || b.outside;
    return out;
}

}  // namespace cevtqa::liberty
