// Arc point figures, settle check and time windows
#include "char/measure.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::characterise {

bool settled(double level, double rail, double vdd) { return std::fabs(level - rail) <= kSettleFraction * vdd; }

PointVerdict judgeArcPoint(const spice::PointOutput& point, const Planned& planned) {
    PointVerdict verdict;
    double vdd = planned.vdd;
    double slewDerate = planned.slewDerate;
    auto withMessages = [&](std::string text) {
        for (const auto& line : point.messages) text += "; " + line;
        return text;
    };

    if (!(planned.firstStop > 0.0) || !(planned.stop > 0.0))
        throw std::invalid_argument("a point needs the stop times of both of its transients");

    // Check that both transients reached their stop times; ngspice prints six digits
    for (auto [field, stop] : {std::pair<const char*, double>{"tend1", planned.firstStop}, {"tend", planned.stop}}) {
        auto end = point.get(field);
        if (!end || *end < stop * (1.0 - 1e-4)) {
            std::ostringstream message;
            message << "transient stopped at " << (end ? *end : 0.0) << " s before its stop time " << stop << " s";
            verdict.status = PointStatus::Aborted;
            verdict.message = withMessages(message.str());
            return verdict;
        }
    }

    // Check the output levels before each edge and at each stop time
    const char* names[] = {"lv1", "lv2", "lv4", "lv3"};
    double first = planned.outputStartsHigh ? vdd : 0.0;
    double other = planned.outputStartsHigh ? 0.0 : vdd;
    double rails[] = {first, other, other, first};
    for (int index = 0; index < 4; ++index) {
        auto level = point.get(names[index]);
        if (!level) {
            verdict.status = PointStatus::NoCrossing;
            verdict.message = withMessages(std::string("no output level ") + names[index]);
            return verdict;
        }
        if (!settled(*level, rails[index], vdd)) {
            std::ostringstream message;
            message << "output at " << *level << " V for " << names[index] << ", more than "
                    << kSettleFraction * 100 << "% of vdd from " << rails[index] << " V";
            verdict.status = PointStatus::Unsettled;
            verdict.message = message.str();
            return verdict;
        }
    }

    // Take the crossings and charges
    double* targets[] = {&verdict.figures.delay1, &verdict.figures.slew1, &verdict.figures.delay2,
                         &verdict.figures.slew2,  &verdict.figures.charge1, &verdict.figures.charge2};
    const char* fields[] = {"d1", "s1", "d2", "s2", "q1", "q2"};
    for (int index = 0; index < 6; ++index) {
        auto value = point.get(fields[index]);
        if (!value) {
            verdict.status = PointStatus::NoCrossing;
            verdict.message = withMessages(std::string("measure ") + fields[index] + " found no crossing");
            return verdict;
        }
        *targets[index] = *value;
    }
    if (verdict.figures.slew1 <= 0.0 || verdict.figures.slew2 <= 0.0) {
        verdict.status = PointStatus::NoCrossing;
        verdict.message = "output slew is not positive";
        return verdict;
    }

    // Check the stimulus as run against the plan
    std::ostringstream off;
    auto compare = [&](const char* field, double plannedValue, double share) {
        auto value = point.get(field);
        if (!value) {
            off << field << " was not read back; ";
        } else if (std::fabs(*value - plannedValue) > share) {
            off << field << " ran at " << *value << " against " << plannedValue << " planned; ";
        }
    };
    compare("rin", planned.inputSlew, kStimulusFraction * planned.inputSlew);
    compare("rin2", planned.inputSlew, kStimulusFraction * planned.inputSlew);
    compare("cl", planned.load, kStimulusFraction * planned.load);
    for (const auto& [field, level] : planned.sides) compare(field.c_str(), level, kStimulusFraction * vdd);
    if (!off.str().empty()) {
        verdict.status = PointStatus::Stimulus;
        verdict.message = withMessages("stimulus off the plan: " + off.str());
        return verdict;
    }
    verdict.figures.slew1 /= slewDerate;
    verdict.figures.slew2 /= slewDerate;

    // ngspice counts source current into the positive node, so delivered charge is its negative
    verdict.figures.charge1 = -verdict.figures.charge1;
    verdict.figures.charge2 = -verdict.figures.charge2;
    return verdict;
}

