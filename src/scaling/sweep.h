// Supply and temperature sweep
#pragma once

#include <string>
#include <vector>

#include "scaling/fits.h"
#include "scaling/floors.h"
#include "scaling/insensitive.h"
#include "scaling/picker.h"
#include "scaling/points.h"

namespace cevtqa::scaling {

struct SweepOptions {
    std::vector<std::string> cells;
    std::vector<std::string> arcs;  // CELL:PIN; empty: every combinational and enable arc of the cells
    std::vector<std::string> models{"mos_tt", "mos_ss", "mos_ff"};
    std::vector<double> temperatures{-40, -25, -15, 0, 25, 40, 55, 85, 105, 125};
    double top = 1.65;
    double bottom = kFloorBottom;  // lowest supply of the transients; the floors always run 0.40 V to 0.10 V
    std::string out = "build/sweep";
    std::string pdkRoot;  // empty: PDK_ROOT from the environment
    std::string pdk = "ihp-sg13g2";
    int workers = 1;
    int mostTransients = 0;  // 0: no cap
    std::string cache;       // empty: none
    std::string commandLine;
};

inline constexpr double kSweepStep = 0.025;
inline constexpr int kPointsFailed = 3;

// Functional floor of a cell at one models section and temperature
struct FloorRow {
    std::string cell, models;
    double temperature = 0.0;
    Floor floor;
};

// Swing floor of an arc and edge at one models section and temperature
struct SwingRow {
    std::string cell, related, kind, edge, models;
    double temperature = 0.0;
    bool reached = false;  // a supply below it was measured short of a rail
    double vdd = 0.0;      // lowest supply that swung fully
    std::string message;   // what was measured one step below
};

// Slowest pair of an arc and edge at one supply
struct PickRow {
    std::string cell, related, kind, edge;
    double vdd = 0.0;
    Pick pick;
};

// Temperature-insensitive supply of an arc, edge and models section
struct CrossingRow {
    std::string cell, related, kind, edge, models;
    bool swept = false;  // both -40 C and 125 C are in the sweep
    std::vector<RatioPoint> ratios;
    std::vector<Crossing> crossings;
    std::vector<double> confirmation;  // direct ratio per crossing; NaN when a run failed
    std::vector<std::string> messages;  // per crossing, why the run failed
};

// Whole sweep as the report reads it
struct SweepResult {
    SweepOptions options;
    std::string setupCorner = "typ_1p20V_25C";
    std::vector<EdgePoint> points;
    std::vector<FloorRow> floors;
    std::vector<SwingRow> swings;
    std::vector<PickRow> picks;
    std::vector<CrossingRow> crossings;
    int transients = 0;       // sweep and confirmation, replays included
    int cachedTransients = 0;
    int sessions = 0;
    int cachedSessions = 0;
    double sessionSeconds = 0.0;  // ngspice wall time of the sessions run now
    double cachedSeconds = 0.0;
    int floorSessions = 0;
    std::vector<std::string> reruns;  // one line per reason and count
};

// Run the sweep, write its files to options.out and return the result
SweepResult runSweep(const SweepOptions& options);

// Held-out temperatures of the full sweep; a draw of the committed-fit check avoids an interval whose
// held-out row was left out of the fit table
inline const std::vector<double> kHeldOutTemperatures{-25, 40, 105};
inline constexpr unsigned kHeldOutSeed = 7;
inline constexpr int kHeldOutPerGroup = 2;

// One drawn point of the committed fits, simulated afresh
struct FreshPoint {
    std::string cell, related, kind, edge, models;
    double temperature = 0.0, vdd = 0.0;
    double lowerTemperature = 0.0, upperTemperature = 0.0;  // fits it is predicted from
    double predicted = 0.0;
    bool ok = false;
    double measured = 0.0;
    double share = 0.0;
    std::string session, message;
};

struct FreshCheck {
    std::vector<FreshPoint> points;
    std::vector<FreshPoint> leftOut;  // drawn in an interval whose fits were left out of the table
    GateResult gate;
    bool pass = false;  // every point ran and lies within its bound
    int transients = 0, sessions = 0, cachedTransients = 0;
    double sessionSeconds = 0.0;
};

// Draw kHeldOutPerGroup points for each arc, side state and models section of a delay_fits.csv from the
// fixed seed, simulate them and judge them against the fits; options give the kit, workers, cache, cap and
// run folder. A point that fails to run misses.
FreshCheck runFreshCheck(const SweepOptions& options, const std::string& fitsPath);

}  // namespace cevtqa::scaling
