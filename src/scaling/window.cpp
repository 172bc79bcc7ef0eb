// Sweep windows
#include "scaling/window.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::scaling {

namespace {

// Least step and settle time, against degenerate estimates
constexpr double kLeastStep = 0.05e-12;
constexpr double kLeastSettle = 20e-12;

}  // namespace

double stepNeeded(double fastTransition) { return std::max(fastTransition / kStepsPerTransition, kLeastStep); }

double expected(double above, double twoAbove) {
    if (!(above > 0.0) || !std::isfinite(above)) throw std::invalid_argument("a level above needs a positive figure");
    if (!(twoAbove > 0.0) || !std::isfinite(twoAbove)) return above;
    return above * (above / twoAbove);
}

characterise::Window sweepWindow(double rampRise, double rampFall, double delay, double slowTransition,
                                 double fastTransition) {
    if (!(rampRise > 0.0) || !(rampFall > 0.0)) throw std::invalid_argument("a sweep window needs positive ramps");
    delay = std::max(delay, 0.0);
    double slow = std::max({slowTransition, fastTransition, 1e-12});
    double fast = std::max(std::min(slowTransition, fastTransition), 1e-12);

    // An exponential tail needs about 2.3 transitions from 50% to within 2% of the rail
    characterise::Window window;
    window.settle = std::max({kWindowDelays * delay, 2.0 * delay + 4.0 * slow, kLeastSettle});
    window.step = stepNeeded(fast);
    window.start = std::max(0.1 * rampRise, 1e-12);
    window.second = window.start + rampRise + window.settle;
    window.stop = window.start + rampFall + window.settle;
    return window;
}

std::string offRailBeforeEdge(const spice::PointOutput& output, bool outputStartsHigh, double vdd) {
    double first = outputStartsHigh ? vdd : 0.0, other = outputStartsHigh ? 0.0 : vdd;
    for (auto [field, rail] : {std::pair<const char*, double>{"lv1", first}, {"lv4", other}}) {
        auto level = output.get(field);
        if (!level || characterise::settled(*level, rail, vdd)) continue;
        std::ostringstream text;
        text << "operating point at " << *level << " V before an input edge (" << field << "), more than "
             << characterise::kSettleFraction * 100 << "% of vdd from " << rail << " V";
        return text.str();
    }
    return "";
}

bool delayTooLong(double delay, double start, double stop) { return delay > kMostDelayShare * (stop - start); }

}  // namespace cevtqa::scaling
