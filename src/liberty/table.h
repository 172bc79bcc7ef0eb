// Lookup tables and bilinear interpolation
#pragma once

#include <cstddef>
#include <vector>

namespace cevtqa::liberty {

// values are stored row-major: values[i * index2.size() + j] at (index1[i], index2[j]).
// An empty index counts as one point: a one-dimensional table (index_1 only) has
// index2 empty and values[i] at (index1[i]); a scalar table has both empty and one value.
struct Table {
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<double> values;

    std::size_t rows() const { return index1.empty() ? 1 : index1.size(); }
    std::size_t columns() const { return index2.empty() ? 1 : index2.size(); }
    double at(std::size_t i, std::size_t j) const { return values[i * columns() + j]; }
};

struct Lookup {
    double value = 0.0;
    bool outside = false;  // extrapolated linearly beyond an index
};

// Bilinear on the table's own indices; a one-point axis is constant along it.
// Throws std::invalid_argument on an empty or inconsistent table or unsorted index.
Lookup interpolate(const Table& table, double x1, double x2);

}  // namespace cevtqa::liberty
