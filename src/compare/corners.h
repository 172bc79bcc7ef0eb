// Shipped corners against each other
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "compare/library.h"

namespace cevtqa::compare {

// One entry of a shipped table. Entries of two corners are paired by position, so row, column,
// slew and load are those of the pair's first corner (ebufn_4's Z loads differ between corners).
struct EntryKey {
    std::string cell, output, related, when, timingType, table;
    std::size_t row = 0, column = 0;
    double slew = 0.0, load = 0.0;  // seconds, farads
};

// entriesOutside counts the entries at which cevtqa's value was extrapolated beyond its table;
// they stay in the figures.
struct PairFigure {
    std::string first, second;
    std::size_t entries = 0, entriesSmall = 0, entriesOutside = 0;
    double median = 0.0, p95 = 0.0;  // of |shipped ratio / cevtqa ratio - 1|
};

struct OrderFinding {
    std::string first, second;
    EntryKey entry;
    double shippedFirst = 0.0, shippedSecond = 0.0, cevtqaFirst = 0.0, cevtqaSecond = 0.0;

    double shippedRatio() const { return shippedFirst / shippedSecond; }
    double cevtqaRatio() const { return cevtqaFirst / cevtqaSecond; }
};

struct SupplyOrder {
    std::string source;  // shipped or cevtqa
    std::string lower, higher;
    EntryKey entry;
    double atLower = 0.0, atHigher = 0.0;
};

struct CornerComparison {
    std::vector<PairFigure> pairs;
    std::vector<OrderFinding> order;
    std::vector<SupplyOrder> supply;
};

// Smallest value that enters a ratio, for delays and transitions alike
constexpr double smallestValue = 10e-12;

// Share by which two corners must order an entry to count
constexpr double orderMargin = 0.05;

// shipped and written hold the same corners in the same order. Throws std::runtime_error naming the
// corner, cell, pin, group and table on a missing cell, pin, group or table, or on shipped tables of
// one group whose dimensions differ between two corners.
CornerComparison compareCorners(const std::vector<Library>& shipped, const std::vector<Library>& written);

// The shipped pair and cevtqa order the two corners opposite ways, each by more than the margin,
// with all four values at least smallestValue
bool orderedOtherWay(double shippedFirst, double shippedSecond, double cevtqaFirst, double cevtqaSecond);

// The higher supply is slower than the lower by more than the margin, both values at least smallestValue
bool lowerSupplyFaster(double atLower, double atHigher);

}  // namespace cevtqa::compare
