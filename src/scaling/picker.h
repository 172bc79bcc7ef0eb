// Slowest (models, temperature) pair
#pragma once

#include <string>
#include <vector>

#include "scaling/points.h"

namespace cevtqa::scaling {

struct Pair {
    std::string models;
    double temperature = 0.0;
};

// Tie order: mos_ss, mos_tt, mos_ff, each from the hottest down, so the shipped slow pair wins a tie
bool earlierInTieOrder(const Pair& a, const Pair& b);

// Shipped slow corner
inline const Pair kShippedSlow{"mos_ss", 125.0};

struct Pick {
    bool ok = false;
    std::string message;  // why the pick failed
    Pair slowest;
    bool slowestWorks = true;  // false: below its functional floor
    std::string floorNote;     // for a pair that does not work
    std::vector<Pair> leftOut;  // pairs below their swing floor, whose delays are not used
    double delay = 0.0;        // of the slowest, when it works
    bool shippedSlowSwept = false;
    bool flagged = false;  // the shipped slow pair is swept and is not the slowest
    double margin = 0.0;   // slowest over the shipped slow pair less one
    bool hasMargin = false;  // both work, so the margin holds
};

// Points of one arc, edge and supply, one per pair. A pair below its functional floor is slower than any
// that works; a pair below its swing floor is left out and named; a failed point fails the pick with its
// message. With no pair left, the pick fails.
Pick pickSlowest(const std::vector<EdgePoint>& points);

}  // namespace cevtqa::scaling
