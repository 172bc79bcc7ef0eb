// Grid refinement where bilinear interpolation misses a simulated midpoint
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.h"

namespace cevtqa::characterise {

// Half of sign-off's arc bound of 5% or 2 ps, whichever is larger
inline constexpr double kRefineFraction = 0.025;
inline constexpr double kRefineSeconds = 1e-12;
inline constexpr std::size_t kMostIndexPoints = 12;

bool missesMidpoint(double interpolated, double simulated);

struct Miss {
    std::string table;
    std::size_t interval1 = 0;
    std::size_t interval2 = 0;
    double interpolated = 0.0;
    double simulated = 0.0;
};

// Simulated value of table t at (x1, x2)
using Simulated = std::function<double(std::size_t table, double x1, double x2)>;

// Cells whose centre bilinear interpolation misses; the tables must share their indices
std::vector<Miss> centreMisses(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                               const Simulated& simulated);

// Midpoints of the four edges of every missed cell, which tell the axis that bends
std::vector<std::pair<double, double>> edgeMidpoints(const liberty::Table& grid, const std::vector<Miss>& misses);

// Points to add to each index. A missed cell adds the midpoint of its interval on every axis
// along which linear interpolation misses an edge midpoint, and on both axes when neither edge misses.
// Worst intervals come first, at most room1 and room2 points, and never past kMostIndexPoints.
struct Refinement {
    std::vector<double> add1;
    std::vector<double> add2;
    std::vector<Miss> unresolved;  // missed cells that gained no point
};
Refinement refine(const std::vector<liberty::Table>& tables, const std::vector<Miss>& misses,
                  const Simulated& simulated, std::size_t room1 = kMostIndexPoints,
                  std::size_t room2 = kMostIndexPoints);

// Room that round `round` of `rounds` may fill: half of what is left, rounded up, and all of it in the last
std::size_t roundRoom(std::size_t size, int round, int rounds);

// Sorted union of an index and the points to add
std::vector<double> merged(const std::vector<double>& index, const std::vector<double>& add);

// Midpoints of every interval of an index
std::vector<double> midpoints(const std::vector<double>& index);

}  // namespace cevtqa::characterise
