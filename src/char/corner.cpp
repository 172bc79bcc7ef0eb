// Characterisation of cells at one corner
#include "char/corner.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cell/logic.h"
#include "char/arc_deck.h"
#include "char/dc.h"
#include "char/measure.h"
#include "char/refine.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "liberty/writer.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace cevtqa::characterise {

namespace {

// Seed of a probe point's window; shipped-corner delays are below a few ns, and a short seed only costs a retry
constexpr double kSeedDelay = 1e-9;
constexpr double kSeedSlew = 0.5e-9;

using spice::nodeName;

struct Cell {
    CellSetup setup;
    liberty::ShippedCell shipped;
    DcResult dc;
    std::vector<std::string> leftOut;  // reasons
};

// One shipped timing group, with the states that simulation found for its related pin
struct Arc {
    std::size_t cell = 0;
    std::size_t pin = 0;  // input index
    std::string related;
    std::string output;
    std::string templateName;
    std::vector<double> index1;  // slews, seconds
    std::vector<double> index2;  // loads, farads
    std::vector<cell::SideState> states;
    std::set<std::size_t> riseStates;  // states that win the rising output somewhere on the probe grid
    std::set<std::size_t> fallStates;
    std::size_t capacitanceState = 0;
};

// A transient: arc, side state, table slew and load
using Key = std::tuple<std::size_t, std::size_t, double, double>;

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

// Delay, slower and faster output edge of a state on a grid, before the derate
struct Estimate {
    liberty::Table delay, slow, fast;

