// Arc point figures, settle check and time windows
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"
#include "spice/output.h"

namespace cevtqa::characterise {

// A point whose output sits further than this share of vdd from its rail is not settled
inline constexpr double kSettleFraction = 0.02;

bool settled(double level, double rail, double vdd);

// Figures of one transient: edge 1 follows the rising input, edge 2 the falling input.
// Delays and slews in seconds (slews already divided by the derate), charges in coulombs as
// delivered by the related pin's source.
struct ArcFigures {
    double delay1 = 0.0, slew1 = 0.0, delay2 = 0.0, slew2 = 0.0;
    double charge1 = 0.0, charge2 = 0.0;
};

// Aborted: the transient stopped short of its stop time; Stimulus: the run's input slew or load is
// not the planned one
enum class PointStatus { Ok, Unsettled, NoCrossing, Aborted, Stimulus };

// Largest share by which the run's input slew and load may differ from the plan
inline constexpr double kStimulusFraction = 0.005;

// What a point was meant to run with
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

// Judges the fields of one point: lv1 and lv2 before and after the rising input's transient, lv4 and lv3
// before and after the falling input's, d1 s1 d2 s2 q1 q2, rin rin2 cl, tend1 and tend
PointVerdict judgeArcPoint(const spice::PointOutput& point, const Planned& planned);

// Input ramp from 0 to 100% for a table slew, through the slew thresholds and the derate
double fullRamp(double tableSlew, double lowerFraction, double upperFraction, double slewDerate);

// Transient times of one point. Each input edge runs in its own transient from the operating point of
// the vector before it, so that no charge left on an internal node by the other edge moves it. Both edges
// start at start; the rising input's transient stops at second and the falling input's at stop.
struct Window {
    double start = 0.0;
    double second = 0.0;
    double stop = 0.0;
    double step = 0.0;
    double settle = 0.0;  // time left for the output after each edge's ramp
};

// Window from the point's own time scale: its ramps plus estimates of its delay and of its slower and
// faster output edge (times between the slew thresholds, before the derate). The settle time follows
// the ramps and the slower edge, the step the faster edge. The input ramps need no step of their own,
// because the PWL corners are breakpoints and the ramp is straight between them.
Window windowFor(double rampRise, double rampFall, double delayEstimate, double slowEdge, double fastEdge);

// Step that the point's own measured edges ask for; a point run with a step more than
// kStepSlack times larger is run again with this one
double stepFor(const ArcFigures& figures, double slewDerate);
inline constexpr double kStepSlack = 1.25;

// What happens to a point after a run
enum class Next { Accept, RefineStep, HalveStep, DoubleWindow, Fail };
inline constexpr int kMostDoublings = 4;
inline constexpr int kMostStepCorrections = 2;

struct Attempts {
    int doublings = 0;
    int stepCorrections = 0;
    int aborts = 0;
};

// An unsettled point or one without a crossing gets a doubled window, a point whose step was coarse
// for its own edges gets the finer step, and an aborted run gets half its step once, each a limited
// number of times. A stimulus that is not the planned one fails at once. The window never shrinks
// and the step never grows across reruns. At most 1 + 4 + 2 + 1 runs.
Next nextAction(PointStatus status, double stepUsed, double stepNeeded, const Attempts& attempts);

// Same step, settle time doubled
Window doubled(const Window& window, double rampRise, double rampFall);

}  // namespace cevtqa::characterise
