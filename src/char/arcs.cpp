// Arc set from the shipped timing groups
#include <algorithm>
#include <cmath>
#include <iostream>
#include <optional>
#include <sstream>

#include "char/flow.h"
#include "char/kinds.h"
#include "expr/expr.h"

namespace cevtqa::characterise {

namespace {

std::string senseOf(const PinArc& arc, const std::vector<std::size_t>& covered) {
    std::vector<cell::SideState> states;
    for (std::size_t s : covered) states.push_back(arc.states[s]);
    return cell::timingSense(states);
}

// Capacitor grid of a table: its load index less a three-state output's own capacitance for that edge
std::vector<double> capacitors(const liberty::ShippedTable& table, const liberty::ShippedPin& output) {
    double own = 0.0;
    if (!output.threeState.empty()) {
        bool rising = table.kind == "cell_rise" || table.kind == "rise_transition";
        own = rising ? output.riseCapacitance : output.fallCapacitance;
    }
    std::vector<double> grid;
    for (double load : table.table.index2) grid.push_back(load - own);
    return grid;
}

// Shipped indices carry six digits, so capacitors derived from them agree to about 1e-5
bool sameGrid(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (std::fabs(a[i] - b[i]) > 1e-4 * std::max(std::fabs(a[i]), std::fabs(b[i]))) return false;
    return true;
}

// Find or make the arc; an empty result leaves the group out with a reason
std::optional<std::size_t> arcFor(Run& run, std::size_t cellIndex, std::size_t pin, const liberty::ShippedPin& output,
                                  const ArcKind& kind, const liberty::ShippedTiming& timing, std::string& reason) {
    const Cell& cell = run.cells[cellIndex];
    auto rise = std::find_if(timing.tables.begin(), timing.tables.end(),
                             [](const liberty::ShippedTable& t) { return t.kind == "cell_rise"; });
    if (rise == timing.tables.end()) {
        reason = "group has no cell_rise";
        return std::nullopt;
    }
    auto grid = capacitors(*rise, output);
    for (const auto& table : timing.tables) {
        if (table.table.index1 != rise->table.index1 || !sameGrid(capacitors(table, output), grid)) {
            reason = "tables of one group differ in their slews or capacitors, which cevtqa does not handle";
            return std::nullopt;
        }
    }
    for (double load : grid)
        if (!(load > 0.0)) {
            reason = "a load index less the output's own capacitance is not positive";
            return std::nullopt;
        }

    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        const PinArc& arc = run.arcs[a];
        if (arc.cell != cellIndex || arc.pin != pin || arc.output != output.name || arc.kind != kind.timingType) continue;
        if (arc.index1 != rise->table.index1 || !sameGrid(arc.index2, grid)) {
            reason = "groups of one pin differ in their slews or capacitors, which cevtqa does not handle";
            return std::nullopt;
        }
        return a;
    }

    PinArc arc;
    arc.cell = cellIndex;
    arc.pin = pin;
    arc.related = timing.relatedPin;
    arc.output = output.name;
    arc.kind = kind.timingType;
    arc.templateName = rise->templateName;
    arc.index1 = arc.grid1 = rise->table.index1;
    arc.index2 = arc.grid2 = grid;
    arc.states = kind.states(cell.dc.table, pin);
    run.arcs.push_back(arc);
    return run.arcs.size() - 1;
}

void addGroup(Run& run, std::size_t arcIndex, Group group) {
    group.arc = arcIndex;
    run.groups.push_back(std::move(group));
    run.arcs[arcIndex].groups.push_back(run.groups.size() - 1);
}

}  // namespace

