// Leakage fits over temperature
#pragma once

#include <string>
#include <vector>

namespace cevtqa::scaling {

// Bound of a simulated leakage: 5% of the value or 10 pW, whichever is larger
inline constexpr double kLeakageShare = 0.05;
inline constexpr double kLeakageFloor = 10e-12;

// Range and most segments of the piecewise-linear model (after "Temperature-dependent leakage estimation",
// section Thermal Dependency Linearization)
inline constexpr double kLeakageLow = -40.0;
inline constexpr double kLeakageHigh = 125.0;
inline constexpr int kMostSegments = 12;

// Every fitted point must lie within this share of its bound
inline constexpr double kFittedShare = 0.5;

struct LeakageSample {
    double temperature = 0.0;  // C
    double watts = 0.0;
};

// Uniform segments over [low, high] that meet at their knots
struct PwlFit {
    bool ok = false;  // every fitted point within half its bound
    int segments = 0;
    double low = kLeakageLow;
    double high = kLeakageHigh;
    std::vector<double> knots;   // watts at low + k (high - low) / segments
    double worstShare = 0.0;     // largest |fit - y| / bound(y) over the fitted points
    double worstTemperature = 0.0;
    std::string message;         // why the fit missed
};

double leakageBound(double watts);

// Weighted least squares of the knot values at one segment count; throws std::invalid_argument on garbled
// samples or fewer samples than knots
PwlFit fitPwl(const std::vector<LeakageSample>& fitted, int segments);

// Smallest count from 1 to most whose fit holds every fitted point within half its bound. Every count is
// tried, because a count can miss where a smaller one met. When none meets, the count with the smallest worst
// share comes back marked missed.
PwlFit chooseSegments(const std::vector<LeakageSample>& fitted, int most = kMostSegments);

// Fitted leakage at a temperature inside the range; throws std::out_of_range outside it
double evaluate(const PwlFit& fit, double temperature);

// Worst held-out point against its bound
struct LeakageGate {
    bool pass = false;         // worst share at most 1
    double worstShare = 0.0;   // |fit - y| / bound(y)
    double worstError = 0.0;   // fit / y - 1 at that point
    LeakageSample worst;       // simulated point
    double fittedValue = 0.0;  // fit at the worst point's temperature
};

// Throws std::invalid_argument on an empty list or a garbled sample
LeakageGate leakageGate(const PwlFit& fit, const std::vector<LeakageSample>& heldOut);

}  // namespace cevtqa::scaling