    void add(const ArcFigures& figures, double derate) {
        delay.values.push_back(std::max(figures.delay1, figures.delay2));
        slow.values.push_back(std::max(figures.slew1, figures.slew2) * derate);
        fast.values.push_back(std::min(figures.slew1, figures.slew2) * derate);
    }
};

struct Run {
    Options options;
    kit::Kit kit;
    kit::Corner corner;
    liberty::Header header;
    std::vector<Cell> cells;
    std::vector<Arc> arcs;
    std::map<Key, Point> points;
    // Time-scale estimates per arc and state: delay and slew on the probe grid, later on the arc's grid
    std::map<std::pair<std::size_t, std::size_t>, Estimate> estimates;
    int transients = 0;
    double sessionSeconds = 0.0;
    int sessions = 0;
    std::map<std::string, int> reruns;  // by reason
};

std::set<std::size_t> arcStates(const Arc& arc) {
    std::set<std::size_t> states = arc.riseStates;
    states.insert(arc.fallStates.begin(), arc.fallStates.end());
    states.insert(arc.capacitanceState);
    return states;
}

bool outputStartsHigh(const Run& run, const Arc& arc, std::size_t state) {
    const auto& cell = run.cells[arc.cell];
    return cell.dc.table.at(arc.states[state].vector) == cell::Level::High;
}

double rampRise(const Run& run, double slew) {
    const auto& t = run.header.thresholds;
    return fullRamp(slew, t.slewLowerRise, t.slewUpperRise, run.header.slewDerate);
}

double rampFall(const Run& run, double slew) {
    const auto& t = run.header.thresholds;
    return fullRamp(slew, t.slewLowerFall, t.slewUpperFall, run.header.slewDerate);
}

Window firstWindow(const Run& run, const Key& key) {
    auto [arc, state, slew, load] = key;
    double rise = rampRise(run, slew), fall = rampFall(run, slew);
    auto found = run.estimates.find({arc, state});
    if (found == run.estimates.end()) return windowFor(rise, fall, kSeedDelay, kSeedSlew, kSeedSlew);
    const Estimate& estimate = found->second;
    return windowFor(rise, fall, liberty::interpolate(estimate.delay, slew, load).value,
                     liberty::interpolate(estimate.slow, slew, load).value,
                     liberty::interpolate(estimate.fast, slew, load).value);
}

// Renders one session of points of one arc
spice::Session renderSession(const Run& run, std::size_t arcIndex, const std::vector<Key>& keys, int part) {
    const Arc& arc = run.arcs[arcIndex];
    const Cell& cell = run.cells[arc.cell];
    std::vector<ArcDeckPoint> points;
    for (const auto& key : keys) {
        auto [arcKey, state, slew, load] = key;
        points.push_back({slew, load, arc.states[state].vector, outputStartsHigh(run, arc, state),
                          run.points.at(key).window});
    }
    std::string name = cell.setup.name + "_" + arc.related + "_" + run.corner.name + "_" + std::to_string(part);
    return arcSession(cell.setup, arc.pin, run.corner, run.header, points, name);
}

// Keeps the log of a session with a failed point beside the worker folders
void keepLog(const Run& run, const spice::SessionResult& result, const spice::Session& session) {
    fs::path failed = fs::path(run.options.runRoot) / "failed";
    fs::create_directories(failed);
    fs::copy_file(result.log, failed / (session.name + ".log"), fs::copy_options::overwrite_existing);
    std::ofstream(failed / (session.name + ".sp")) << session.deck;
}

// Levels that the side pins of a state must hold, as the deck prints them
std::vector<std::pair<std::string, double>> sideLevels(const Run& run, const Arc& arc, std::size_t state) {
    const auto& inputs = run.cells[arc.cell].setup.inputs;
    std::vector<std::pair<std::string, double>> levels;
    for (std::size_t k = 0; k < inputs.size(); ++k)
        if (k != arc.pin)
            levels.push_back({"side_" + nodeName(inputs[k]), (arc.states[state].vector >> k) & 1u ? run.corner.vdd : 0.0});
    return levels;
}

// Takes the time-scale estimates of an arc's states from its simulated grid, which is finer than the probe
void updateEstimates(Run& run, std::size_t arcIndex, const std::vector<double>& index1, const std::vector<double>& index2) {
    for (std::size_t state : arcStates(run.arcs[arcIndex])) {
        Estimate estimate{{index1, index2, {}}, {index1, index2, {}}, {index1, index2, {}}};
        for (double x1 : index1)
            for (double x2 : index2) {
                auto found = run.points.find(Key{arcIndex, state, x1, x2});
                if (found == run.points.end() || !found->second.ok) return;
                estimate.add(found->second.figures, run.header.slewDerate);
            }
        run.estimates[{arcIndex, state}] = estimate;
    }
}

// Cuts keys into sessions of at most limit points, of nearly equal size
std::vector<std::vector<Key>> evenChunks(const std::vector<Key>& keys, std::size_t limit) {
    std::size_t count = (keys.size() + limit - 1) / limit;
    std::vector<std::vector<Key>> chunks;
    for (std::size_t c = 0, first = 0; c < count; ++c) {
        std::size_t size = keys.size() / count + (c < keys.size() % count ? 1 : 0);
        chunks.emplace_back(keys.begin() + first, keys.begin() + first + size);
        first += size;
    }
    return chunks;
}

// Simulates every key not done yet. Points rerun with a doubled window or a finer step as nextAction
// says. The points of a session that dies run again in sessions half as large, down to one point,
// and a point that kills its own session twice fails.
void simulate(Run& run, const std::vector<Key>& wanted, const std::string& label) {
    std::vector<Key> todo;
    for (const auto& key : wanted) {
        auto& point = run.points[key];
        if (point.done) continue;
        if (std::find(todo.begin(), todo.end(), key) != todo.end()) continue;
        point.window = firstWindow(run, key);
        point.sessionLimit = static_cast<std::size_t>(run.options.pointsPerSession);
        todo.push_back(key);
    }

    for (int attempt = 0; !todo.empty(); ++attempt) {
        // Group by arc and session size, and cut into sessions
        std::map<std::pair<std::size_t, std::size_t>, std::vector<Key>> groups;
        for (const auto& key : todo) groups[{std::get<0>(key), run.points[key].sessionLimit}].push_back(key);
        std::vector<spice::Session> sessions;
        std::vector<std::vector<Key>> members;
        for (const auto& [group, keys] : groups) {
            int part = 0;
            for (const auto& chunk : evenChunks(keys, group.second)) {
                sessions.push_back(renderSession(run, group.first, chunk, part++));
                members.push_back(chunk);
            }
        }
        std::cout << "cevtqa: " << label << ": " << todo.size() << " transients in " << sessions.size()
                  << " sessions" << (attempt ? " (retry " + std::to_string(attempt) + ")" : "") << std::endl;
        auto results = spice::runSessions(run.kit, run.options.runRoot, sessions, run.options.workers);

        // Stop the run when the machine, not a point, failed a session; nothing is written then
        for (std::size_t s = 0; s < sessions.size(); ++s)
            if (results[s].environment) {
                if (!results[s].log.empty() && fs::exists(results[s].log)) keepLog(run, results[s], sessions[s]);
                throw std::runtime_error("session " + sessions[s].name + ": " + results[s].message);
            }

        // Judge every point
        std::vector<Key> retry;
        for (std::size_t s = 0; s < sessions.size(); ++s) {
            run.sessions++;
            run.sessionSeconds += results[s].seconds;
            if (!results[s].ok && !results[s].log.empty() && fs::exists(results[s].log))
                keepLog(run, results[s], sessions[s]);
            for (std::size_t p = 0; p < members[s].size(); ++p) {
                const Key& key = members[s][p];
                Point& point = run.points[key];
                const Arc& arc = run.arcs[std::get<0>(key)];
                double slew = std::get<2>(key);
                run.transients++;

                // A dead session: smaller sessions, then the point fails
                if (!results[s].ok) {
                    run.reruns["dead session"]++;
                    if (members[s].size() > 1) {
                        point.sessionLimit = std::max<std::size_t>(1, members[s].size() / 2);
                        retry.push_back(key);
                        continue;
                    }
                    if (++point.crashes < 2) {
                        retry.push_back(key);
                        continue;
                    }
                    point.done = true;
                    point.ok = false;
                    point.message = "session " + sessions[s].name + " failed twice on this point alone: " +
                                    results[s].message;
                    continue;
                }

                Planned planned{run.corner.vdd, outputStartsHigh(run, arc, std::get<1>(key)), run.header.slewDerate,
                                slew * run.header.slewDerate, std::get<3>(key), point.window.stop,
                                sideLevels(run, arc, std::get<1>(key))};
                auto verdict = judgeArcPoint(results[s].points[p], planned);
                double needed = verdict.status == PointStatus::Ok
                                    ? stepFor(verdict.figures, run.header.slewDerate)
                                    : point.window.step;
                switch (nextAction(verdict.status, point.window.step, needed, point.attempts)) {
                    case Next::Accept:
                        point.done = true;
                        point.ok = true;
                        point.figures = verdict.figures;
                        break;
                    case Next::RefineStep:
                        run.reruns["finer step"]++;
                        point.attempts.stepCorrections++;
                        point.window.step = needed;
                        retry.push_back(key);
                        break;
                    case Next::HalveStep:
                        run.reruns["aborted"]++;
                        point.attempts.aborts++;
                        point.window.step *= 0.5;
                        retry.push_back(key);
                        break;
                    case Next::DoubleWindow:
                        run.reruns["doubled window"]++;
                        point.attempts.doublings++;
                        point.window = doubled(point.window, rampRise(run, slew), rampFall(run, slew));
                        retry.push_back(key);
                        break;
                    case Next::Fail:
                        point.done = true;
                        point.ok = false;
                        point.message = verdict.status == PointStatus::Ok
                                            ? "step still coarse for the point's own edges after " +
                                                  std::to_string(kMostStepCorrections) + " corrections"
                                            : verdict.message + " (after " + std::to_string(point.attempts.doublings) +
                                                  " doublings)";
                        keepLog(run, results[s], sessions[s]);
                        break;
                }
            }
        }
        todo = retry;
    }
}

std::vector<double> probeIndex(const std::vector<double>& index) {
    if (index.size() < 3) return index;
    return {index.front(), index[index.size() / 2], index.back()};
}

// Delay and slew of the output edge that a rising or falling output table wants
struct EdgeValue {
    double delay = 0.0;
    double slew = 0.0;
};

EdgeValue edgeOf(const Run& run, const Arc& arc, std::size_t state, const ArcFigures& figures, bool risingOutput) {
    bool high = outputStartsHigh(run, arc, state);
    // Edge 1 follows the rising input; it is a rising output when the output starts low
    bool firstEdge = (risingOutput != high);
    return firstEdge ? EdgeValue{figures.delay1, figures.slew1} : EdgeValue{figures.delay2, figures.slew2};
}

// Slowest candidate state at one point for one output edge; nullopt with message when a point failed
bool slowestAt(const Run& run, std::size_t arcIndex, const std::set<std::size_t>& candidates, double slew, double load,
               bool risingOutput, EdgeValue& value, std::string& message) {
    const Arc& arc = run.arcs[arcIndex];
    bool first = true;
    for (std::size_t state : candidates) {
        const Point& point = run.points.at(Key{arcIndex, state, slew, load});
        if (!point.ok) {
            message = point.message;
            return false;
        }
        EdgeValue edge = edgeOf(run, arc, state, point.figures, risingOutput);
        if (first || edge.delay > value.delay) value = edge;
        first = false;
    }
    return true;
}

std::vector<Key> gridKeys(std::size_t arcIndex, const std::set<std::size_t>& states, const std::vector<double>& index1,
                          const std::vector<double>& index2) {
    std::vector<Key> keys;
    for (std::size_t state : states)
        for (double slew : index1)
            for (double load : index2) keys.push_back(Key{arcIndex, state, slew, load});
    return keys;
}

class PointFailed : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};


