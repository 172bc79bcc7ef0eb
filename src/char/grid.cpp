// Grid runs and refinement
#include <algorithm>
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
                auto found = run.points.find({a, side, x1, x2});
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
    if (arc.probed) states.insert(arc.capacitanceState);
    return states;
}

std::vector<PointKey> gridKeys(std::size_t a, const std::vector<cell::SideState>& states,
                               const std::set<std::size_t>& chosen, const std::vector<double>& index1,
                               const std::vector<double>& index2) {
    std::vector<PointKey> keys;
    for (std::size_t state : chosen)
        for (double slew : index1)
            for (double load : index2) keys.push_back({a, states[state].vector, slew, load});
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
            auto found = run.points.find({group.arc, side, slew, load});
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

void gridAndRefine(Run& run) {
    std::vector<std::size_t> active;
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        if (run.arcs[a].probed) active.push_back(a);

    for (int round = 1; round <= 3; ++round) {
        // Gather grid and check points
        std::vector<PointKey> wanted;
        for (std::size_t a : active) {
            const PinArc& arc = run.arcs[a];
            auto states = gridStates(run, arc);
            auto keys = gridKeys(a, arc.states, states, arc.grid1, arc.grid2);
            wanted.insert(wanted.end(), keys.begin(), keys.end());
            keys = gridKeys(a, arc.states, states, checkPoints(arc.grid1), checkPoints(arc.grid2));
            wanted.insert(wanted.end(), keys.begin(), keys.end());
        }
        simulate(run, wanted, round < 3 ? "grid and check points, round " + std::to_string(round) : "final grid and check points");
        if (round == 3) break;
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
                    for (std::size_t state : states) edges.push_back({a, arc.states[state].vector, x1, x2});
            } catch (const PointFailed& failed) {
                leaveArcOut(run, a, failed.what());
            }
        }
        simulate(run, edges, "edge points, round " + std::to_string(round));

        // Cut the missed intervals
        for (std::size_t a : active) {
            if (!misses.count(a)) continue;
            PinArc& arc = run.arcs[a];
            const std::string& cellName = run.cells[arc.cell].setup.name;
            try {
                auto tables = arcTables(run, a);
                auto refinement = refine(tables.tables, misses[a], tables.simulated,
                                         roundRoom(arc.grid1.size(), round, 2), roundRoom(arc.grid2.size(), round, 2));
                std::cout << "cevtqa: " << cellName << " " << arc.related << " round " << round << ": "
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
