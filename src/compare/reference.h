// Pairs of sign-off's reference check
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace cevtqa::compare {

// One row of models/reference.CORNER.csv: an entry of cevtqa's table (its position on cevtqa's own
// indices) with the kit's value at the same point, in seconds
struct ReferenceRow {
    int line = 0;
    std::string cell;
    std::string arc;  // sign-off's arc name
    std::string timingType;
    std::string table;  // cell_rise, rise_transition, ...
    std::vector<std::size_t> index;
    double own = 0.0;
    double kit = 0.0;
};

// Throws std::runtime_error naming the file, and the line for a garbled one
std::vector<ReferenceRow> readReference(const std::string& path);

}  // namespace cevtqa::compare
