// Supply and temperature sweep
#include "scaling/sweep.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "char/arc_deck.h"
#include "char/control_deck.h"
#include "char/flow.h"
#include "char/kinds.h"
#include "compare/csv.h"
#include "liberty/tree.h"
#include "report/sweep.h"
#include "scaling/window.h"
#include "spice/deck.h"

namespace fs = std::filesystem;

namespace cevtqa::scaling {

using characterise::Window;

namespace {

constexpr double kVoltTolerance = 1e-6;
constexpr double kConfirmCold = -40.0;
constexpr double kConfirmHot = 125.0;

// Ratios of the crossing search need both delays at least this long, as the comparison does
constexpr double kLeastRatioDelay = 10e-12;

// Transitions of a fresh point from its predicted delay: the sweep's slews lie at 0.36 to 1.55 delays
constexpr double kFastTransitionShare = 0.3;
constexpr double kSlowTransitionShare = 2.0;

// Supplies above the lowest fitted one where the second point of each group is drawn
constexpr double kLowBand = 0.3;

double onGrid(double vdd) { return std::round(vdd * 1e4) / 1e4; }


bool sameTemperature(double a, double b) { return std::fabs(a - b) < 1e-9; }

// Figures of one output edge; index 0 is the rising output
struct Edge {
    bool valid = false;
    double delay = 0.0;
    double slew = 0.0;
};
using Edges = std::array<Edge, 2>;
const char* kEdgeNames[] = {"rise", "fall"};

struct SweepArc {
    std::size_t arc = 0;
    std::string cell, related, kind;
    double slew = 0.0, load = 0.0;
    std::array<std::uint32_t, 2> side{};  // slowest state per output edge
};

// One side state of an arc at one models section and temperature, run from the top down
struct Series {
    std::size_t sweepArc = 0;
    std::uint32_t side = 0;
    std::array<bool, 2> serves{};
    std::string models;
    double temperature = 0.0;
    Edges seed;
    bool active = true;
    PointState stopped = PointState::Ok;
    std::string stopNote;
    std::string measured;  // what the point that stopped the series measured
    std::map<double, Edges> figures;  // by supply
};

struct Job {
    std::size_t series = 0;
    double vdd = 0.0;
    Window window;
    characterise::Attempts attempts;
    bool done = false;
    bool ok = false;
    bool belowSwing = false;
    Edges edges;
    std::string session;
    std::string message;
};

struct Context {
    SweepOptions options;
    characterise::Run run;
    std::vector<SweepArc> arcs;
    std::vector<Series> series;
    std::map<std::tuple<std::string, std::string, double>, double> floorVdd;  // cell, models, temperature
    std::map<std::tuple<std::string, std::string, double>, std::string> floorNote;
    SweepResult result;
    std::map<std::string, int> reruns;
};

double rampOf(const Context& context, double slew, bool rising) {
    const auto& header = context.run.header;
    const auto& t = header.thresholds;
    return rising ? characterise::fullRamp(slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate)
                  : characterise::fullRamp(slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
}

const characterise::PinArc& pinArc(const Context& context, const SweepArc& arc) { return context.run.arcs[arc.arc]; }

// Edges of a point's figures
Edges edgesOf(const Context& context, const SweepArc& arc, std::uint32_t side, const characterise::ArcFigures& figures) {
    const auto& pin = pinArc(context, arc);
    Edges edges;
    if (arc.kind == "three_state_enable") {
        int edge = characterise::drivesHigh(context.run, pin, side) ? 0 : 1;
        edges[edge] = {true, figures.delay1, figures.slew1};
        return edges;
    }
    bool startsHigh = characterise::outputStartsHigh(context.run, pin, side);
    edges[0] = startsHigh ? Edge{true, figures.delay2, figures.slew2} : Edge{true, figures.delay1, figures.slew1};
    edges[1] = startsHigh ? Edge{true, figures.delay1, figures.slew1} : Edge{true, figures.delay2, figures.slew2};
    return edges;
}

// Open the kit and read the cells, their operating points and arcs at the reference corner
void openRun(Context& context) {
    const auto& options = context.options;
    auto& run = context.run;
    run.options.corner = context.result.setupCorner;
    run.options.cells = options.cells;
    run.options.workers = options.workers;
    run.options.runRoot = options.out + "/run";
    run.options.cache = options.cache;
    run.options.pdkRoot = options.pdkRoot;
    run.options.pdk = options.pdk;
    liberty::Group library = characterise::openCorner(run);
    characterise::readCells(run, library);
    characterise::operatingPoints(run);
    characterise::buildArcs(run);
}

// Set up the arcs from the reference corner's probe
void setUp(Context& context) {
    const auto& options = context.options;
    auto& run = context.run;
    openRun(context);

    // Probe every state at the reference corner
    std::cout << "cevtqa: sweep: side states from the probe at " << run.corner.name << std::endl;
    characterise::probeAndRank(run);

    // Take the arcs and their slowest states at the reference point
    std::set<std::string> wanted(options.arcs.begin(), options.arcs.end()), found;
    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        const auto& pin = run.arcs[a];
        std::string kind = pin.kind.empty() ? "combinational" : pin.kind;
        if (kind != "combinational" && kind != "three_state_enable") continue;
        const auto& cell = run.cells[pin.cell];
        std::string name = cell.setup.name + ":" + pin.related;
        if (!wanted.empty() && !wanted.count(name)) continue;
        found.insert(name);
        if (!pin.probed)
            throw std::runtime_error("sweep: " + name + " " + kind + " was not probed at " + run.corner.name +
                                     (cell.leftOut.empty() ? "" : ": " + cell.leftOut.front()));

        SweepArc arc{a, cell.setup.name, pin.related, kind, pin.index1[pin.index1.size() / 2],
                     pin.index2[pin.index2.size() / 2], {}};
        const auto* kindOf = characterise::arcKind(pin.kind);
        for (int edge = 0; edge < 2; ++edge) {
            bool rising = edge == 0;
            double slowest = -1e300;
            bool any = false;
            for (const auto& state : pin.states) {
                if (!kindOf->gives(run, pin, state.vector, rising)) continue;
                const auto& point = run.points.at(characterise::keyOf(run, a, state.vector, arc.slew, arc.load));
                if (!point.ok) throw std::runtime_error("sweep: probe point of " + name + " failed: " + point.message);
                double delay = characterise::edgeOf(run, pin, state.vector, point.figures, rising).delay;
                if (!any || delay > slowest) {
                    slowest = delay;
                    arc.side[edge] = state.vector;
                    any = true;
                }
            }
            if (!any) throw std::runtime_error("sweep: no state of " + name + " gives a " + kEdgeNames[edge] + " output");
        }
        context.arcs.push_back(arc);
    }
    for (const auto& name : wanted)
        if (!found.count(name)) throw std::runtime_error("sweep: no combinational or enable arc " + name);
    if (context.arcs.empty()) throw std::runtime_error("sweep: no arc to sweep");

    // One series per side state, models section and temperature
    for (std::size_t s = 0; s < context.arcs.size(); ++s) {
        const auto& arc = context.arcs[s];
        std::vector<std::uint32_t> sides{arc.side[0]};
        if (arc.side[1] != arc.side[0]) sides.push_back(arc.side[1]);
        for (std::uint32_t side : sides) {
            const auto& point = run.points.at(characterise::keyOf(run, arc.arc, side, arc.slew, arc.load));
            Edges seed = edgesOf(context, arc, side, point.figures);
            for (const auto& models : options.models)
                for (double temperature : options.temperatures) {
                    Series series;
                    series.sweepArc = s;
                    series.side = side;
                    series.serves = {arc.side[0] == side, arc.side[1] == side};
                    series.models = models;
                    series.temperature = temperature;
                    series.seed = seed;
                    context.series.push_back(series);
                }
        }
        std::cout << "cevtqa: sweep: " << arc.cell << " " << arc.related << " " << arc.kind << " at "
                  << arc.slew * 1e12 << " ps and " << arc.load * 1e15 << " fF, states " << arc.side[0] << " (rise) and "
                  << arc.side[1] << " (fall)" << std::endl;
    }
}

// Count a round of sessions
void countRound(Context& context, const std::vector<spice::SessionResult>& results,
                const std::vector<std::vector<std::size_t>>& members) {
    auto& result = context.result;
    for (std::size_t s = 0; s < results.size(); ++s) {
        result.sessions++;
        result.transients += static_cast<int>(members[s].size());
        if (results[s].cached) {
            result.cachedSessions++;
            result.cachedTransients += static_cast<int>(members[s].size());
            result.cachedSeconds += results[s].seconds;
        } else {
            result.sessionSeconds += results[s].seconds;
        }
    }
}

// Functional floors of every swept cell
void measureFloors(Context& context) {
    const auto& options = context.options;
    auto& run = context.run;
    std::set<std::string> swept;
    for (const auto& arc : context.arcs) swept.insert(arc.cell);

    // One session per cell, models section and supply, every temperature in it
    struct FloorSession {
        std::size_t cell;
        std::string models;
        double vdd;
    };
    std::vector<spice::Session> sessions;
    std::vector<FloorSession> meta;
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        const auto& setup = run.cells[c].setup;
        if (!swept.count(setup.name)) continue;
        for (const auto& models : options.models)
            for (double vdd : floorSupplies()) {
                kit::Corner corner{models + "_" + kit::supplyText(vdd), models, vdd, 25.0};
                auto session = characterise::dcSession(setup, corner, options.temperatures);
                session.name = setup.name + "_" + corner.name + "_floor";
                sessions.push_back(session);
                meta.push_back({c, models, vdd});
            }
    }
    std::cout << "cevtqa: sweep: functional floors, " << sessions.size() << " sessions" << std::endl;
    auto results = spice::runSessions(run.kit, run.options.runRoot, sessions, options.workers, run.cache.get(),
                                      "sweep floors");
    context.result.floorSessions = static_cast<int>(sessions.size());

