// Findings on Liberty text
#pragma once

#include <string>
#include <vector>

#include "compare/library.h"

namespace cevtqa::compare {

// kind is one of: header, function, three_state, related_pin, when, timing_sense, missing arc,
// unconditional group, load convention. A header finding's shipped text begins with the Liberty
// attribute it concerns (slew_upper_threshold_pct_fall, nom_process, operating_conditions voltage),
// with "template", "cell" or "pin", or with the timing type of the group whose index grids differ.
struct Finding {
    std::string corner;
    std::string kind;
    std::string cell;       // empty for a library-wide header finding
    std::string pins;       // output pin, "related -> output", or empty
    std::string when;
    std::string shipped;    // what the shipped file says
    std::string simulated;  // what simulation gives, or the first corner or the corner's name for a header finding
};

// Every corner after the first is compared with the first, and every corner with its own name.
// Throws std::invalid_argument on an empty list or a corner name that can't be read.
std::vector<Finding> headerFindings(const std::vector<Library>& shipped);

// Shipped function and three_state of every output pin against the written library's. A function is
// compared where the written three_state is false, a three_state at every input vector. Throws
// expr::Error naming the file, the cell and the attribute on a garbled expression, and
// std::runtime_error on a cell that the written library lacks.
std::vector<Finding> functionFindings(const Library& shipped, const Library& written);

// Rows of arc_findings.csv (cell,related_pin,when,finding,shipped,simulated); pins holds the related
// pin. Throws std::runtime_error as "FILE:LINE: problem" on a missing file, a wrong header line, an
// unknown finding or a garbled row.
std::vector<Finding> readArcFindings(const std::string& path, const std::string& corner);

}  // namespace cevtqa::compare
