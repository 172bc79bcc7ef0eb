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
    double x1 = 0.0;  // the check point that missed
    double x2 = 0.0;
    double interpolated = 0.0;
    double simulated = 0.0;
};

// Points of an interval that are simulated to check it: its middle, and its middle in ratio where
// the interval spans more than a factor of kGeometricSpan from a positive start
inline constexpr double kGeometricSpan = 4.0;
std::vector<double> checkPoints(double low, double high);

// Check points of every interval of an index
std::vector<double> checkPoints(const std::vector<double>& index);

// Simulated value of table t at (x1, x2)
using Simulated = std::function<double(std::size_t table, double x1, double x2)>;

// Check points of grid cells that bilinear interpolation misses; the tables must share their indices
std::vector<Miss> centreMisses(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                               const Simulated& simulated);

// Points on the four edges of every missed cell, level with the missed check point, which tell the
// axis that bends
std::vector<std::pair<double, double>> edgeMidpoints(const liberty::Table& grid, const std::vector<Miss>& misses);

// Points to add to each index. A missed cell cuts its interval on every axis along which linear
// interpolation misses an edge point, and on both axes when neither edge misses. An interval whose
// worst miss is k times the bound is cut into ceil(sqrt(k)) pieces: one cut goes at the worst
// missed check point, more cuts make equal pieces. Worst intervals come first, at most room1 and
// room2 points, and never past kMostIndexPoints.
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

// Sign-off's arc bound is 5% or 2 ps, whichever is larger. Its own runs may differ from cevtqa's, so
// a written table must lie within the bound less 1% of cevtqa's simulated points.
inline constexpr double kArcFraction = 0.05;
inline constexpr double kArcSeconds = 2e-12;
inline constexpr double kSimulatorSpread = 0.01;
double residualBound(double simulated);

// A simulated point off the grid, with its value in every table
struct OffGridPoint {
    double x1 = 0.0;
    double x2 = 0.0;
    std::vector<double> values;
};

// Worst error of each table against the simulated points off its grid, as a share of the simulated
// value (0 when no point lies off the grid); exceeds tells whether it is past the arc bound
struct Residual {
    std::string table;
    double x1 = 0.0, x2 = 0.0;
    double interpolated = 0.0, simulated = 0.0;
    double error = 0.0;
    bool exceeds = false;
    int points = 0;
};
std::vector<Residual> residuals(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                                const std::vector<OffGridPoint>& points);

// count points that cut an interval into equal pieces, equal in ratio where the interval spans more
// than a factor of kGeometricSpan from a positive start
std::vector<double> splitPoints(double low, double high, std::size_t count);

// Sorted union of an index and the points to add
std::vector<double> merged(const std::vector<double>& index, const std::vector<double>& add);



}  // namespace cevtqa::characterise