    // Judge every vector against the reference table
    std::map<std::tuple<std::size_t, std::string, double>, std::vector<SupplyVerdict>> verdicts;
    for (std::size_t s = 0; s < sessions.size(); ++s) {
        const auto& result = results[s];
        if (!result.ok) throw std::runtime_error("floor session " + sessions[s].name + ": " + result.message);
        const auto& cell = run.cells[meta[s].cell];
        std::size_t count = cell.dc.table.outputs.size();
        for (std::size_t t = 0; t < options.temperatures.size(); ++t) {
            std::vector<double> volts, held;
            for (std::size_t vector = 0; vector < count; ++vector) {
                std::size_t index = t * count + vector;
                const auto& point = result.points.at(index);
                for (const char* field : {"out", "i_held"}) {
                    auto value = point.get(field);
                    if (!value)
                        throw std::runtime_error("floor session " + sessions[s].name + " point " + std::to_string(index) +
                                                 ": no " + field);
                    (std::string(field) == "out" ? volts : held).push_back(*value);
                }
            }
            auto check = meetsTable(cell.dc.table, volts, held, meta[s].vdd);
            verdicts[{meta[s].cell, meta[s].models, options.temperatures[t]}].push_back({meta[s].vdd, check});
        }
    }

    // Take the floor of each pair
    for (auto& [key, list] : verdicts) {
        auto& [c, models, temperature] = key;
        std::sort(list.begin(), list.end(), [](const SupplyVerdict& a, const SupplyVerdict& b) { return a.vdd > b.vdd; });
        FloorRow row{run.cells[c].setup.name, models, temperature, functionalFloor(list)};
        std::tuple<std::string, std::string, double> pair{row.cell, models, temperature};
        context.floorVdd[pair] = row.floor.found ? row.floor.vdd : kFloorTop + kSweepStep;
        context.floorNote[pair] = row.floor.found ? "functional floor " + std::to_string(row.floor.vdd).substr(0, 5) + " V"
                                                  : "functional floor above " + std::to_string(kFloorTop).substr(0, 4) + " V";
        context.result.floors.push_back(row);
    }
}

// Expected figure from the two levels above
double expectedFigure(double last, double previous, bool hasPrevious) {
    if (hasPrevious && last > 0.0 && previous > 0.0) return last * (last / previous);
    return std::max(last, 0.0);
}

// First window of a job from the levels above
Window firstWindow(const Context& context, const Series& series, double vdd) {
    const auto& arc = context.arcs[series.sweepArc];
    Edges last = series.seed, previous;
    bool hasPrevious = false;
    auto above = series.figures.upper_bound(vdd + kVoltTolerance);
    if (above != series.figures.end()) {
        last = above->second;
        auto next = std::next(above);
        if (next != series.figures.end()) {
            previous = next->second;
            hasPrevious = true;
        }
    }
    double delay = 0.0, slow = 0.0, fast = 1e300;
    for (int edge = 0; edge < 2; ++edge) {
        if (!last[edge].valid) continue;
        bool both = hasPrevious && previous[edge].valid;
        delay = std::max(delay, expectedFigure(last[edge].delay, previous[edge].delay, both));
        double slew = expectedFigure(last[edge].slew, previous[edge].slew, both) * context.run.header.slewDerate;
        slow = std::max(slow, slew);
        fast = std::min(fast, slew);
    }
    return sweepWindow(rampOf(context, arc.slew, true), rampOf(context, arc.slew, false), delay, slow, fast);
}

// Side levels as printed
std::vector<std::pair<std::string, double>> sideLevels(const Context& context, const SweepArc& arc, std::uint32_t side,
                                                       double vdd) {
    const auto& pin = pinArc(context, arc);
    const auto& inputs = context.run.cells[pin.cell].setup.inputs;
    std::vector<std::pair<std::string, double>> levels;
    for (std::size_t k = 0; k < inputs.size(); ++k)
        if (k != pin.pin) levels.push_back({"side_" + spice::nodeName(inputs[k]), (side >> k) & 1u ? vdd : 0.0});
    return levels;
}

// Render one session of jobs that share an arc, models section and supply
spice::Session renderJobs(const Context& context, const std::vector<Job>& jobs, const std::vector<std::size_t>& members,
                          const std::string& name) {
    const Series& first = context.series[jobs[members.front()].series];
    const auto& arc = context.arcs[first.sweepArc];
    const auto& pin = pinArc(context, arc);
    const auto& setup = context.run.cells[pin.cell].setup;
    double vdd = jobs[members.front()].vdd;
    kit::Corner corner{first.models + "_" + kit::supplyText(vdd), first.models, vdd, 25.0};
    if (arc.kind == "three_state_enable") {
        std::vector<characterise::ControlDeckPoint> points;
        for (std::size_t j : members) {
            const Series& series = context.series[jobs[j].series];
            characterise::ControlDeckPoint point;
            point.slew = arc.slew;
            point.load = arc.load;
            point.side = series.side;
            point.controlRises = characterise::controlRises(pin, series.side);
            point.outputRises = characterise::drivesHigh(context.run, pin, series.side);
            point.window = jobs[j].window;
            point.temperature = series.temperature;
            points.push_back(point);
        }
        return characterise::enableSession(setup, pin.pin, corner, context.run.header, points, name);
    }
    std::vector<characterise::ArcDeckPoint> points;
    for (std::size_t j : members) {
        const Series& series = context.series[jobs[j].series];
        characterise::ArcDeckPoint point;
        point.slew = arc.slew;
        point.load = arc.load;
        point.side = series.side;
        point.outputStartsHigh = characterise::outputStartsHigh(context.run, pin, series.side);
        point.window = jobs[j].window;
        point.temperature = series.temperature;
        points.push_back(point);
    }
    return characterise::arcSession(setup, pin.pin, corner, context.run.header, points, name);
}

// Judge one job's output; the window rule follows the corner flow's and adds the delay's share
void judgeJob(Context& context, Job& job, const spice::PointOutput& output, std::vector<std::size_t>& retry,
              std::size_t index) {
    const Series& series = context.series[job.series];
    const auto& arc = context.arcs[series.sweepArc];
    const auto& pin = pinArc(context, arc);
    const auto& header = context.run.header;
    double rampRise = rampOf(context, arc.slew, true), rampFall = rampOf(context, arc.slew, false);
    auto sides = sideLevels(context, arc, series.side, job.vdd);

    characterise::PointVerdict verdict;
    std::vector<std::pair<double, double>> edgeWindows;  // delay and the edge's window
    if (arc.kind == "three_state_enable") {
        bool high = characterise::drivesHigh(context.run, pin, series.side);
        bool rises = characterise::controlRises(pin, series.side);
        double stop = rises ? job.window.second : job.window.stop;
        characterise::PlannedEdge planned{job.vdd, high ? 0.0 : job.vdd, high ? job.vdd : 0.0, header.slewDerate,
                                          arc.slew * header.slewDerate, arc.load, stop, sides};
        verdict = characterise::judgeEnablePoint(output, planned);
        edgeWindows.push_back({verdict.figures.delay1, stop});
    } else {
        characterise::Planned planned{job.vdd, characterise::outputStartsHigh(context.run, pin, series.side),
                                      header.slewDerate, arc.slew * header.slewDerate, arc.load, job.window.stop, sides,
                                      job.window.second};
        verdict = characterise::judgeArcPoint(output, planned);
        edgeWindows.push_back({verdict.figures.delay1, job.window.second});
        edgeWindows.push_back({verdict.figures.delay2, job.window.stop});
    }

    // Step needed by the measured edges
    double needed = job.window.step;
    if (verdict.status == characterise::PointStatus::Ok) {
        double fast = 1e300;
        for (const auto& edge : edgesOf(context, arc, series.side, verdict.figures))
            if (edge.valid) fast = std::min(fast, edge.slew * header.slewDerate);
        needed = stepNeeded(fast);
    }
    auto next = characterise::nextAction(verdict.status, job.window.step, needed, job.attempts);

    // Stop at once when an operating point is off its rail, because no window moves it
    if (verdict.status == characterise::PointStatus::Unsettled && arc.kind != "three_state_enable") {
        auto offRail = offRailBeforeEdge(output, characterise::outputStartsHigh(context.run, pin, series.side), job.vdd);
        if (!offRail.empty()) {
            job.done = true;
            job.belowSwing = true;
            job.message = offRail;
            return;
        }
    }

    // Rerun a delay past a fifth of its window
    std::string longDelay;
    if (next == characterise::Next::Accept)
        for (const auto& [delay, stop] : edgeWindows)
            if (delayTooLong(delay, job.window.start, stop)) {
                std::ostringstream text;
                text << "delay " << delay << " s is more than a fifth of its window " << stop - job.window.start << " s";
                longDelay = text.str();
            }
    if (!longDelay.empty())
        next = job.attempts.doublings < characterise::kMostDoublings ? characterise::Next::DoubleWindow
                                                                     : characterise::Next::Fail;

    switch (next) {
        case characterise::Next::Accept:
            job.done = job.ok = true;
            job.edges = edgesOf(context, arc, series.side, verdict.figures);
            return;
        case characterise::Next::RefineStep:
            context.reruns["finer step"]++;
            job.attempts.stepCorrections++;
            job.window.step = needed;
            break;
        case characterise::Next::HalveStep:
            context.reruns["aborted"]++;
            job.attempts.aborts++;
            job.window.step *= 0.5;
            break;
        case characterise::Next::DoubleWindow:
            context.reruns[longDelay.empty() ? "doubled window, unsettled or no crossing" : "doubled window, long delay"]++;
            job.attempts.doublings++;
            job.window = characterise::doubled(job.window, rampRise, rampFall);
            break;
        case characterise::Next::Fail:
            job.done = true;
            job.ok = false;
            if (!longDelay.empty()) {
                job.message = longDelay + " after " + std::to_string(job.attempts.doublings) + " doublings";
            } else if (verdict.status == characterise::PointStatus::Unsettled) {
                job.belowSwing = true;
                job.message = verdict.message + " after " + std::to_string(job.attempts.doublings) + " doublings";
            } else if (verdict.status == characterise::PointStatus::Ok) {
                job.message = "step still coarse for the point's own edges after " +
                              std::to_string(characterise::kMostStepCorrections) + " corrections";
            } else {
                job.message = verdict.message;
            }
            return;
    }
    retry.push_back(index);
}

// Run jobs through the cache with reruns
void runJobs(Context& context, std::vector<Job>& jobs, const std::string& label) {
    std::vector<std::size_t> todo(jobs.size());
    for (std::size_t j = 0; j < jobs.size(); ++j) todo[j] = j;
    const auto& options = context.options;

    for (int attempt = 0; !todo.empty(); ++attempt) {
        // Stop before passing the cap; replayed transients count too
        int planned = static_cast<int>(todo.size());
        if (options.mostTransients > 0 && context.result.transients + planned > options.mostTransients)
            throw std::runtime_error("sweep: " + label + ": " + std::to_string(planned) +
                                     " more transients would pass the cap of " + std::to_string(options.mostTransients) +
                                     " (" + std::to_string(context.result.transients) + " run so far)");

        // One session per arc, models section and supply
        std::map<std::tuple<std::size_t, std::string, double>, std::vector<std::size_t>> groups;
        for (std::size_t j : todo) {
            const Series& series = context.series[jobs[j].series];
            groups[{series.sweepArc, series.models, jobs[j].vdd}].push_back(j);
        }
        std::vector<spice::Session> sessions;
        std::vector<std::vector<std::size_t>> members;
        for (const auto& [key, list] : groups) {
            const auto& arc = context.arcs[std::get<0>(key)];
            std::string name = arc.cell + "_" + arc.related + (arc.kind == "three_state_enable" ? "_enable" : "") + "_" +
                               std::get<1>(key) + "_" + kit::supplyText(std::get<2>(key)) +
                               (attempt ? "_retry" + std::to_string(attempt) : "");
            sessions.push_back(renderJobs(context, jobs, list, name));
            members.push_back(list);
        }
        std::string round = label + (attempt ? " retry " + std::to_string(attempt) : "");
        auto results = spice::runSessions(context.run.kit, context.run.options.runRoot, sessions, options.workers,
                                          context.run.cache.get(), "sweep " + round);
        countRound(context, results, members);

        // Judge every point; a failed session fails its points by name
        std::vector<std::size_t> retry;
        for (std::size_t s = 0; s < sessions.size(); ++s) {
            if (results[s].environment) throw std::runtime_error("session " + sessions[s].name + ": " + results[s].message);
            for (std::size_t p = 0; p < members[s].size(); ++p) {
                Job& job = jobs[members[s][p]];
                job.session = sessions[s].name + " point " + std::to_string(p);
                if (!results[s].ok) {
                    job.done = true;
                    job.message = "session " + sessions[s].name + " point " + std::to_string(p) + ": " + results[s].message;
                    continue;
                }
                judgeJob(context, job, results[s].points.at(p), retry, members[s][p]);
            }
        }
        todo = retry;
    }
}

// Edge points of a series at one supply
void record(Context& context, const Series& series, double vdd, PointState state, const Edges& edges,
            const std::string& session, const std::string& message) {
    const auto& arc = context.arcs[series.sweepArc];
    for (int edge = 0; edge < 2; ++edge) {
        if (!series.serves[edge]) continue;
        EdgePoint point;
        point.cell = arc.cell;
        point.related = arc.related;
        point.kind = arc.kind;
        point.edge = kEdgeNames[edge];
        point.side = series.side;
        point.models = series.models;
        point.temperature = series.temperature;
        point.vdd = vdd;
        point.state = state;
        if (state == PointState::Ok) {
            point.delay = edges[edge].delay;
            point.slew = edges[edge].slew;
        }
        point.session = session;
        point.message = message;
        context.result.points.push_back(point);
    }
}

// Sweep from the top down, a level a round
void sweepLevels(Context& context) {
    const auto& options = context.options;
    for (int level = 0;; ++level) {
        double vdd = onGrid(options.top - level * kSweepStep);
        if (vdd < std::max(options.bottom, kFloorBottom) - kVoltTolerance) break;
        bool any = false;
        for (const auto& series : context.series) any = any || series.active;
        if (!any) break;

        // Stop series below their functional floor
        std::vector<Job> jobs;
        for (std::size_t s = 0; s < context.series.size(); ++s) {
            Series& series = context.series[s];
            if (!series.active) continue;
            std::tuple<std::string, std::string, double> pair{context.arcs[series.sweepArc].cell, series.models,
                                                              series.temperature};
            if (vdd < context.floorVdd.at(pair) - kVoltTolerance) {
                series.active = false;
                series.stopped = PointState::BelowFunctionalFloor;
                series.stopNote = "not run: below its " + context.floorNote.at(pair);
                continue;
            }
            Job job;
            job.series = s;
            job.vdd = vdd;
            job.window = firstWindow(context, series, vdd);
            jobs.push_back(job);
        }
        std::ostringstream label;
        label << std::fixed << std::setprecision(3) << vdd << " V";
        if (!jobs.empty()) {
            std::cout << "cevtqa: sweep " << label.str() << ": " << jobs.size() << " transients, "
                      << context.result.transients << " so far" << std::endl;
            runJobs(context, jobs, label.str());
        }

        // Record the level and stop what fell short
        std::set<std::size_t> run;
        for (const auto& job : jobs) {
            Series& series = context.series[job.series];
            run.insert(job.series);
            if (job.ok) {
                series.figures[vdd] = job.edges;
                record(context, series, vdd, PointState::Ok, job.edges, job.session, "");
                continue;
            }
            series.active = false;
            series.stopped = job.belowSwing ? PointState::BelowSwingFloor : PointState::Failed;
            series.stopNote = "not run: the point at " + label.str() + " " +
                              (job.belowSwing ? "did not swing to its rails" : "failed");
            series.measured = job.message;
            record(context, series, vdd, series.stopped, {}, job.session, job.message);
        }
        for (std::size_t s = 0; s < context.series.size(); ++s) {
            const Series& series = context.series[s];
            if (!series.active && !run.count(s)) record(context, series, vdd, series.stopped, {}, "", series.stopNote);
        }
    }
}

// Swing floors from the series
void swingFloors(Context& context) {
    for (const auto& series : context.series) {
        const auto& arc = context.arcs[series.sweepArc];
        for (int edge = 0; edge < 2; ++edge) {
            if (!series.serves[edge]) continue;
            SwingRow row{arc.cell, arc.related, arc.kind, kEdgeNames[edge], series.models, series.temperature,
                         series.stopped == PointState::BelowSwingFloor,
                         series.figures.empty() ? 0.0 : series.figures.begin()->first, ""};
            if (row.reached) row.message = series.measured;
            context.result.swings.push_back(row);
        }
    }
}

// Slowest pair at every supply where some pair worked or failed
void pickPairs(Context& context) {
    std::map<std::tuple<std::string, std::string, std::string, std::string, double>, std::vector<EdgePoint>> groups;
    for (const auto& point : context.result.points)
        groups[{point.cell, point.related, point.kind, point.edge, -point.vdd}].push_back(point);
    for (const auto& [key, points] : groups) {
        bool ran = std::any_of(points.begin(), points.end(), [](const EdgePoint& p) {
            return p.state == PointState::Ok || p.state == PointState::Failed;
        });
        if (!ran) continue;
        auto& [cell, related, kind, edge, negative] = key;
        context.result.picks.push_back({cell, related, kind, edge, -negative, pickSlowest(points)});
    }
}

// Crossings of -40 C and 125 C, each confirmed by a direct run
void crossings(Context& context) {
    const auto& options = context.options;
    auto has = [&](double temperature) {
        return std::any_of(options.temperatures.begin(), options.temperatures.end(),
                           [&](double t) { return sameTemperature(t, temperature); });
    };
    bool swept = has(kConfirmCold) && has(kConfirmHot);

    // Find the crossings on each unbroken run of the grid
    std::vector<Job> jobs;
    struct Pending {
        std::size_t row, crossing, cold, hot;
    };
    std::vector<Pending> pending;
    for (std::size_t s = 0; s < context.arcs.size(); ++s) {
        const auto& arc = context.arcs[s];
        for (int edge = 0; edge < 2; ++edge)
            for (const auto& models : options.models) {
                CrossingRow row{arc.cell, arc.related, arc.kind, kEdgeNames[edge], models, swept, {}, {}, {}, {}};
                if (!swept) {
                    context.result.crossings.push_back(row);
                    continue;
                }
                std::size_t none = context.series.size(), cold = none, hot = none;
                for (std::size_t k = 0; k < context.series.size(); ++k) {
                    const auto& series = context.series[k];
                    if (series.sweepArc != s || !series.serves[edge] || series.models != models) continue;
                    if (sameTemperature(series.temperature, kConfirmCold)) cold = k;
                    if (sameTemperature(series.temperature, kConfirmHot)) hot = k;
                }
                if (cold == none || hot == none)
                    throw std::logic_error("sweep: no -40 C or 125 C series of " + arc.cell + " " + arc.related);
                const auto& coldFigures = context.series[cold].figures;
                const auto& hotFigures = context.series[hot].figures;
                std::vector<std::vector<RatioPoint>> runs(1);
                for (auto level = coldFigures.rbegin(); level != coldFigures.rend(); ++level) {
                    auto other = hotFigures.find(level->first);
                    double coldDelay = level->second[edge].delay;
                    bool usable = other != hotFigures.end() && coldDelay >= kLeastRatioDelay &&
                                  other->second[edge].delay >= kLeastRatioDelay;
                    if (usable && !runs.back().empty() &&
                        std::fabs(runs.back().back().vdd - level->first - kSweepStep) > kVoltTolerance)
                        runs.emplace_back();
                    if (usable) runs.back().push_back({level->first, coldDelay / other->second[edge].delay});
                }
                for (const auto& gridRun : runs) {
                    row.ratios.insert(row.ratios.end(), gridRun.begin(), gridRun.end());
                    if (gridRun.empty()) continue;
                    for (const auto& crossing : findCrossings(gridRun)) row.crossings.push_back(crossing);
                }
                row.confirmation.assign(row.crossings.size(), NAN);
                row.messages.assign(row.crossings.size(), "");
                for (std::size_t c = 0; c < row.crossings.size(); ++c) {
                    double vdd = onGrid(row.crossings[c].vdd);
                    std::size_t first = jobs.size();
                    for (std::size_t k : {cold, hot}) {
                        Series& series = context.series[k];
                        Job job;
                        job.series = k;
                        job.vdd = vdd;
                        job.window = firstWindow(context, series, row.crossings[c].lower - kSweepStep / 2);
                        jobs.push_back(job);
                    }
                    pending.push_back({context.result.crossings.size(), c, first, first + 1});
                }
                context.result.crossings.push_back(row);
            }
    }
    if (jobs.empty()) return;

    // Run both temperatures at each crossing
    std::cout << "cevtqa: sweep: confirming " << pending.size() << " crossings, " << jobs.size() << " transients"
              << std::endl;
    runJobs(context, jobs, "crossings");
    for (const auto& item : pending) {
        auto& row = context.result.crossings[item.row];
        int edge = row.edge == "rise" ? 0 : 1;
        const Job& cold = jobs[item.cold];
        const Job& hot = jobs[item.hot];
        if (!cold.ok || !hot.ok) {
            row.messages[item.crossing] = !cold.ok ? cold.message : hot.message;
            continue;
        }
        if (!(hot.edges[edge].delay > 0.0)) {
            row.messages[item.crossing] = "the 125 C delay is not positive";
            continue;
        }
        row.confirmation[item.crossing] = cold.edges[edge].delay / hot.edges[edge].delay;
    }
}

void writeFile(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out.flush()) throw std::runtime_error("cannot write " + path.string());
}

