// Temperature-insensitive supply
#include "scaling/insensitive.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::scaling {

namespace {

constexpr double kSameVolts = 1e-9;

// Allow for the rounding of ratio - 1, so a ratio written as 1.02 lies within a 2% share
constexpr double kShareRounding = 1e-12;

bool withinShare(double excess, double share) { return std::fabs(excess) <= share + kShareRounding; }

std::string figure(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

// Widen the band from one grid point both ways
void markBand(Crossing& crossing, const std::vector<RatioPoint>& points, const std::vector<bool>& inBand,
              std::size_t seed) {
    std::size_t high = seed, low = seed;
    while (high > 0 && inBand[high - 1]) --high;
    while (low + 1 < points.size() && inBand[low + 1]) ++low;
    crossing.band = true;
    crossing.bandHigh = points[high].vdd;
    crossing.bandLow = points[low].vdd;
}

}  // namespace

std::vector<Crossing> findCrossings(std::vector<RatioPoint> points) {
    for (const RatioPoint& point : points) {
        if (!std::isfinite(point.vdd))
            throw std::invalid_argument("a delay ratio needs a finite supply, got " + figure(point.vdd));
        if (!std::isfinite(point.ratio) || !(point.ratio > 0.0))
            throw std::invalid_argument("delay ratio " + figure(point.ratio) + " at " + figure(point.vdd) +
                                        " V is not positive and finite");
    }

    // Sort top down and refuse a repeated supply
    std::sort(points.begin(), points.end(), [](const RatioPoint& a, const RatioPoint& b) { return a.vdd > b.vdd; });
    for (std::size_t index = 1; index < points.size(); ++index)
        if (points[index - 1].vdd - points[index].vdd <= kSameVolts)
            throw std::invalid_argument("two delay ratios at " + figure(points[index].vdd) + " V");

    std::vector<double> excess;
    std::vector<bool> inBand;
    for (const RatioPoint& point : points) {
        excess.push_back(point.ratio - 1.0);
        inBand.push_back(withinShare(excess.back(), kBandShare));
    }

    std::vector<Crossing> crossings;
    for (std::size_t index = 0; index < points.size(); ++index) {
        // Take an exact one at its own supply
        if (excess[index] == 0.0) {
            Crossing crossing;
            crossing.vdd = crossing.upper = crossing.lower = points[index].vdd;
            markBand(crossing, points, inBand, index);
            crossings.push_back(crossing);
        }

        // Interpolate where the sign changes strictly
        if (index + 1 >= points.size()) continue;
        const double upper = excess[index], lower = excess[index + 1];
        if (!((upper > 0.0 && lower < 0.0) || (upper < 0.0 && lower > 0.0))) continue;
        Crossing crossing;
        crossing.upper = points[index].vdd;
        crossing.lower = points[index + 1].vdd;
        crossing.vdd = crossing.upper + (crossing.lower - crossing.upper) * upper / (upper - lower);
        if (inBand[index]) markBand(crossing, points, inBand, index);
        else if (inBand[index + 1]) markBand(crossing, points, inBand, index + 1);
        crossings.push_back(crossing);
    }
    return crossings;
}

bool confirmed(double ratio) {
    if (!std::isfinite(ratio) || !(ratio > 0.0)) return false;
    return withinShare(ratio - 1.0, kConfirmShare);
}

}  // namespace cevtqa::scaling
