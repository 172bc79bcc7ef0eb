// Functional floors
#pragma once

#include <string>
#include <vector>

#include "cell/logic.h"

namespace cevtqa::scaling {

// Supplies of the floor search, top down
inline constexpr double kFloorTop = 0.40;
inline constexpr double kFloorBottom = 0.10;
inline constexpr double kFloorStep = 0.025;
std::vector<double> floorSupplies();

struct TableCheck {
    bool meets = true;
    std::string message;  // first vector that misses, with its level
};

// Every vector's operating point against the reference truth table: driven vectors within 10% of their
// rail, three-state vectors by the floating rule of the corner flow
TableCheck meetsTable(const cell::TruthTable& reference, const std::vector<double>& volts,
                      const std::vector<double>& heldCurrents, double vdd);

struct Floor {
    bool found = false;   // false: the top supply already misses
    double vdd = 0.0;     // lowest supply of the unbroken run from the top
    bool atBottom = false;  // every supply down to the bottom meets the table
    std::string message;  // the first supply that misses, and why
};

// Verdicts per supply, top down
struct SupplyVerdict {
    double vdd = 0.0;
    TableCheck check;
};
Floor functionalFloor(const std::vector<SupplyVerdict>& topDown);

}  // namespace cevtqa::scaling