// Plain CSV files of the sweep
void writeTables(const SweepResult& result, const fs::path& folder) {
    writePoints((folder / "points.csv").string(), result.points);
    std::ostringstream floors, swings, picks;
    floors << std::setprecision(9) << "cell,models,temperature_c,found,floor_v,at_bottom,message\n";
    for (const auto& row : result.floors)
        floors << row.cell << "," << row.models << "," << row.temperature << "," << row.floor.found << ","
               << row.floor.vdd << "," << row.floor.atBottom << "," << compare::csvField(row.floor.message) << "\n";
    swings << std::setprecision(9) << "cell,related,kind,edge,models,temperature_c,reached,floor_v,message\n";
    for (const auto& row : result.swings)
        swings << row.cell << "," << row.related << "," << row.kind << "," << row.edge << "," << row.models << ","
               << row.temperature << "," << row.reached << "," << row.vdd << "," << compare::csvField(row.message) << "\n";
    picks << std::setprecision(9)
          << "cell,related,kind,edge,vdd_v,ok,slowest_models,slowest_c,slowest_works,delay_s,flagged,margin,message\n";
    for (const auto& row : result.picks)
        picks << row.cell << "," << row.related << "," << row.kind << "," << row.edge << "," << row.vdd << ","
              << row.pick.ok << "," << row.pick.slowest.models << "," << row.pick.slowest.temperature << ","
              << row.pick.slowestWorks << "," << row.pick.delay << "," << row.pick.flagged << "," << row.pick.margin
              << "," << compare::csvField(row.pick.message) << "\n";
    writeFile(folder / "floors.csv", floors.str());
    writeFile(folder / "swing_floors.csv", swings.str());
    writeFile(folder / "picks.csv", picks.str());
}

}  // namespace