// Table values at one point: cell_rise, rise_transition, cell_fall, fall_transition
std::vector<double> tableValuesAt(const Run& run, std::size_t arcIndex, double slew, double load) {
    const Arc& arc = run.arcs[arcIndex];
    EdgeValue rise, fall;
    std::string message;
    if (!slowestAt(run, arcIndex, arc.riseStates, slew, load, true, rise, message) ||
        !slowestAt(run, arcIndex, arc.fallStates, slew, load, false, fall, message))
        throw PointFailed(message);
    return {rise.delay, rise.slew, fall.delay, fall.slew};
}

std::vector<liberty::Table> gridTables(const Run& run, std::size_t arcIndex, const std::vector<double>& index1,
                                       const std::vector<double>& index2) {
    std::vector<liberty::Table> tables(4, liberty::Table{index1, index2, {}});
    for (double x1 : index1)
        for (double x2 : index2) {
            auto values = tableValuesAt(run, arcIndex, x1, x2);
            for (std::size_t t = 0; t < 4; ++t) tables[t].values.push_back(values[t]);
        }
    return tables;
}

// Every simulated point of an arc off the final grid, where all its candidate states ran
std::vector<OffGridPoint> offGridPoints(const Run& run, std::size_t arcIndex, const std::vector<double>& index1,
                                        const std::vector<double>& index2) {
    std::set<std::pair<double, double>> seen;
    std::vector<OffGridPoint> points;
    for (const auto& [key, point] : run.points) {
        auto [arc, state, slew, load] = key;
        if (arc != arcIndex || !point.ok) continue;
        bool onGrid = std::binary_search(index1.begin(), index1.end(), slew) &&
                      std::binary_search(index2.begin(), index2.end(), load);
        if (onGrid || !seen.insert({slew, load}).second) continue;
        try {
            points.push_back({slew, load, tableValuesAt(run, arcIndex, slew, load)});
        } catch (const PointFailed&) {
            // A state of the envelope did not run here
        }
    }
    return points;
}

