// Corner flow: shared state and stages
#pragma once

#include <cstddef>
#include <cstdint>
#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/logic.h"
#include "char/corner.h"
#include "char/dc.h"
#include "char/measure.h"
#include "char/refine.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/table.h"
#include "spice/cache.h"
#include "spice/session.h"

namespace cevtqa::characterise {

// Charge over swing of a pin, the larger over its measured states
struct PinCharge {
    double rise = 0.0;
    double fall = 0.0;
};

// Charge over swing of a pin at one state of the other pins
struct StateCharge {
    std::uint32_t vector = 0;
    PinCharge charge;
};

struct Cell {
    CellSetup setup;
    liberty::ShippedCell shipped;
    DcResult dc;
    std::map<std::string, PinCharge> charges;  // pins measured by the charge deck
    std::map<std::string, std::vector<StateCharge>> chargeStates;  // every measured state of those pins
    std::vector<std::string> leftOut;  // reasons that keep the whole cell out
};

// Output floats at some vector
bool threeState(const Cell& cell);

// Shared arc of one pin
struct PinArc {
    std::size_t cell = 0;
    std::size_t pin = 0;  // input index
    std::string related;
    std::string output;
    std::string kind;  // timing_type
    std::string templateName;
    std::vector<double> index1;  // shipped slews, seconds
    std::vector<double> index2;  // capacitors on the output, farads; see loadOffset
    std::vector<double> grid1;   // after refinement
    std::vector<double> grid2;
    std::vector<cell::SideState> states;  // every sensitizing state of the pin
    std::vector<std::size_t> groups;      // indices into Run::groups
    std::size_t capacitanceState = 0;
    bool capacitanceFromArc = false;  // the related pin's capacitance comes from this arc
    bool probed = false;
    int added = 0;
    std::size_t mostPoints = 12;  // per index; raised for an arc whose written tables missed
};

// Timing group as written
struct Group {
    std::size_t arc = 0;
    std::string when;          // shipped text, empty for an unconditional group
    std::string shippedSense;  // empty when the shipped group has none
    bool shipped = true;       // false for a group that simulation adds
    std::vector<std::size_t> covered;  // states of the arc that the when allows
    std::set<std::size_t> riseStates;  // covered states that win the rising output somewhere on the probe
    std::set<std::size_t> fallStates;
    std::vector<std::string> leftOut;  // reasons that keep this group out
};

// Key of one point
struct PointKey {
    std::size_t arc = 0;
    std::uint32_t side = 0;
    double slew = 0.0;
    double load = 0.0;

    bool operator<(const PointKey& other) const {
        if (arc != other.arc) return arc < other.arc;
        if (side != other.side) return side < other.side;
        if (slew != other.slew) return slew < other.slew;
        return load < other.load;
    }
    bool operator==(const PointKey& other) const {
        return arc == other.arc && side == other.side && slew == other.slew && load == other.load;
    }
};

struct Point {
    bool done = false;
    bool ok = false;
    std::string message;
    ArcFigures figures;
    Window window;
    Attempts attempts;
    std::size_t sessionLimit = 0;
    int crashes = 0;
};

// Time-scale estimate of a state
struct Estimate {
    liberty::Table delay, slow, fast;
    void add(const ArcFigures& figures, double derate);
};

// One arc-set finding
struct Finding {
    std::string cell, relatedPin, when, finding, shipped, simulated;
};

struct Run {
    Options options;
    kit::Kit kit;
    kit::Corner corner;
    liberty::Header header;
    std::vector<Cell> cells;
    std::vector<PinArc> arcs;
    std::vector<Group> groups;
    std::vector<Finding> findings;
    std::map<PointKey, Point> points;
    std::map<std::pair<std::size_t, std::uint32_t>, Estimate> estimates;  // by arc and side state
    std::shared_ptr<spice::ResultCache> cache;
    int transients = 0;
    double sessionSeconds = 0.0;  // sessions run now
    int sessions = 0;
    int rounds = 0;
    int cachedSessions = 0;
    int cachedTransients = 0;
    double cachedSeconds = 0.0;  // as stored with the replayed sessions
    std::map<std::string, int> reruns;  // by reason
    std::map<std::size_t, std::pair<int, double>> cellCost;  // transients and ngspice seconds by cell
};

// Figures of one output edge
struct EdgeValue {
    double delay = 0.0;
    double slew = 0.0;
};

class PointFailed : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline const std::vector<std::string> kTableNames = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Stages in run order
// Open the kit, the corner, its shipped header (checked against the corner's name) and the result cache from
// run.options; returns the shipped library
liberty::Group openCorner(Run& run);

void readCells(Run& run, const liberty::Group& library);
void operatingPoints(Run& run);
void buildArcs(Run& run);
void probeAndRank(Run& run);
void rankGroup(Run& run, std::size_t group);
void gridAndRefine(Run& run);
std::vector<std::string> assembleCells(Run& run, const std::string& folder, const std::string& comment);
void writeSummary(const Run& run, const std::string& folder, const std::vector<std::string>& leftOut);
void writePinCapacitance(const Run& run, const std::string& folder);

void measureCharges(Run& run);

// Shared by the stages
PointKey keyOf(const Run& run, std::size_t arc, std::uint32_t side, double slew, double load);
const cell::SideState& stateOf(const PinArc& arc, std::uint32_t side);
void simulate(Run& run, const std::vector<PointKey>& wanted, const std::string& label);

// One round of sessions through the cache, counted into the run, with the corner's progress line
std::vector<spice::SessionResult> runRound(Run& run, const std::vector<spice::Session>& sessions,
                                           const std::string& label);
bool outputStartsHigh(const Run& run, const PinArc& arc, std::uint32_t side);
EdgeValue edgeOf(const Run& run, const PinArc& arc, std::uint32_t side, const ArcFigures& figures, bool risingOutput);
std::set<std::size_t> gridStates(const Run& run, const PinArc& arc);
std::vector<PointKey> gridKeys(const Run& run, std::size_t arc, const std::set<std::size_t>& chosen,
                               const std::vector<double>& index1, const std::vector<double>& index2);

// Written load index of an edge: the capacitor plus a three-state output's own capacitance
double loadOffset(const Run& run, const PinArc& arc, bool risingOutput);

// Simulated points of a group off its grid
std::vector<OffGridPoint> offGridPoints(const Run& run, std::size_t group);

// Group tables and values
std::vector<double> groupValuesAt(const Run& run, std::size_t group, double slew, double load);
std::vector<liberty::Table> groupTables(const Run& run, std::size_t group, const std::vector<double>& index1,
                                        const std::vector<double>& index2);
std::string groupLabel(const Run& run, std::size_t group);

void writeWhole(const std::string& path, const std::string& text);

}  // namespace cevtqa::characterise