SweepResult runSweep(const SweepOptions& options) {
    if (options.cells.empty()) throw std::invalid_argument("sweep: no cells");
    if (options.models.empty() || options.temperatures.empty()) throw std::invalid_argument("sweep: no models or temperatures");
    if (!(options.top >= kFloorTop)) throw std::invalid_argument("sweep: the top supply must be at least 0.40 V");
    if (!(options.bottom <= options.top)) throw std::invalid_argument("sweep: the bottom supply lies above the top");
    Context context;
    context.options = options;
    context.result.options = options;
    fs::create_directories(options.out);

    setUp(context);
    measureFloors(context);
    sweepLevels(context);
    swingFloors(context);
    pickPairs(context);
    crossings(context);
    for (const auto& [reason, count] : context.reruns)
        context.result.reruns.push_back(std::to_string(count) + " " + reason);

    fs::path folder(options.out);
    writeTables(context.result, folder);
    report::writeSweepReport(context.result, (folder / "supply_temperature.md").string(),
                             (folder / "supply_temperature.csv").string());
    std::cout << "cevtqa: sweep: " << context.result.transients << " transients in " << context.result.sessions
              << " sessions, " << context.result.sessionSeconds << " s of ngspice; " << context.result.cachedTransients
              << " transients replayed from the cache" << std::endl;
    return context.result;
}

