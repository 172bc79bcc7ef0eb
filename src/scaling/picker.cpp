// Slowest (models, temperature) pair
#include "scaling/picker.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::scaling {

namespace {

constexpr double kSameDegrees = 1e-9;
constexpr double kSameVolts = 1e-9;

int modelsRank(const std::string& models) {
    if (models == "mos_ss") return 0;
    if (models == "mos_tt") return 1;
    if (models == "mos_ff") return 2;
    return 3;
}

bool samePair(const Pair& a, const Pair& b) {
    return a.models == b.models && std::fabs(a.temperature - b.temperature) <= kSameDegrees;
}

Pair pairOf(const EdgePoint& point) { return {point.models, point.temperature}; }

std::string figure(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

std::string pairName(const Pair& pair) { return pair.models + " at " + figure(pair.temperature) + " C"; }

}  // namespace

bool earlierInTieOrder(const Pair& a, const Pair& b) {
    const int rankA = modelsRank(a.models), rankB = modelsRank(b.models);
    if (rankA != rankB) return rankA < rankB;
    if (a.models != b.models) return a.models < b.models;
    if (std::fabs(a.temperature - b.temperature) <= kSameDegrees) return false;
    return a.temperature > b.temperature;
}

Pick pickSlowest(const std::vector<EdgePoint>& points) {
    if (points.empty()) throw std::invalid_argument("picking the slowest pair needs at least one point");

    // Check the points share one arc, edge and supply, one per pair
    for (std::size_t first = 0; first < points.size(); ++first) {
        if (!sameArc(points[first], points[0]) || std::fabs(points[first].vdd - points[0].vdd) > kSameVolts)
            throw std::invalid_argument("picking the slowest pair got " + arcLabel(points[first]) + " at " +
                                        figure(points[first].vdd) + " V among " + arcLabel(points[0]) + " at " +
                                        figure(points[0].vdd) + " V");
        for (std::size_t second = first + 1; second < points.size(); ++second)
            if (samePair(pairOf(points[first]), pairOf(points[second])))
                throw std::invalid_argument(arcLabel(points[first]) + " has two points for " +
                                            pairName(pairOf(points[first])));
    }

    // Visit the points in tie order
    std::vector<const EdgePoint*> ordered;
    for (const EdgePoint& point : points) ordered.push_back(&point);
    std::sort(ordered.begin(), ordered.end(), [](const EdgePoint* a, const EdgePoint* b) {
        return earlierInTieOrder(pairOf(*a), pairOf(*b));
    });

    Pick pick;
    const EdgePoint* shipped = nullptr;
    for (const EdgePoint* point : ordered)
        if (samePair(pairOf(*point), kShippedSlow)) shipped = point;
    pick.shippedSlowSwept = shipped != nullptr;

    // Fail on the first failed point
    for (const EdgePoint* point : ordered) {
        if (point->state != PointState::Failed) continue;
        pick.message = pairName(pairOf(*point)) + " failed: " + point->message;
        return pick;
    }

    // Leave out the pairs below their swing floor
    std::vector<const EdgePoint*> used;
    for (const EdgePoint* point : ordered) {
        if (point->state == PointState::BelowSwingFloor) pick.leftOut.push_back(pairOf(*point));
        else used.push_back(point);
    }
    if (used.empty()) {
        pick.message = "every pair is below its swing floor";
        return pick;
    }
    pick.ok = true;

    // Take a pair below its functional floor ahead of every working pair
    const EdgePoint* slowest = nullptr;
    for (const EdgePoint* point : used) {
        if (point->state == PointState::Ok) continue;
        slowest = point;
        pick.slowestWorks = false;
        pick.floorNote = "below its functional floor";
        break;
    }

    // Otherwise take the largest delay, ties to the earlier pair
    if (!slowest) {
        for (const EdgePoint* point : used)
            if (!slowest || point->delay > slowest->delay) slowest = point;
        pick.delay = slowest->delay;
    }
    pick.slowest = pairOf(*slowest);

    // Compare against the shipped slow pair
    if (shipped) {
        pick.flagged = shipped != slowest;
        if (pick.slowestWorks && shipped->state == PointState::Ok) {
            pick.margin = slowest->delay / shipped->delay - 1.0;
            pick.hasMargin = true;
        }
    }
    return pick;
}

}  // namespace cevtqa::scaling
