// Temperature-insensitive supply
#pragma once

#include <string>
#include <vector>

namespace cevtqa::scaling {

// Delay ratio at -40 C over 125 C
struct RatioPoint {
    double vdd = 0.0;
    double ratio = 0.0;
};

inline constexpr double kBandShare = 0.02;
inline constexpr double kConfirmShare = 0.01;

struct Crossing {
    double vdd = 0.0;  // linear between the bracketing supplies
    double upper = 0.0, lower = 0.0;  // bracketing supplies
    bool band = false;  // some grid supply next to the crossing lies within kBandShare of one
    double bandHigh = 0.0, bandLow = 0.0;  // the unbroken run of such supplies around the crossing
};

// Crossings of one on the 25 mV grid; points in any order, supplies unique. Throws for a ratio that is
// not positive and finite.
std::vector<Crossing> findCrossings(std::vector<RatioPoint> points);

// The direct run's ratio within kConfirmShare of one
bool confirmed(double ratio);

}  // namespace cevtqa::scaling