FreshCheck runFreshCheck(const SweepOptions& options, const std::string& fitsPath) {
    auto rows = readFits(fitsPath);

    // Index the rows by arc, edge and models section
    using EdgeKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;
    std::map<EdgeKey, std::map<double, const FitRow*>> fitted, interpolated;
    for (const auto& row : rows) {
        EdgeKey key{row.cell, row.related, row.kind, row.edge, row.models};
        (row.interpolated ? interpolated : fitted)[key][row.temperature] = &row;
    }

    // Group the edges that one transient serves: one arc, models section and side state
    using GroupKey = std::tuple<std::string, std::string, std::string, std::string, std::uint32_t>;
    std::map<GroupKey, std::vector<std::string>> groups;
    std::set<std::string> cells;
    for (const auto& [key, list] : fitted) {
        const auto& [cell, related, kind, edge, models] = key;
        std::uint32_t side = list.begin()->second->side;
        for (const auto& [temperature, row] : list)
            if (row->side != side)
                throw std::runtime_error(fitsPath + ": " + arcLabel(*row) + " " + models + " has more than one side state");
        groups[{cell, related, kind, models, side}].push_back(edge);
        cells.insert(cell);
    }

    // Draw each group's points from its own stream of the fixed seed, over every fitted interval, so a row
    // left out of the table moves no other point
    FreshCheck check;
    std::vector<double> design = FitOptions{}.fitTemperatures;
    std::sort(design.begin(), design.end());
    struct Draw {
        GroupKey group;
        double temperature, vdd, lower, upper;
    };
    std::vector<Draw> draws;
    for (const auto& [group, edges] : groups) {
        const auto& [cell, related, kind, models, side] = group;
        auto rowAt = [&, &cell = cell, &related = related, &kind = kind, &models = models](
                         const std::string& edge, double temperature, bool held) -> const FitRow* {
            auto& table = held ? interpolated : fitted;
            auto found = table.find({cell, related, kind, edge, models});
            if (found == table.end()) return nullptr;
            auto at = found->second.find(temperature);
            return at == found->second.end() ? nullptr : at->second;
        };
        std::string name = cell + " " + related + (kind == "three_state_enable" ? " enable" : "") + " " + models +
                           " state " + std::to_string(side);
        std::seed_seq seed(name.begin(), name.end());
        std::vector<std::uint32_t> words(1);
        seed.generate(words.begin(), words.end());
        std::mt19937 generator(words[0] ^ kHeldOutSeed);
        auto uniform = [&] { return static_cast<double>(generator()) / 4294967296.0; };

        for (int k = 0; k < kHeldOutPerGroup; ++k) {
            double temperature = design.front() + uniform() * (design.back() - design.front());
            double fraction = uniform();
            std::size_t t = 0;
            while (t + 2 < design.size() && temperature >= design[t + 1]) ++t;

            // A point in an interval left out of the table is named, and its fits stand on the pending list
            bool usable = true;
            for (const auto& edge : edges) {
                usable = usable && rowAt(edge, design[t], false) && rowAt(edge, design[t + 1], false);
                for (double held : kHeldOutTemperatures)
                    if (held > design[t] && held < design[t + 1]) usable = usable && rowAt(edge, held, true);
            }
            if (!usable) {
                FreshPoint point;
                point.cell = cell;
                point.related = related;
                point.kind = kind;
                point.models = models;
                point.temperature = std::round(temperature * 100.0) / 100.0;
                point.lowerTemperature = design[t];
                point.upperTemperature = design[t + 1];
                point.message = name;
                check.leftOut.push_back(point);
                continue;
            }

            // The second point lies in the lowest 0.3 V, where the fits split
            double low = 0.0, high = 1e300;
            for (const auto& edge : edges)
                for (double end : {design[t], design[t + 1]}) {
                    low = std::max(low, rowAt(edge, end, false)->low);
                    high = std::min(high, rowAt(edge, end, false)->high);
                }
            if (k == 1) high = std::min(high, low + kLowBand);
            double vdd = onGrid(low + fraction * (high - low));
            draws.push_back({group, std::round(temperature * 100.0) / 100.0, vdd, design[t], design[t + 1]});
        }
    }
    if (draws.empty()) throw std::runtime_error(fitsPath + ": no point could be drawn");

    // Set up the arcs without the probe, from the side states of the table
    Context context;
    context.options = options;
    context.options.cells.assign(cells.begin(), cells.end());
    context.result.options = context.options;
    fs::create_directories(options.out);
    openRun(context);
    std::map<std::tuple<std::string, std::string, std::string, std::uint32_t>, std::size_t> arcIndex;
    auto sweepArc = [&](const GroupKey& group) {
        const auto& [cell, related, kind, models, side] = group;
        auto found = arcIndex.find({cell, related, kind, side});
        if (found != arcIndex.end()) return found->second;
        for (std::size_t a = 0; a < context.run.arcs.size(); ++a) {
            const auto& pin = context.run.arcs[a];
            std::string pinKind = pin.kind.empty() ? "combinational" : pin.kind;
            if (context.run.cells[pin.cell].setup.name != cell || pin.related != related || pinKind != kind) continue;
            context.arcs.push_back({a, cell, related, kind, pin.index1[pin.index1.size() / 2],
                                    pin.index2[pin.index2.size() / 2], {side, side}});
            arcIndex[{cell, related, kind, side}] = context.arcs.size() - 1;
            return context.arcs.size() - 1;
        }
        throw std::runtime_error(fitsPath + ": no arc " + cell + " " + related + " " + kind + " in the kit");
    };

    // One transient per draw, windowed from the predicted delays
    std::vector<Job> jobs;
    std::vector<std::vector<std::pair<std::string, double>>> predictions;
    for (const auto& draw : draws) {
        const auto& [cell, related, kind, models, side] = draw.group;
        Series series;
        series.sweepArc = sweepArc(draw.group);
        series.side = side;
        series.models = models;
        series.temperature = draw.temperature;
        std::vector<std::pair<std::string, double>> predicted;
        double slowest = 0.0, fastest = 1e300;
        for (const auto& edge : groups.at(draw.group)) {
            series.serves[edge == "rise" ? 0 : 1] = true;
            FitsAt fits{fitted.at({cell, related, kind, edge, models}).at(draw.lower),
                        fitted.at({cell, related, kind, edge, models}).at(draw.upper)};
            double delay = predictedDelay(fits, draw.vdd, draw.temperature);
            predicted.push_back({edge, delay});
            slowest = std::max(slowest, delay);
            fastest = std::min(fastest, delay);
        }
        context.series.push_back(series);
        const auto& arc = context.arcs[series.sweepArc];
        Job job;
        job.series = context.series.size() - 1;
        job.vdd = draw.vdd;
        job.window = sweepWindow(rampOf(context, arc.slew, true), rampOf(context, arc.slew, false), slowest,
                                 kSlowTransitionShare * slowest, kFastTransitionShare * fastest);
        jobs.push_back(job);
        predictions.push_back(predicted);
    }
    std::cout << "cevtqa: held-out check: " << jobs.size() << " transients for " << groups.size()
              << " arcs, side states and models sections, " << check.leftOut.size() << " points in left-out intervals"
              << std::endl;
    runJobs(context, jobs, "held-out check");

    // Judge every edge of every draw
    std::vector<GatePoint> judged;
    check.pass = true;
    for (std::size_t d = 0; d < draws.size(); ++d) {
        const auto& draw = draws[d];
        const auto& [cell, related, kind, models, side] = draw.group;
        for (const auto& [edge, predicted] : predictions[d]) {
            FreshPoint point{cell, related, kind, edge, models, draw.temperature, draw.vdd, draw.lower, draw.upper,
                             predicted, jobs[d].ok, 0.0, 0.0, jobs[d].session, jobs[d].message};
            if (point.ok) {
                point.measured = jobs[d].edges[edge == "rise" ? 0 : 1].delay;
                GatePoint gatePoint{predicted, point.measured, ""};
                std::ostringstream label;
                label << cell << " " << related << (kind == "three_state_enable" ? " enable " : " ") << edge << " "
                      << models << " " << draw.temperature << " C " << std::fixed << std::setprecision(4) << draw.vdd
                      << " V";
                gatePoint.label = label.str();
                point.share = boundShare(gatePoint);
                judged.push_back(gatePoint);
            } else {
                check.pass = false;
            }
            check.points.push_back(point);
        }
    }
    if (judged.empty()) throw std::runtime_error("held-out check: no drawn point ran");
    check.gate = judge(judged);
    check.pass = check.pass && check.gate.pass;
    check.transients = context.result.transients;
    check.cachedTransients = context.result.cachedTransients;
    check.sessions = context.result.sessions;
    check.sessionSeconds = context.result.sessionSeconds;

    // Write every point
    std::ofstream out(fs::path(options.out) / "fresh_check.csv");
    out << "# Generated by " << options.commandLine << " from " << fitsPath << "\n";
    out << "cell,related,kind,edge,models,temperature_c,vdd_v,lower_c,upper_c,predicted_s,measured_s,error_pct,"
           "bound_share,session,message\n"
        << std::setprecision(6);
    for (const auto& point : check.points)
        out << compare::csvField(point.cell) << "," << compare::csvField(point.related) << "," << point.kind << ","
            << point.edge << "," << point.models << "," << point.temperature << "," << point.vdd << ","
            << point.lowerTemperature << "," << point.upperTemperature << "," << point.predicted << ","
            << (point.ok ? std::to_string(point.measured) : "") << ","
            << (point.ok ? std::to_string((point.predicted / point.measured - 1.0) * 100.0) : "") << ","
            << (point.ok ? std::to_string(point.share) : "") << "," << compare::csvField(point.session) << ","
            << compare::csvField(point.message) << "\n";
    if (!out) throw std::runtime_error((fs::path(options.out) / "fresh_check.csv").string() + ": write failed");
    return check;
}

}  // namespace cevtqa::scaling
