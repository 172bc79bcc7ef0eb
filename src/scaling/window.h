// Sweep windows
#pragma once

#include <string>

#include "char/measure.h"
#include "spice/output.h"

namespace cevtqa::scaling {

// The window of each edge is at least this many expected delays, and a delay past its share reruns the point
inline constexpr double kWindowDelays = 10.0;
inline constexpr double kMostDelayShare = 0.2;

// Largest step as a share of the smaller expected output transition
inline constexpr double kStepsPerTransition = 50.0;

// Largest step for a point whose faster output edge takes this long; the input ramp sets no limit, because
// below about 0.3 V a step from the ramp would put millions of steps in a window of hundreds of microseconds
double stepNeeded(double fastTransition);

// Expected figures of a point from the level above: its delay times the growth over the last step
double expected(double above, double twoAbove);

// Window of a point from the larger expected delay of its edges and its slower and faster expected transitions
characterise::Window sweepWindow(double rampRise, double rampFall, double delay, double slowTransition,
                                 double fastTransition);

// Output level before either input edge of a combinational point, which is its operating point, more than
// the settle share of vdd off its rail; empty when both are on their rails or missing
std::string offRailBeforeEdge(const spice::PointOutput& output, bool outputStartsHigh, double vdd);

// A delay past a fifth of the edge's window, which runs from the input edge's start to the transient's stop
bool delayTooLong(double delay, double start, double stop);

}  // namespace cevtqa::scaling
