// Grid refinement where bilinear interpolation misses a simulated midpoint
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/table.h"

namespace cevtqa::characterise {

// Half of sign-off's bound
inline constexpr double kRefineFraction = 0.025;
inline constexpr double kRefineSeconds = 1e-12;
inline constexpr std::size_t kMostIndexPoints = 12;
inline constexpr int kRefineRounds = 2;

// Arcs whose written tables still miss their off-grid points get more rounds and points
inline constexpr std::size_t kRescuePoints = 24;
inline constexpr int kRescueRounds = 3;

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

// Check points of an interval
inline constexpr double kGeometricSpan = 4.0;
std::vector<double> checkPoints(double low, double high);

// Check points of an index
std::vector<double> checkPoints(const std::vector<double>& index);

// Simulated value of a table
using Simulated = std::function<double(std::size_t table, double x1, double x2)>;

// Missed check points
std::vector<Miss> centreMisses(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                               const Simulated& simulated);

// Edge points of missed cells
std::vector<std::pair<double, double>> edgeMidpoints(const liberty::Table& grid, const std::vector<Miss>& misses);

// Points to add per index
struct Refinement {
    std::vector<double> add1;
    std::vector<double> add2;
    std::vector<Miss> unresolved;  // missed cells that gained no point
};
Refinement refine(const std::vector<liberty::Table>& tables, const std::vector<Miss>& misses,
                  const Simulated& simulated, std::size_t room1 = kMostIndexPoints,
                  std::size_t room2 = kMostIndexPoints, std::size_t limit = kMostIndexPoints);

// Room a round may fill
std::size_t roundRoom(std::size_t size, int round, int rounds, std::size_t limit = kMostIndexPoints);

// Bound on a written table
inline constexpr double kArcFraction = 0.05;
inline constexpr double kArcSeconds = 2e-12;
inline constexpr double kSimulatorSpread = 0.01;
double residualBound(double simulated);

// Simulated point off the grid
struct OffGridPoint {
    double x1 = 0.0;
    double x2 = 0.0;
    std::vector<double> values;
};

// Worst off-grid error per table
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

// Cut an interval evenly
std::vector<double> splitPoints(double low, double high, std::size_t count);

// Merge points into an index
// Index points closer than this share are one point: Liberty prints six digits, and OpenSTA refuses an
// index that does not rise
inline constexpr double kSameIndexShare = 1e-4;
std::vector<double> merged(const std::vector<double>& index, const std::vector<double>& add);



}  // namespace cevtqa::characterise
