// Held-out accuracy gate
#include "scaling/gate.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace cevtqa::scaling {

double delayBound(double measured) { return std::max(kDelayShare * measured, kDelayFloor); }

double boundShare(const GatePoint& point) {
    return std::fabs(point.predicted - point.measured) / delayBound(point.measured);
}

GateResult judge(const std::vector<GatePoint>& points) {
    if (points.empty()) throw std::invalid_argument("gate: no held-out point to judge");
    GateResult result;
    result.points = points.size();
    bool first = true;
    for (const auto& point : points) {
        if (!std::isfinite(point.measured) || point.measured <= 0.0 || !std::isfinite(point.predicted))
            throw std::invalid_argument("gate: " + point.label + ": measured or predicted delay is not a positive number");
        double share = boundShare(point);
        if (share > 1.0) {
            result.pass = false;
            ++result.misses;
        }
        if (first || share > result.worstShare) {
            first = false;
            result.worstShare = share;
            result.worstError = point.predicted / point.measured - 1.0;
            result.worstLabel = point.label;
        }
    }
    return result;
}

}  // namespace cevtqa::scaling