namespace {

// Shared checks of the one-edge decks
bool reachedStop(const spice::PointOutput& point, const char* field, double stop, PointVerdict& verdict) {
    auto end = point.get(field);
    if (end && *end >= stop * (1.0 - 1e-4)) return true;
    std::ostringstream message;
    message << "transient stopped at " << (end ? *end : 0.0) << " s before its stop time " << stop << " s";
    for (const auto& line : point.messages) message << "; " << line;
    verdict.status = PointStatus::Aborted;
    verdict.message = message.str();
    return false;
}

std::string stimulusOff(const spice::PointOutput& point, const std::vector<std::pair<const char*, double>>& ramps,
                        double inputSlew, double load, const std::vector<std::pair<std::string, double>>& sides,
                        double vdd) {
    std::ostringstream off;
    auto compare = [&](const std::string& field, double plannedValue, double share) {
        auto value = point.get(field);
        if (!value) {
            off << field << " was not read back; ";
        } else if (std::fabs(*value - plannedValue) > share) {
            off << field << " ran at " << *value << " against " << plannedValue << " planned; ";
        }
    };
    for (const auto& [field, unused] : ramps) compare(field, inputSlew, kStimulusFraction * inputSlew);
    if (load > 0.0) compare("cl", load, kStimulusFraction * load);
    for (const auto& [field, level] : sides) compare(field, level, kStimulusFraction * vdd);
    return off.str();
}

}  // namespace

PointVerdict judgeEnablePoint(const spice::PointOutput& point, const PlannedEdge& planned) {
    PointVerdict verdict;
    if (!(planned.stop > 0.0)) throw std::invalid_argument("an enable point needs its stop time");
    if (!reachedStop(point, "tend", planned.stop, verdict)) return verdict;

    // Check the output before the edge and at the stop time
    for (auto [field, rail] : {std::pair<const char*, double>{"lv1", planned.startLevel}, {"lv2", planned.endLevel}}) {
        auto level = point.get(field);
        if (!level) {
            verdict.status = PointStatus::NoCrossing;
            verdict.message = std::string("no output level ") + field;
            return verdict;
        }
        if (!settled(*level, rail, planned.vdd)) {
            std::ostringstream message;
            message << "output at " << *level << " V for " << field << ", more than " << kSettleFraction * 100
                    << "% of vdd from " << rail << " V";
            verdict.status = PointStatus::Unsettled;
            verdict.message = message.str();
            return verdict;
        }
    }

    // Take the crossings
    auto delay = point.get("d1");
    auto slew = point.get("s1");
    if (!delay || !slew || !(*slew > 0.0)) {
        verdict.status = PointStatus::NoCrossing;
        verdict.message = !delay ? "measure d1 found no crossing" : "output slew is missing or not positive";
        return verdict;
    }
    auto off = stimulusOff(point, {{"rin", 0.0}}, planned.inputSlew, planned.load, planned.sides, planned.vdd);
    if (!off.empty()) {
        verdict.status = PointStatus::Stimulus;
        verdict.message = "stimulus off the plan: " + off;
        return verdict;
    }
    verdict.figures.delay1 = verdict.figures.delay2 = *delay;
    verdict.figures.slew1 = verdict.figures.slew2 = *slew / planned.slewDerate;
    return verdict;
}

PointVerdict judgeDisablePoint(const spice::PointOutput& point, const PlannedEdge& planned) {
    PointVerdict verdict;
    if (!(planned.stop > 0.0)) throw std::invalid_argument("a disable point needs its stop time");
    if (!reachedStop(point, "tend", planned.stop, verdict)) return verdict;

    // Check that the current started and settled
    auto before = point.get("ibefore");
    auto end = point.get("iend");
    auto settledCurrent = point.get("isettled");
    if (!before || !end || !settledCurrent || *before == 0.0) {
        verdict.status = PointStatus::NoCrossing;
        verdict.message = "output current before the edge, at the stop time or settled is missing or zero";
        return verdict;
    }
    double endShare = *end / *before, settledShare = *settledCurrent / *before;
    if (std::fabs(endShare - settledShare) > kSettleFraction) {
        std::ostringstream message;
        message << "output current at " << endShare << " of its value before the edge, more than "
                << kSettleFraction << " from its settled " << settledShare;
        verdict.status = PointStatus::Unsettled;
        verdict.message = message.str();
        return verdict;
    }

    // Take the delay and the current's fall time
    auto delay = point.get("d1");
    auto fall = point.get("s1");
    if (!delay || !fall || !(*fall > 0.0)) {
        verdict.status = PointStatus::NoCrossing;
        verdict.message = !delay ? "output current never fell through its share" : "current fall time is missing or not positive";
        return verdict;
    }
    auto off = stimulusOff(point, {{"rin", 0.0}}, planned.inputSlew, 0.0, planned.sides, planned.vdd);
    if (!off.empty()) {
        verdict.status = PointStatus::Stimulus;
        verdict.message = "stimulus off the plan: " + off;
        return verdict;
    }
    verdict.figures.delay1 = verdict.figures.delay2 = *delay;
    verdict.figures.slew1 = verdict.figures.slew2 = *fall / planned.slewDerate;
    return verdict;
}

