// Held-out accuracy gate
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace cevtqa::scaling {

// Delay bound: 5% of the measured delay or 2 ps, whichever is larger
inline constexpr double kDelayShare = 0.05;
inline constexpr double kDelayFloor = 2e-12;
double delayBound(double measured);

struct GatePoint {
    double predicted = 0.0;
    double measured = 0.0;
    std::string label;  // where the point lies, as the report names it
};

// Error of a point as a share of its bound; a share above one misses
double boundShare(const GatePoint& point);

struct GateResult {
    bool pass = true;
    std::size_t points = 0;
    double worstShare = 0.0;
    double worstError = 0.0;  // predicted / measured - 1 at the worst point
    std::string worstLabel;
    std::size_t misses = 0;
};

// Worst point of a list; an empty list or a measured value that is not positive throws, because a gate
// with nothing to judge is no pass
GateResult judge(const std::vector<GatePoint>& points);

}  // namespace cevtqa::scaling
