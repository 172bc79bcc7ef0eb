// Arc set from the shipped timing groups
#include <algorithm>
#include <iostream>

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

// Find or make the arc
std::size_t arcFor(Run& run, std::size_t cellIndex, std::size_t pin, const std::string& output,
                   const std::string& kind, const liberty::ShippedTiming& timing) {
    const Cell& cell = run.cells[cellIndex];
    std::string where = cell.setup.name + " pin " + output + " timing " + timing.relatedPin;
    auto rise = std::find_if(timing.tables.begin(), timing.tables.end(),
                             [](const liberty::ShippedTable& t) { return t.kind == "cell_rise"; });
    if (rise == timing.tables.end()) throw std::runtime_error(where + ": group has no cell_rise");
    for (const auto& table : timing.tables)
        if (table.table.index1 != rise->table.index1 || table.table.index2 != rise->table.index2)
            throw std::runtime_error(where + ": tables of one group differ in their indices, which this step does not handle");

    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        const PinArc& arc = run.arcs[a];
        if (arc.cell != cellIndex || arc.pin != pin || arc.output != output || arc.kind != kind) continue;
        if (arc.index1 != rise->table.index1 || arc.index2 != rise->table.index2)
            throw std::runtime_error(where + ": groups of one pin differ in their indices, which this step does not handle");
        return a;
    }

    PinArc arc;
    arc.cell = cellIndex;
    arc.pin = pin;
    arc.related = timing.relatedPin;
    arc.output = output;
    arc.kind = kind;
    arc.templateName = rise->templateName;
    arc.index1 = arc.grid1 = rise->table.index1;
    arc.index2 = arc.grid2 = rise->table.index2;
    arc.states = cell::sensitizingStates(cell.dc.table, pin);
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
                std::size_t a = arcFor(run, c, pinIndex, pin.name, kind->timingType, timing);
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