ChargeVerdict judgeChargePoint(const spice::PointOutput& point, double vdd, double inputSlew, double firstStop,
                               double stop, const std::vector<std::pair<std::string, double>>& sides) {
    ChargeVerdict verdict;
    if (!(firstStop > 0.0) || !(stop > 0.0)) throw std::invalid_argument("a charge point needs both stop times");
    PointVerdict stopped;
    if (!reachedStop(point, "tend1", firstStop, stopped) || !reachedStop(point, "tend", stop, stopped)) {
        verdict.status = stopped.status;
        verdict.message = stopped.message;
        return verdict;
    }

    // Check that each ramp's current has died out
    for (auto [peakField, endField] : {std::pair<const char*, const char*>{"ipeak1", "iend1"}, {"ipeak2", "iend2"}}) {
        auto peak = point.get(peakField);
        auto end = point.get(endField);
        if (!peak || !end || !(*peak > 0.0)) {
            verdict.status = PointStatus::NoCrossing;
            verdict.message = std::string("no source current for ") + peakField;
            return verdict;
        }
        if (*end > kChargeSettleShare * *peak) {
            std::ostringstream message;
            message << "pin current at " << *end / *peak << " of its peak at the stop time";
            verdict.status = PointStatus::Unsettled;
            verdict.message = message.str();
            return verdict;
        }
    }
    auto rising = point.get("q1");
    auto falling = point.get("q2");
    if (!rising || !falling) {
        verdict.status = PointStatus::NoCrossing;
        verdict.message = "no charge";
        return verdict;
    }
    auto off = stimulusOff(point, {{"rin", 0.0}, {"rin2", 0.0}}, inputSlew, 0.0, sides, vdd);
    if (!off.empty()) {
        verdict.status = PointStatus::Stimulus;
        verdict.message = "stimulus off the plan: " + off;
        return verdict;
    }

    // ngspice counts source current into the positive node, so delivered charge is its negative
    verdict.rise = -*rising / vdd;
    verdict.fall = *falling / vdd;
    return verdict;
}

double fullRamp(double tableSlew, double lowerFraction, double upperFraction, double slewDerate) {
    double span = upperFraction - lowerFraction;
    if (!(span > 0.0) || !(slewDerate > 0.0) || !(tableSlew > 0.0))
        throw std::invalid_argument("slew thresholds, derate and slew must be positive");
    return tableSlew * slewDerate / span;
}

namespace {

// Least step and least settle time, against degenerate estimates
constexpr double kLeastStep = 0.05e-12;
constexpr double kLeastSettle = 20e-12;

// Largest step as a share of the faster output edge. Against an 8 times finer step, xnor2_1's final
// sessions moved by 0.14% at 20 steps an edge and by 0.04% at 40, for 40% less ngspice time.
constexpr double kStepsPerEdge = 20.0;

// Largest step as a share of the shorter input ramp. Internal nodes switch with the input, so a step
// sized from a slow output alone put mux4_1 S1 delays 0.54% off at a 71 ps ramp and 144 fF; a fifth of
// the ramp brought that to 0.29% for 5% more time.
constexpr double kStepsPerRamp = 5.0;

double largestStep(double rampRise, double rampFall, double fastEdge) {
    return std::max(std::min(fastEdge / kStepsPerEdge, std::min(rampRise, rampFall) / kStepsPerRamp), kLeastStep);
}

}  // namespace

Window windowFor(double rampRise, double rampFall, double delayEstimate, double slowEdge, double fastEdge) {
    double delay = std::max(delayEstimate, 0.0);
    double slow = std::max(slowEdge, 1e-12);
    double fast = std::max(std::min(fastEdge, slow), 1e-12);

    // An exponential tail needs about 2.3 slews from 50% to within 2% of the rail
    Window window;
    window.settle = std::max(2.0 * delay + 4.0 * slow, kLeastSettle);
    window.step = largestStep(rampRise, rampFall, fast);
    window.start = std::max(0.1 * rampRise, 1e-12);
    window.second = window.start + rampRise + window.settle;
    window.stop = window.start + rampFall + window.settle;
    return window;
}

double stepFor(const ArcFigures& figures, double slewDerate, double rampRise, double rampFall) {
    double fastest = std::min(figures.slew1 * slewDerate, figures.slew2 * slewDerate);
    return largestStep(rampRise, rampFall, fastest);
}

Next nextAction(PointStatus status, double stepUsed, double stepNeeded, const Attempts& attempts) {
    switch (status) {
        case PointStatus::Aborted:
            return attempts.aborts < 1 ? Next::HalveStep : Next::Fail;
        case PointStatus::Stimulus:
            return Next::Fail;
        case PointStatus::Unsettled:
        case PointStatus::NoCrossing:
            return attempts.doublings < kMostDoublings ? Next::DoubleWindow : Next::Fail;
        case PointStatus::Ok:
            break;
    }
    if (stepUsed > kStepSlack * stepNeeded)
        return attempts.stepCorrections < kMostStepCorrections ? Next::RefineStep : Next::Fail;
    return Next::Accept;
}

Window doubled(const Window& window, double rampRise, double rampFall) {
    Window longer = window;
    longer.settle = 2.0 * window.settle;
    longer.second = longer.start + rampRise + longer.settle;
    longer.stop = longer.start + rampFall + longer.settle;
    return longer;
}

}  // namespace cevtqa::characterise
