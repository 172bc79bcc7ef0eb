// Leakage sweep over temperature
#pragma once

#include <string>
#include <vector>

#include "scaling/leakage.h"

namespace cevtqa::scaling {

struct LeakageSweepOptions {
    std::vector<std::string> cells;
    std::vector<std::string> models{"mos_tt", "mos_ss", "mos_ff"};
    std::vector<double> supplies{1.20, 0.90};
    std::string out = "build/leakage";
    std::string pdkRoot;  // empty: PDK_ROOT from the environment
    std::string pdk = "ihp-sg13g2";
    int workers = 1;
    int mostPoints = 0;  // operating points of the whole run; 0: no cap
    std::string cache;   // empty: none
    std::string commandLine;
};

inline constexpr int kLeakageMissed = 3;

// A session holds at most this many operating points, so the temperatures of a large cell are shared out
inline constexpr int kMostSessionPoints = 400;

enum class LeakageRole { Fitted, HeldOut };
const char* roleName(LeakageRole role);

struct LeakageTemperature {
    double temperature = 0.0;
    LeakageRole role = LeakageRole::Fitted;
};

// -40 C to 125 C every 5 C fitted; the midpoints and the points 1.25 C above each grid point held out
std::vector<LeakageTemperature> leakageTemperatures();

// One operating point as simulated
struct LeakagePoint {
    std::string cell, state, models;
    double vdd = 0.0;
    double temperature = 0.0;
    LeakageRole role = LeakageRole::Fitted;
    double watts = 0.0;
    std::string session;
    int point = 0;
};

// Fit and gate of one full input state at one models section and supply
struct LeakageFitRow {
    std::string cell, state, models;
    double vdd = 0.0;
    PwlFit fit;
    LeakageGate gate;

    bool passed() const { return fit.ok && gate.pass; }
};

struct LeakageSweepResult {
    LeakageSweepOptions options;
    std::vector<LeakagePoint> points;
    std::vector<LeakageFitRow> fits;
    int sessions = 0;
    int cachedSessions = 0;
    int operatingPoints = 0;
    int cachedPoints = 0;
    double sessionSeconds = 0.0;  // ngspice wall time of the sessions run now
    double cachedSeconds = 0.0;   // as stored with the replayed sessions
};

// Full input state in truth-table order, as in a leakage when (!A&B&C)
std::string leakageState(const std::vector<std::string>& inputs, std::uint32_t vector);

// Fit and gate every state of one models section and supply from its simulated points
std::vector<LeakageFitRow> fitStates(const std::vector<LeakagePoint>& points);

// One line naming a state that missed, with its measured error
std::string missText(const LeakageFitRow& row);

// Run the sessions, fit every state, write leakage.csv, leakage_fits.csv (states that passed),
// leakage_misses.csv and leakage.md to options.out
LeakageSweepResult runLeakageSweep(const LeakageSweepOptions& options);

}  // namespace cevtqa::scaling