void buildArcs(Run& run) {
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        Cell& cell = run.cells[c];
        const auto& inputs = cell.setup.inputs;
        for (const auto& pin : cell.shipped.pins) {
            for (const auto& timing : pin.timings) {
                std::string label = cell.setup.name + ": timing group " + timing.relatedPin + " to " + pin.name +
                                    (timing.when.empty() ? "" : " when " + timing.when);
                const ArcKind* kind = arcKind(timing.timingType);
                if (!kind) {
                    cell.leftOut.push_back(label + " of type " + timing.timingType + " is not characterised yet");
                    continue;
                }
                auto input = std::find(inputs.begin(), inputs.end(), timing.relatedPin);
                if (input == inputs.end())
                    throw std::runtime_error(cell.setup.name + ": related pin " + timing.relatedPin + " is no input");
                auto pinIndex = static_cast<std::size_t>(input - inputs.begin());
                std::string reason;
                auto found = arcFor(run, c, pinIndex, pin, *kind, timing, reason);
                if (!found) {
                    cell.leftOut.push_back(label + ": " + reason);
                    continue;
                }
                std::size_t a = *found;
                const PinArc& arc = run.arcs[a];

                // Report an unsensitized related pin
                if (arc.states.empty()) {
                    run.findings.push_back({cell.setup.name, timing.relatedPin, timing.when, "related_pin",
                                            "group to " + pin.name, "no side state sensitizes " + timing.relatedPin});
                    continue;
                }

                // Collect the covered states
                Group group;
                group.when = timing.when;
                group.shippedSense = timing.timingSense;
                if (timing.when.empty()) {
                    for (std::size_t s = 0; s < arc.states.size(); ++s) group.covered.push_back(s);
                } else {
                    auto when = expr::parse(timing.when, cell.setup.name + " pin " + pin.name + " timing " +
                                                             timing.relatedPin + " when");
                    auto names = when.names();
                    if (std::find(names.begin(), names.end(), timing.relatedPin) != names.end()) {
                        run.findings.push_back({cell.setup.name, timing.relatedPin, timing.when, "when",
                                                timing.when, "names its own related pin"});
                        continue;
                    }
                    for (std::size_t s = 0; s < arc.states.size(); ++s)
                        if (when.evaluate(inputs, arc.states[s].vector)) group.covered.push_back(s);
                    if (group.covered.empty()) {
                        run.findings.push_back({cell.setup.name, timing.relatedPin, timing.when, "when", timing.when,
                                                "no state it allows sensitizes " + timing.relatedPin});
                        continue;
                    }
                }

                // Compare the shipped sense
                std::string sense = senseOf(arc, group.covered);
                if (!timing.timingSense.empty() && timing.timingSense != sense)
                    run.findings.push_back({cell.setup.name, timing.relatedPin, timing.when, "timing_sense",
                                            timing.timingSense, sense});
                addGroup(run, a, group);
            }
        }

        // Add missing unconditional groups
        for (std::size_t k = 0; k < inputs.size(); ++k) {
            auto own = [&](const PinArc& arc) { return arc.cell == c && arc.pin == k && arc.kind == "combinational"; };
            auto arc = std::find_if(run.arcs.begin(), run.arcs.end(), own);
            if (arc != run.arcs.end() && !arc->groups.empty()) continue;
            if (cell::sensitizingStates(cell.dc.table, k).empty()) continue;
            run.findings.push_back({cell.setup.name, inputs[k], "", "missing arc", "no group that simulation confirms",
                                    "sensitizes " + cell.setup.output});

            // Borrow another arc's grid
            if (arc == run.arcs.end()) {
                auto model = std::find_if(run.arcs.begin(), run.arcs.end(), [&](const PinArc& other) {
                    return other.cell == c && other.kind == "combinational";
                });
                if (model == run.arcs.end()) continue;
                PinArc added = *model;
                added.pin = k;
                added.related = inputs[k];
                added.groups.clear();
                added.states = cell::sensitizingStates(cell.dc.table, k);
                run.arcs.push_back(added);
                arc = run.arcs.end() - 1;
            }
            Group group;
            group.shipped = false;
            for (std::size_t s = 0; s < arc->states.size(); ++s) group.covered.push_back(s);
            addGroup(run, static_cast<std::size_t>(arc - run.arcs.begin()), group);
        }
    }
    std::cout << "cevtqa: " << run.arcs.size() << " arcs with " << run.groups.size() << " timing groups, "
              << run.findings.size() << " findings on the shipped arc set" << std::endl;
}

std::string groupLabel(const Run& run, std::size_t groupIndex) {
    const Group& group = run.groups[groupIndex];
    const PinArc& arc = run.arcs[group.arc];
    return "arc " + arc.related + " to " + arc.output + (group.when.empty() ? "" : " when " + group.when);
}

}  // namespace cevtqa::characterise
