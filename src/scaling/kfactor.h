// Linear k-factor study
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "compare/library.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "scaling/points.h"
#include "spice/cache.h"

namespace cevtqa::scaling {

// Supplies of the two shipped corners that give k
inline constexpr double kNominalSupply = 1.20;
inline constexpr double kUpperSupply = 1.50;

// k = (d(1.5) / d(1.2) - 1) / 0.3 V, per volt; throws std::invalid_argument on a delay that is not positive
double kFactor(double nominalDelay, double upperDelay);

// d(1.2) (1 + k (V - 1.2))
double linearDelay(double nominalDelay, double k, double vdd);

// One arc and output edge
struct ArcEdge {
    std::string cell, related, kind, edge;
};

// Arcs and edges of the points at one models section and temperature, in the order they first appear
std::vector<ArcEdge> sweptArcs(const std::vector<EdgePoint>& points, const std::string& models, double temperature);

// Measured delays of one arc and edge, highest supply first
struct MeasuredSeries {
    ArcEdge arc;
    std::vector<double> supplies;
    std::vector<double> delays;
};

// Every ok point from the top down to the lowest ok point. Throws std::runtime_error naming the arc when the
// 1.20 V or 1.50 V point is missing, a point above the lowest ok one is not ok, a supply repeats or a delay is
// not positive.
MeasuredSeries measuredSeries(const std::vector<EdgePoint>& points, const ArcEdge& arc, const std::string& models,
                              double temperature);

// Shipped figure of one table kind (cell_rise, rise_transition, ...) at the nominal grid's reference point, the
// 4th slew and 4th load of its 7 (index[size / 2]); the upper corner's table is interpolated at the same values
struct ShippedFactor {
    std::string table;
    std::string group;  // which timing group was read
    double slew = 0.0;
    double load = 0.0;
    double nominal = 0.0;
    double upper = 0.0;
    bool outside = false;  // the upper table was extrapolated
    double k = 0.0;
};

// The group without `when` that matches the arc's related pin and timing type. Throws std::runtime_error
// when the cell, the output, the group or the table is missing.
ShippedFactor shippedFactor(const compare::Library& nominal, const compare::Library& upper, const ArcEdge& arc,
                            const std::string& table);

// Prediction of both k's at one supply, each as predicted over measured
struct SupplyRatio {
    double vdd = 0.0;
    double measured = 0.0;
    double fromMeasured = 0.0;
    double fromShipped = 0.0;
};

// k of one arc and edge, measured and shipped, and its predictions
struct ArcStudy {
    ArcEdge arc;
    double nominalDelay = 0.0;  // measured at 1.20 V
    double upperDelay = 0.0;
    double measuredK = 0.0;
    ShippedFactor shipped;
    std::vector<SupplyRatio> supplies;  // highest first
};

// Both predictions start from the measured d(1.2), so they differ in k alone
ArcStudy studyArc(const MeasuredSeries& series, const ShippedFactor& shipped);

// Every swept arc and edge of the points at models and temperature
std::vector<ArcStudy> studyArcs(const std::vector<EdgePoint>& points, const compare::Library& nominal,
                                const compare::Library& upper, const std::string& models = "mos_tt",
                                double temperature = 25.0);

// k_volt attributes of one scaling_factors group, per volt
struct VoltFactors {
    double cellRise = 0.0;
    double cellFall = 0.0;
    double riseTransition = 0.0;
    double fallTransition = 0.0;
};

// A cell's own factors: the median over its swept arcs of the shipped k of each table
struct CellFactors {
    std::string cell;
    VoltFactors factors;
    int arcs = 0;
};

// Per cell and over every arc (the library's own attributes, for cells without a group)
struct LibraryFactors {
    VoltFactors library;
    std::vector<CellFactors> cells;
};

double median(std::vector<double> values);  // throws std::invalid_argument when empty

LibraryFactors shippedFactors(const compare::Library& nominal, const compare::Library& upper,
                              const std::vector<ArcEdge>& arcs);

// Operating conditions name of a supply: V0p900
std::string conditionsName(double vdd);

// The library text with the library's k_volt attributes, one scaling_factors group per cell that the cell
// names, and one operating_conditions group per supply at the nominal process and temperature, inserted after
// default_operating_conditions (before the first cell when there is none). The result is parsed again and
// checked. Throws std::runtime_error naming source on a library that already scales, a cell that is missing
// or a result that does not read back.
std::string kFactorLibrary(const std::string& text, const std::string& source, const LibraryFactors& factors,
                           const std::vector<double>& supplies, const std::string& commandLine);

// Delays of the path, stage by stage, for one input edge
struct PathDelays {
    std::string conditions;  // operating conditions name; default before any was set
    double vdd = 0.0;
    std::string input;  // rise or fall
    bool ok = false;
    std::string message;
    std::vector<double> stages;  // seconds
    double path = 0.0;
    std::string session;
};

// Stage output pins of the path in sta/kfactor_path.v
extern const std::vector<std::string> kPathStages;

// Reads the "cevtqa sta" lines that sta/time_kfactor_path.tcl prints. Every condition must appear once for each
// input edge, with every stage and a time scale equal to timeUnit; anything else throws std::runtime_error
// naming where.
std::vector<PathDelays> parseStaPath(const std::string& log, const std::vector<std::string>& conditions,
                                     double timeUnit, const std::string& where);

// Runs OpenSTA on the path with the library, whose header gives the units, at each condition, in folder.
// Throws std::runtime_error when sta is missing or fails.
std::vector<PathDelays> timePathInSta(const std::string& library, const liberty::Header& header,
                                      const std::vector<std::string>& conditions, double slew, double load,
                                      const std::string& folder);

struct KFactorOptions {
    std::string points;
    std::string library;  // empty: liberty/typ_1p20V_25C/cevtqa_typ_1p20V_25C.lib in the source tree
    std::string out = "build/kfactor";
    int workers = 1;
    std::string cache;  // empty: none
    std::string pdkRoot;
    std::string pdk = "ihp-sg13g2";
    std::string commandLine;
    double pathTop = 1.65;
    double pathBottom = 0.50;
    double pathStep = 0.05;
};

// The path at one supply and input edge in both tools
struct PathRow {
    double vdd = 0.0;
    std::string input;
    PathDelays sta;
    PathDelays spice;
};

struct KFactorResult {
    KFactorOptions options;
    std::vector<ArcStudy> arcs;
    LibraryFactors factors;
    std::string writtenLibrary;
    std::string referenceCell = "sg13g2_inv_8";
    double slew = 0.0;  // path stimulus
    double load = 0.0;
    std::vector<PathRow> path;
    int sessions = 0;
    int cachedSessions = 0;
    double sessionSeconds = 0.0;  // ngspice wall time of the sessions run now
    double wallSeconds = 0.0;
    std::vector<std::string> failures;
};

// The path of sta/kfactor_path.v in ngspice at mos_tt and 25 C at each supply, driven at slew and loaded with
// load, with the thresholds of header; seeds give the expected path delay per supply and input edge (true for a
// rising input). Sessions are counted into result.
std::vector<PathDelays> simulatePathInSpice(const kit::Kit& kit, const liberty::Header& header, double slew, double load,
                                            const std::vector<double>& supplies,
                                            const std::map<std::pair<double, bool>, double>& seeds, int workers,
                                            spice::ResultCache* cache, const std::string& runRoot,
                                            KFactorResult& result);

// Study, library, OpenSTA and ngspice; writes kfactor.csv, kfactor_path.csv, the library and kfactor.md to
// options.out
KFactorResult runKFactor(const KFactorOptions& options);

}  // namespace cevtqa::scaling
