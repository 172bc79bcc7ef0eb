// Grid runs and refinement
#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

#include "char/flow.h"
#include "char/kinds.h"
#include "char/refine.h"

namespace cevtqa::characterise {

namespace {

// Update estimates from the grid
void updateEstimates(Run& run, std::size_t a) {
    const PinArc& arc = run.arcs[a];
    for (std::size_t state : gridStates(run, arc)) {
        std::uint32_t side = arc.states[state].vector;
        Estimate estimate{{arc.grid1, arc.grid2, {}}, {arc.grid1, arc.grid2, {}}, {arc.grid1, arc.grid2, {}}};
        for (double x1 : arc.grid1)
            for (double x2 : arc.grid2) {
                auto found = run.points.find(keyOf(run, a, side, x1, x2));
                if (found != run.points.end() && found->second.ok) estimate.add(found->second.figures, run.header.slewDerate);
            }
        if (estimate.delay.values.size() == arc.grid1.size() * arc.grid2.size()) run.estimates[{a, side}] = estimate;
    }
}

// Tables of an arc's groups
struct ArcTables {
    std::vector<liberty::Table> tables;
    std::vector<std::string> names;
    Simulated simulated;
};

ArcTables arcTables(const Run& run, std::size_t a) {
    const PinArc& arc = run.arcs[a];
    ArcTables out;
    for (std::size_t g : arc.groups) {
        auto tables = groupTables(run, g, arc.grid1, arc.grid2);
        out.tables.insert(out.tables.end(), tables.begin(), tables.end());
        std::string when = run.groups[g].when.empty() ? "" : " when " + run.groups[g].when;
        for (const auto& name : kTableNames) out.names.push_back(name + when);
    }
    std::vector<std::size_t> groups = arc.groups;
    out.simulated = [&run, groups](std::size_t table, double x1, double x2) {
        return groupValuesAt(run, groups.at(table / 4), x1, x2).at(table % 4);
    };
    return out;
}

std::string listed(const std::vector<double>& values, double unit) {
    std::ostringstream text;
    for (std::size_t i = 0; i < values.size(); ++i) text << (i ? " " : "") << values[i] / unit;
    return text.str();
}

void leaveArcOut(Run& run, std::size_t a, const std::string& reason) {
    for (std::size_t g : run.arcs[a].groups) run.groups[g].leftOut.push_back(reason);
}

}  // namespace

bool outputStartsHigh(const Run& run, const PinArc& arc, std::uint32_t side) {
    return run.cells[arc.cell].dc.table.at(side) == cell::Level::High;
}

EdgeValue edgeOf(const Run& run, const PinArc& arc, std::uint32_t side, const ArcFigures& figures, bool risingOutput) {
    return arcKind(arc.kind)->edge(run, arc, side, figures, risingOutput);
}

std::set<std::size_t> gridStates(const Run& run, const PinArc& arc) {
    std::set<std::size_t> states;
    for (std::size_t g : arc.groups) {
        states.insert(run.groups[g].riseStates.begin(), run.groups[g].riseStates.end());
        states.insert(run.groups[g].fallStates.begin(), run.groups[g].fallStates.end());
    }
    if (arc.probed && arc.capacitanceFromArc) states.insert(arc.capacitanceState);
    return states;
}

PointKey keyOf(const Run& run, std::size_t a, std::uint32_t side, double slew, double load) {
    return {a, side, slew, arcKind(run.arcs[a].kind)->loadless ? 0.0 : load};
}

const cell::SideState& stateOf(const PinArc& arc, std::uint32_t side) {
    for (const auto& state : arc.states)
        if (state.vector == side) return state;
    throw std::logic_error("arc " + arc.related + " has no state " + std::to_string(side));
}

bool threeState(const Cell& cell) {
    for (auto level : cell.dc.table.outputs)
        if (level == cell::Level::Float) return true;
    return false;
}

double loadOffset(const Run& run, const PinArc& arc, bool risingOutput) {
    const Cell& cell = run.cells[arc.cell];
    if (!threeState(cell)) return 0.0;
    auto found = cell.charges.find(cell.setup.output);
    if (found == cell.charges.end()) throw PointFailed("no capacitance of " + cell.setup.output + " with its driver off");
    return risingOutput ? found->second.rise : found->second.fall;
}

std::vector<PointKey> gridKeys(const Run& run, std::size_t a, const std::set<std::size_t>& chosen,
                               const std::vector<double>& index1, const std::vector<double>& index2) {
    const PinArc& arc = run.arcs[a];
    std::vector<PointKey> keys;
    for (std::size_t state : chosen)
        for (double slew : index1)
            for (double load : index2) keys.push_back(keyOf(run, a, arc.states[state].vector, slew, load));
    return keys;
}

// Take the largest transition of the ranked states, not the slowest state's. The slowest state's
// transition jumps where two states' delays cross, and no grid interpolates that jump.
std::vector<double> groupValuesAt(const Run& run, std::size_t groupIndex, double slew, double load) {
    const Group& group = run.groups[groupIndex];
    const PinArc& arc = run.arcs[group.arc];
    std::vector<double> values;
    for (bool rising : {true, false}) {
        const auto& candidates = rising ? group.riseStates : group.fallStates;
        if (candidates.empty()) throw PointFailed("no ranked state for " + groupLabel(run, groupIndex));
        EdgeValue slowest;
        bool first = true;
        for (std::size_t state : candidates) {
            std::uint32_t side = arc.states[state].vector;
            auto found = run.points.find(keyOf(run, group.arc, side, slew, load));
            if (found == run.points.end() || !found->second.done) throw PointFailed("state not run here");
            if (!found->second.ok) throw PointFailed(found->second.message);
            EdgeValue edge = edgeOf(run, arc, side, found->second.figures, rising);
            if (first || edge.delay > slowest.delay) slowest.delay = edge.delay;
            if (first || edge.slew > slowest.slew) slowest.slew = edge.slew;
            first = false;
        }
        values.push_back(slowest.delay);
        values.push_back(slowest.slew);
    }
    return values;
}

std::vector<liberty::Table> groupTables(const Run& run, std::size_t group, const std::vector<double>& index1,
                                        const std::vector<double>& index2) {
    std::vector<liberty::Table> tables(4, liberty::Table{index1, index2, {}});
    for (double x1 : index1)
        for (double x2 : index2) {
            auto values = groupValuesAt(run, group, x1, x2);
            for (std::size_t t = 0; t < 4; ++t) tables[t].values.push_back(values[t]);
        }
    return tables;
}

// Collect the off-grid points
std::vector<OffGridPoint> offGridPoints(const Run& run, std::size_t groupIndex) {
    const PinArc& arc = run.arcs[run.groups[groupIndex].arc];
    bool loadless = arcKind(arc.kind)->loadless;
    std::set<std::pair<double, double>> seen;
    std::vector<OffGridPoint> points;
    for (const auto& [key, point] : run.points) {
        if (key.arc != run.groups[groupIndex].arc || !point.ok) continue;

        // A loadless point stands for every load; check it at the first
        double load = loadless ? arc.grid2.front() : key.load;
        bool onGrid = std::binary_search(arc.grid1.begin(), arc.grid1.end(), key.slew) &&
                      std::binary_search(arc.grid2.begin(), arc.grid2.end(), load);
        if (onGrid || !seen.insert({key.slew, load}).second) continue;
        try {
            points.push_back({key.slew, load, groupValuesAt(run, groupIndex, key.slew, load)});
        } catch (const PointFailed&) {
            // Skip partly run points
        }
    }
    return points;
}

namespace {

// Grid and check points of some arcs
std::vector<PointKey> gridAndCheckKeys(const Run& run, const std::vector<std::size_t>& arcs) {
    std::vector<PointKey> wanted;
    for (std::size_t a : arcs) {
        const PinArc& arc = run.arcs[a];
        auto states = gridStates(run, arc);
        auto keys = gridKeys(run, a, states, arc.grid1, arc.grid2);
        wanted.insert(wanted.end(), keys.begin(), keys.end());
        keys = gridKeys(run, a, states, checkPoints(arc.grid1), checkPoints(arc.grid2));
        wanted.insert(wanted.end(), keys.begin(), keys.end());
    }
    return wanted;
}

// Grid, check and edge points and cuts for some rounds, then the final grid
void refineRounds(Run& run, const std::vector<std::size_t>& active, int rounds, const std::string& phase) {
    for (int round = 1; round <= rounds + 1; ++round) {
        bool last = round > rounds;
        simulate(run, gridAndCheckKeys(run, active),
                 phase + (last ? "final grid and check points" : "grid and check points, round " + std::to_string(round)));
        if (last) break;
        for (std::size_t a : active) updateEstimates(run, a);

        // Simulate edge points of misses
        std::map<std::size_t, std::vector<Miss>> misses;
        std::vector<PointKey> edges;
        for (std::size_t a : active) {
            const PinArc& arc = run.arcs[a];
            try {
                auto tables = arcTables(run, a);
                misses[a] = centreMisses(tables.tables, tables.names, tables.simulated);
                auto states = gridStates(run, arc);
                for (const auto& [x1, x2] : edgeMidpoints(tables.tables.front(), misses[a]))
                    for (std::size_t state : states) edges.push_back(keyOf(run, a, arc.states[state].vector, x1, x2));
            } catch (const PointFailed& failed) {
                leaveArcOut(run, a, failed.what());
            }
        }
        simulate(run, edges, phase + "edge points, round " + std::to_string(round));

        // Cut the missed intervals
        for (std::size_t a : active) {
            if (!misses.count(a)) continue;
            PinArc& arc = run.arcs[a];
            const std::string& cellName = run.cells[arc.cell].setup.name;
            try {
                auto tables = arcTables(run, a);
                auto refinement = refine(tables.tables, misses[a], tables.simulated,
                                         roundRoom(arc.grid1.size(), round, rounds, arc.mostPoints),
                                         roundRoom(arc.grid2.size(), round, rounds, arc.mostPoints), arc.mostPoints);
                std::cout << "cevtqa: " << cellName << " " << arc.related << " " << phase << "round " << round << ": "
                          << misses[a].size() << " missed check points, " << refinement.add1.size() << " slews and "
                          << refinement.add2.size() << " loads added" << std::endl;
                for (const auto& miss : refinement.unresolved)
                    std::cout << "cevtqa: " << cellName << " " << arc.related << " " << miss.table
                              << " misses check point " << miss.interval1 << "," << miss.interval2
                              << " and gains no point (" << miss.interpolated << " s interpolated, " << miss.simulated
                              << " s simulated)" << std::endl;
                arc.grid1 = merged(arc.grid1, refinement.add1);
                arc.grid2 = merged(arc.grid2, refinement.add2);
                arc.added += static_cast<int>(refinement.add1.size() + refinement.add2.size());
            } catch (const PointFailed& failed) {
                leaveArcOut(run, a, failed.what());
            }
        }
    }

}

// Off-grid points where a written table of the arc misses its bound, worst first
std::vector<std::pair<double, double>> offGridMisses(const Run& run, std::size_t a) {
    const PinArc& arc = run.arcs[a];
    std::vector<std::pair<double, std::pair<double, double>>> found;
    try {
        for (std::size_t g : arc.groups) {
            auto tables = groupTables(run, g, arc.grid1, arc.grid2);
            for (const auto& point : offGridPoints(run, g))
                for (std::size_t t = 0; t < tables.size(); ++t) {
                    double interpolated = liberty::interpolate(tables[t], point.x1, point.x2).value;
                    double excess = std::fabs(interpolated - point.values[t]) / residualBound(point.values[t]);
                    if (excess > 1.0) found.push_back({-excess, {point.x1, point.x2}});
                }
        }
    } catch (const PointFailed&) {
        // Assembly lists the failed point
    }
    std::sort(found.begin(), found.end());
    std::vector<std::pair<double, double>> points;
    for (const auto& [excess, point] : found) points.push_back(point);
    return points;
}

// Put the worst missed off-grid points on the grid, a round at a time, then run the final grid
void rescueRounds(Run& run, const std::vector<std::size_t>& rescued) {
    for (int round = 1; round <= kRescueRounds + 1; ++round) {
        bool last = round > kRescueRounds;
        simulate(run, gridAndCheckKeys(run, rescued),
                 last ? "rescue, final grid and check points" : "rescue, round " + std::to_string(round));
        if (last) break;

        for (std::size_t a : rescued) {
            PinArc& arc = run.arcs[a];
            std::size_t room1 = roundRoom(arc.grid1.size(), round, kRescueRounds, arc.mostPoints);
            std::size_t room2 = roundRoom(arc.grid2.size(), round, kRescueRounds, arc.mostPoints);
            std::vector<double> add1, add2;
            auto misses = offGridMisses(run, a);
            bool loadless = arcKind(arc.kind)->loadless;
            auto take = [](std::vector<double>& add, std::size_t room, double x) {
                if (add.size() < room && std::find(add.begin(), add.end(), x) == add.end()) add.push_back(x);
            };

            // A miss on a grid line names the axis that bends; take those first, then misses off both
            for (bool centres : {false, true})
                for (const auto& [x1, x2] : misses) {
                    bool on1 = std::binary_search(arc.grid1.begin(), arc.grid1.end(), x1);
                    bool on2 = loadless || std::binary_search(arc.grid2.begin(), arc.grid2.end(), x2);
                    if (centres != (!on1 && !on2)) continue;
                    if (!on1) take(add1, room1, x1);
                    if (!on2) take(add2, room2, x2);
                }
            std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << " " << arc.kind
                      << " rescue round " << round << ": " << misses.size() << " missed off-grid points, "
                      << add1.size() << " slews and " << add2.size() << " loads added" << std::endl;
            arc.grid1 = merged(arc.grid1, add1);
            arc.grid2 = merged(arc.grid2, add2);
            arc.added += static_cast<int>(add1.size() + add2.size());
        }
    }
}

}  // namespace

void gridAndRefine(Run& run) {
    std::vector<std::size_t> active;
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        if (run.arcs[a].probed) active.push_back(a);
    refineRounds(run, active, kRefineRounds, "");

    // Give arcs whose tables still miss more rounds and points
    std::vector<std::size_t> rescued;
    for (std::size_t a : active)
        if (!offGridMisses(run, a).empty()) {
            run.arcs[a].mostPoints = kRescuePoints;
            rescued.push_back(a);
            std::cout << "cevtqa: " << run.cells[run.arcs[a].cell].setup.name << " " << run.arcs[a].related << " "
                      << run.arcs[a].kind << " misses off its grid; up to " << kRescueRounds << " more rounds and "
                      << kRescuePoints << " points an index" << std::endl;
        }
    if (!rescued.empty()) rescueRounds(run, rescued);

    // Report the final grids
    for (std::size_t a : active) {
        const PinArc& arc = run.arcs[a];
        std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << " to " << arc.output << ": "
                  << arc.grid1.size() << " by " << arc.grid2.size() << " after refinement (" << arc.added
                  << " points added); slews " << listed(arc.grid1, 1e-12) << " ps; loads " << listed(arc.grid2, 1e-15)
                  << " fF" << std::endl;
    }
}

}  // namespace cevtqa::characterise