Simulated simulatedOf(const Run& run, std::size_t arcIndex) {
    return [&run, arcIndex](std::size_t table, double x1, double x2) {
        return tableValuesAt(run, arcIndex, x1, x2).at(table);
    };
}

// Writes a file under a temporary name and renames it, so a stopped run leaves no half file
void writeWhole(const fs::path& path, const std::string& text) {
    fs::path part = path;
    part += ".part";
    {
        std::ofstream out(part);
        out << text;
        if (!out.flush()) throw std::runtime_error("cannot write " + part.string());
    }
    fs::rename(part, path);
}

std::string listed(const std::vector<double>& values, double unit) {
    std::ostringstream text;
    for (std::size_t i = 0; i < values.size(); ++i) text << (i ? " " : "") << values[i] / unit;
    return text.str();
}

std::string joined(const std::vector<std::string>& items) {
    std::string text;
    for (const auto& item : items) text += (text.empty() ? "" : "; ") + item;
    return text;
}

}  // namespace

int characteriseCorner(const Options& options) {
    Run run;
    run.options = options;

    // Remove the corner's old library first, so a stopped corner leaves nothing behind
    fs::path folder = fs::path(options.libRoot) / options.corner;
    fs::remove_all(folder);

    // Open the kit and check the corner against the shipped header
    run.kit = options.pdkRoot.empty() ? kit::openKitFromEnvironment(options.pdk) : kit::openKit(options.pdkRoot, options.pdk);
    run.corner = kit::cornerFromName(options.corner);
    std::string libertyPath = options.shippedLiberty.empty() ? run.kit.shippedLiberty(options.corner) : options.shippedLiberty;
    liberty::Group library = liberty::parseFile(libertyPath);
    run.header = liberty::readHeader(library, libertyPath);
    liberty::checkCorner(run.header, options.corner);
    std::cout << "cevtqa: corner " << run.corner.name << ": " << run.corner.models << ", " << run.corner.vdd << " V, "
              << run.corner.temperature << " C, " << options.cells.size() << " cells, " << options.workers
              << " workers" << std::endl;

    // Read each cell's ports, area and shipped arc set
    for (const auto& name : options.cells) {
        Cell cell;
        cell.setup.name = name;
        cell.setup.ports = kit::subcircuitPorts(run.kit.netlist, name);
        cell.setup.area = kit::lefArea(run.kit.lef, name);
        cell.shipped = liberty::readCell(library, run.header, name);
        for (const auto& port : cell.setup.ports) {
            auto pin = std::find_if(cell.shipped.pins.begin(), cell.shipped.pins.end(),
                                    [&](const liberty::ShippedPin& p) { return p.name == port; });
            if (pin == cell.shipped.pins.end()) continue;  // supplies
            if (pin->direction == "input") cell.setup.inputs.push_back(port);
            if (pin->direction == "output") {
                if (!cell.setup.output.empty()) throw std::runtime_error(name + " has more than one output");
                cell.setup.output = port;
            }
        }
        if (cell.setup.output.empty()) throw std::runtime_error(name + " has no output pin");
        run.cells.push_back(cell);
    }

    // Run every full input state at the operating point
    std::vector<spice::Session> dcSessions;
    for (const auto& cell : run.cells) dcSessions.push_back(dcSession(cell.setup, run.corner));
    std::cout << "cevtqa: operating points: " << dcSessions.size() << " sessions" << std::endl;
    auto dcResults = spice::runSessions(run.kit, options.runRoot, dcSessions, options.workers);
    for (std::size_t c = 0; c < dcResults.size(); ++c)
        if (dcResults[c].environment) throw std::runtime_error("session " + dcSessions[c].name + ": " + dcResults[c].message);
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        run.cells[c].dc = readDc(run.cells[c].setup, run.corner, dcResults[c]);
        run.sessions++;
        run.sessionSeconds += dcResults[c].seconds;
    }

    // Build the arcs of every shipped unconditional combinational group
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        auto& cell = run.cells[c];
        for (const auto& pin : cell.shipped.pins) {
            for (const auto& timing : pin.timings) {
                if (!timing.when.empty() || (timing.timingType != "combinational" && !timing.timingType.empty())) {
                    cell.leftOut.push_back("timing group " + timing.relatedPin + " to " + pin.name + " of type " +
                                           timing.timingType + (timing.when.empty() ? "" : " when " + timing.when) +
                                           " is not characterised yet");
                    continue;
                }
                Arc arc;
                arc.cell = c;
                arc.related = timing.relatedPin;
                arc.output = pin.name;
                auto input = std::find(cell.setup.inputs.begin(), cell.setup.inputs.end(), timing.relatedPin);
                if (input == cell.setup.inputs.end())
                    throw std::runtime_error(cell.setup.name + ": related pin " + timing.relatedPin + " is no input");
                arc.pin = static_cast<std::size_t>(input - cell.setup.inputs.begin());
                auto rise = std::find_if(timing.tables.begin(), timing.tables.end(),
                                         [](const liberty::ShippedTable& t) { return t.kind == "cell_rise"; });
                if (rise == timing.tables.end())
                    throw std::runtime_error(cell.setup.name + ": group " + timing.relatedPin + " has no cell_rise");
                arc.templateName = rise->templateName;
                arc.index1 = rise->table.index1;
                arc.index2 = rise->table.index2;
                for (const auto& table : timing.tables)
                    if (table.table.index1 != arc.index1 || table.table.index2 != arc.index2)
                        throw std::runtime_error(cell.setup.name + ": tables of group " + timing.relatedPin +
                                                 " differ in their indices, which this step does not handle");
                arc.states = cell::sensitizingStates(cell.dc.table, arc.pin);
                if (arc.states.empty()) {
                    cell.leftOut.push_back("related pin " + timing.relatedPin + " does not reach " + pin.name);
                    continue;
                }
                run.arcs.push_back(arc);
            }
        }
    }

    // Probe every sensitizing state on 3 by 3 points
    std::vector<Key> probe;
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        for (std::size_t s = 0; s < run.arcs[a].states.size(); ++s)
            for (double slew : probeIndex(run.arcs[a].index1))
                for (double load : probeIndex(run.arcs[a].index2)) probe.push_back(Key{a, s, slew, load});
    simulate(run, probe, "probe");

    // Rank the states per output edge and keep the probe as the time-scale estimate
    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        Arc& arc = run.arcs[a];
        auto index1 = probeIndex(arc.index1), index2 = probeIndex(arc.index2);
        std::vector<double> riseMost(arc.states.size(), 0.0), fallMost(arc.states.size(), 0.0);
        bool complete = true;
        for (std::size_t s = 0; s < arc.states.size(); ++s) {
            Estimate estimate{{index1, index2, {}}, {index1, index2, {}}, {index1, index2, {}}};
            for (double x1 : index1)
                for (double x2 : index2) {
                    const Point& point = run.points.at(Key{a, s, x1, x2});
                    if (!point.ok) {
                        complete = false;
                        run.cells[arc.cell].leftOut.push_back("probe of " + arc.related + " failed: " + point.message);
                        continue;
                    }
                    estimate.add(point.figures, run.header.slewDerate);
                }
            if (complete) run.estimates[{a, s}] = estimate;
        }
        if (!complete) continue;

        // Winners at every probe point, per output edge
        for (double x1 : index1)
            for (double x2 : index2) {
                std::vector<double> rise, fall;
                for (std::size_t s = 0; s < arc.states.size(); ++s) {
                    const auto& f = run.points.at(Key{a, s, x1, x2}).figures;
                    rise.push_back(edgeOf(run, arc, s, f, true).delay);
                    fall.push_back(edgeOf(run, arc, s, f, false).delay);
                    riseMost[s] = std::max(riseMost[s], rise.back());
                    fallMost[s] = std::max(fallMost[s], fall.back());
                }
                auto ranking = cell::rankPerEdge(rise, fall);
                arc.riseStates.insert(ranking.rise);
                arc.fallStates.insert(ranking.fall);
            }
        arc.capacitanceState = cell::rankPerEdge(riseMost, fallMost).rise;
    }

    // Simulate the grids with their centres, and refine twice where interpolation misses
    std::map<std::size_t, std::pair<std::vector<double>, std::vector<double>>> grids;
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        if (!run.arcs[a].riseStates.empty()) grids[a] = {run.arcs[a].index1, run.arcs[a].index2};
    std::map<std::size_t, int> added;
    const std::vector<std::string> names = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (int round = 1; round <= 3; ++round) {
        std::vector<Key> wanted;
        for (const auto& [a, grid] : grids) {
            auto keys = gridKeys(a, arcStates(run.arcs[a]), grid.first, grid.second);
            wanted.insert(wanted.end(), keys.begin(), keys.end());
            // The last round's centres only check the written tables
            auto centres = gridKeys(a, arcStates(run.arcs[a]), checkPoints(grid.first), checkPoints(grid.second));
            wanted.insert(wanted.end(), centres.begin(), centres.end());
        }
        simulate(run, wanted, round < 3 ? "grid and centres, round " + std::to_string(round) : "final grid and centres");
        if (round == 3) break;
        for (const auto& [a, grid] : grids) updateEstimates(run, a, grid.first, grid.second);

        // Find the missed centres, then the edge midpoints that tell which axis bends
        std::map<std::size_t, std::vector<Miss>> misses;
        std::vector<Key> edges;
        for (auto& [a, grid] : grids) {
            try {
                auto tables = gridTables(run, a, grid.first, grid.second);
                misses[a] = centreMisses(tables, names, simulatedOf(run, a));
                for (const auto& [x1, x2] : edgeMidpoints(tables.front(), misses[a])) {
                    for (std::size_t state : arcStates(run.arcs[a])) edges.push_back(Key{a, state, x1, x2});
                }
            } catch (const PointFailed& failed) {
                const Arc& arc = run.arcs[a];
                run.cells[arc.cell].leftOut.push_back("arc " + arc.related + " to " + arc.output + ": " + failed.what());
            }
        }
        simulate(run, edges, "edge midpoints, round " + std::to_string(round));

        // Add the midpoints that the misses ask for
        for (auto& [a, grid] : grids) {
            if (!misses.count(a)) continue;
            const Arc& arc = run.arcs[a];
            try {
                auto tables = gridTables(run, a, grid.first, grid.second);
                auto refinement = refine(tables, misses[a], simulatedOf(run, a), roundRoom(grid.first.size(), round, 2),
                                         roundRoom(grid.second.size(), round, 2));
                std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << " round " << round
                          << ": " << misses[a].size() << " missed centres, " << refinement.add1.size()
                          << " slews and " << refinement.add2.size() << " loads added" << std::endl;
                for (const auto& miss : refinement.unresolved)
                    std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << " "
                              << miss.table << " misses centre " << miss.interval1 << "," << miss.interval2
                              << " and gains no point (" << miss.interpolated << " s interpolated, " << miss.simulated
                              << " s simulated)" << std::endl;
                grid.first = merged(grid.first, refinement.add1);
                grid.second = merged(grid.second, refinement.add2);
                added[a] += static_cast<int>(refinement.add1.size() + refinement.add2.size());
            } catch (const PointFailed& failed) {
                run.cells[arc.cell].leftOut.push_back("arc " + arc.related + " to " + arc.output + ": " + failed.what());
            }
        }
    }

    // Assemble and write each cell
    fs::create_directories(folder / "cells");
    std::string comment = "Generated by cevtqa: " + options.commandLine;
    std::string libraryName = "cevtqa_" + options.corner;
    writeWhole(folder / "header.lib", liberty::writeHeader(run.header, libraryName, comment));
    std::vector<std::string> leftOut;
    std::ofstream residualLog(folder / "residuals.csv");
    residualLog << "cell,related_pin,pin,table,off_grid_points,slew_s,load_f,table_s,simulated_s,error_pct,bound\n";
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        Cell& cell = run.cells[c];
        liberty::CellOut out;
        out.name = cell.setup.name;
        out.area = cell.setup.area;

        // Leakage per full input state
        double sum = 0.0;
        for (std::uint32_t vector = 0; vector < cell.dc.leakage.size(); ++vector) {
            out.leakage.push_back({cell::stateExpression(cell.setup.inputs, vector), cell.dc.leakage[vector]});
            sum += cell.dc.leakage[vector];
        }
        out.cellLeakage = sum / cell.dc.leakage.size();

        // Input pins with their capacitance, output pin with its function and arcs
        liberty::PinOut output;
        output.name = cell.setup.output;
        output.direction = "output";
        try {
            output.function = cell::minimalSop(cell.dc.table);
        } catch (const std::exception& error) {
            cell.leftOut.push_back(std::string("function: ") + error.what());
        }
        for (std::size_t k = 0; k < cell.setup.inputs.size(); ++k) {
            liberty::PinOut input;
            input.name = cell.setup.inputs[k];
            input.direction = "input";
            bool found = false;
            for (std::size_t a = 0; a < run.arcs.size(); ++a) {
                const Arc& arc = run.arcs[a];
                if (arc.cell != c || arc.pin != k || found || arc.riseStates.empty()) continue;
                const Point& point = run.points.at(Key{a, arc.capacitanceState, arc.index1.front(), arc.index2.front()});
                if (!point.ok) {
                    cell.leftOut.push_back("capacitance of " + input.name + ": " + point.message);
                    found = true;
                    continue;
                }
                input.riseCapacitance = point.figures.charge1 / run.corner.vdd;
                input.fallCapacitance = -point.figures.charge2 / run.corner.vdd;
                input.capacitance = 0.5 * (input.riseCapacitance + input.fallCapacitance);
                if (!(input.riseCapacitance > 0.0) || !(input.fallCapacitance > 0.0))
                    cell.leftOut.push_back("capacitance of " + input.name + " is not positive");
                found = true;
            }
            if (!found) cell.leftOut.push_back("no arc gives a capacitance for " + input.name);
            out.pins.push_back(input);
        }
        for (std::size_t a = 0; a < run.arcs.size(); ++a) {
            const Arc& arc = run.arcs[a];
            if (arc.cell != c || !grids.count(a)) continue;
            const auto& [index1, index2] = grids.at(a);
            liberty::TimingOut timing;
            timing.relatedPin = arc.related;
            timing.timingSense = cell::timingSense(arc.states);
            std::vector<liberty::TableOut> tables;
            try {
                auto values = gridTables(run, a, index1, index2);
                for (std::size_t t = 0; t < 4; ++t) tables.push_back({names[t], arc.templateName, values[t]});
            } catch (const PointFailed& failed) {
                cell.leftOut.push_back("arc " + arc.related + " to " + arc.output + ": " + failed.what());
                continue;
            }
            std::cout << "cevtqa: " << cell.setup.name << " " << arc.related << " to " << arc.output << ": "
                      << index1.size() << " by " << index2.size() << " after refinement (" << added[a]
                      << " points added), " << timing.timingSense << "; slews " << listed(index1, 1e-12)
                      << " ps; loads " << listed(index2, 1e-15) << " fF" << std::endl;

            // Check the written tables against every simulated point off their grid
            std::vector<liberty::Table> written;
            for (const auto& table : tables) written.push_back(table.table);
            auto worst = residuals(written, names, offGridPoints(run, a, index1, index2));
            bool misses = false;
            for (const auto& residual : worst) {
                residualLog << cell.setup.name << "," << arc.related << "," << arc.output << "," << residual.table << ","
                            << residual.points << "," << residual.x1 << "," << residual.x2 << ","
                            << residual.interpolated << "," << residual.simulated << "," << 100.0 * residual.error
                            << "," << (residual.exceeds ? "exceeds" : "within") << "\n";
                if (residual.points == 0) {
                    misses = true;
                    cell.leftOut.push_back("arc " + arc.related + " to " + arc.output + " " + residual.table +
                                           ": no simulated point off the grid checks it");
                    continue;
                }
                if (!residual.exceeds) continue;
                misses = true;
                std::ostringstream message;
                message << "arc " << arc.related << " to " << arc.output << " " << residual.table << " misses "
                        << 100.0 * residual.error << "% at slew " << residual.x1 << " s, load " << residual.x2 << " F ("
                        << residual.interpolated << " s in the table, " << residual.simulated << " s simulated)";
                cell.leftOut.push_back(message.str());
            }
            if (misses) continue;
            timing.tables = tables;
            output.timings.push_back(timing);

            // Limits of the characterised range
            output.maxCapacitance = std::max(output.maxCapacitance, index2.back());
            auto& related = out.pins.at(arc.pin);
            related.maxTransition = std::max(related.maxTransition, index1.back());
        }
        out.pins.push_back(output);

        if (!cell.leftOut.empty()) {
            leftOut.push_back(cell.setup.name + ": " + joined(cell.leftOut));
            continue;
        }
        writeWhole(folder / "cells" / (cell.setup.name + ".lib"), liberty::writeCell(out, run.header, comment));
    }

    // Summarise the run
    std::ofstream summary(folder / "summary.txt");
    summary << "corner " << run.corner.name << "\n"
            << "cells " << run.cells.size() << "\n"
            << "sessions " << run.sessions << "\n"
            << "transients " << run.transients << "\n"
            << "session_seconds " << run.sessionSeconds << "\n";
    for (const auto& [reason, count] : run.reruns) summary << "reruns " << count << " " << reason << "\n";
    for (const auto& line : leftOut) summary << "left_out " << line << "\n";
    std::cout << "cevtqa: " << run.transients << " transients in " << run.sessions << " sessions, "
              << run.sessionSeconds << " s of ngspice" << std::endl;
    std::string listing;
    for (const auto& line : leftOut) {
        listing += line + "\n";
        std::cout << "cevtqa: left out " << line << std::endl;
    }
    if (!leftOut.empty()) writeWhole(folder / "left_out.txt", listing);

    // Mark the corner complete last; make merges only a complete corner
    writeWhole(folder / "complete", options.commandLine + "\n");
    return leftOut.empty() ? 0 : kLeftOut;
}

}  // namespace cevtqa::characterise
