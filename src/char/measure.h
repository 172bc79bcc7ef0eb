// Arc point figures, settle check and time windows
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"
#include "spice/output.h"

namespace cevtqa::characterise {

// Settle bound, share of vdd
inline constexpr double kSettleFraction = 0.02;

bool settled(double level, double rail, double vdd);

// Figures of one point
struct ArcFigures {
    double delay1 = 0.0, slew1 = 0.0, delay2 = 0.0, slew2 = 0.0;
    double charge1 = 0.0, charge2 = 0.0;
};

// Outcome of one run
enum class PointStatus { Ok, Unsettled, NoCrossing, Aborted, Stimulus };

// Stimulus tolerance, a share
inline constexpr double kStimulusFraction = 0.005;

// Planned stimulus of a point
struct Planned {
    double vdd = 0.0;
    bool outputStartsHigh = false;
    double slewDerate = 1.0;
    double inputSlew = 0.0;  // between the slew thresholds of each input edge, before the derate
    double load = 0.0;
    double stop = 0.0;  // of the falling-input transient
    std::vector<std::pair<std::string, double>> sides;  // printed field side_NODE and its level
    double firstStop = 0.0;  // of the rising-input transient
};

struct PointVerdict {
    PointStatus status = PointStatus::Ok;
    std::string message;
    ArcFigures figures;
};

// Judge the printed fields
PointVerdict judgeArcPoint(const spice::PointOutput& point, const Planned& planned);

// Planned stimulus of a one-edge point
struct PlannedEdge {
    double vdd = 0.0;
    double startLevel = 0.0;  // output before the control's edge
    double endLevel = 0.0;
    double slewDerate = 1.0;
    double inputSlew = 0.0;
    double load = 0.0;
    double stop = 0.0;
    std::vector<std::pair<std::string, double>> sides;
};

// Judge an enable point; both figure pairs carry its one edge
PointVerdict judgeEnablePoint(const spice::PointOutput& point, const PlannedEdge& planned);

// Share of the output current before the edge that ends a disable
inline constexpr double kDisableShare = 0.1;

// Judge a disable point: the held output's current against its settled share
PointVerdict judgeDisablePoint(const spice::PointOutput& point, const PlannedEdge& planned);

// Pin charge settles when the source current falls below this share of its peak
inline constexpr double kChargeSettleShare = 0.01;

struct ChargeVerdict {
    PointStatus status = PointStatus::Ok;
    std::string message;
    double rise = 0.0;  // farads, charge over swing
    double fall = 0.0;
};

// Judge a pin charge point; firstStop ends the rising ramp's transient
ChargeVerdict judgeChargePoint(const spice::PointOutput& point, double vdd, double inputSlew, double firstStop,
                               double stop, const std::vector<std::pair<std::string, double>>& sides);

// Input ramp, 0 to 100%
double fullRamp(double tableSlew, double lowerFraction, double upperFraction, double slewDerate);

// Transient times of one point
struct Window {
    double start = 0.0;
    double second = 0.0;
    double stop = 0.0;
    double step = 0.0;
    double settle = 0.0;  // time left for the output after each edge's ramp
};

// Window from the estimates
Window windowFor(double rampRise, double rampFall, double delayEstimate, double slowEdge, double fastEdge);

// Step from measured edges
double stepFor(const ArcFigures& figures, double slewDerate, double rampRise, double rampFall);
inline constexpr double kStepSlack = 1.25;

// Next action after a run
enum class Next { Accept, RefineStep, HalveStep, DoubleWindow, Fail };
inline constexpr int kMostDoublings = 4;
inline constexpr int kMostStepCorrections = 2;

struct Attempts {
    int doublings = 0;
    int stepCorrections = 0;
    int aborts = 0;
};

// Choose the next action
Next nextAction(PointStatus status, double stepUsed, double stepNeeded, const Attempts& attempts);

// Same step, settle time doubled
Window doubled(const Window& window, double rampRise, double rampFall);

}  // namespace cevtqa::characterise
