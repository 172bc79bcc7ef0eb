// Assembly of the cell libraries
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "char/flow.h"
#include "char/kinds.h"
#include "char/refine.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace cevtqa::characterise {

namespace {

// Equal-table tolerance
constexpr double kSameTable = 0.005;

const liberty::ShippedTable* shippedTable(const liberty::ShippedTiming& timing, const std::string& kind) {
    for (const auto& table : timing.tables)
        if (table.kind == kind) return &table;
    return nullptr;
}

bool sameValues(const liberty::ShippedTable* a, const liberty::ShippedTable* b) {
    if (!a || !b || a->table.values.size() != b->table.values.size()) return false;
    for (std::size_t i = 0; i < a->table.values.size(); ++i)
        if (std::fabs(a->table.values[i] - b->table.values[i]) > kSameTable * std::fabs(b->table.values[i])) return false;
    return true;
}

// Compare unconditional and when groups
void unconditionalFindings(Run& run, std::size_t c) {
    const Cell& cell = run.cells[c];
    for (const auto& pin : cell.shipped.pins)
        for (const auto& plain : pin.timings) {
            if (!plain.when.empty()) continue;
            for (std::size_t u = 0; u < run.groups.size(); ++u) {
                const Group& mine = run.groups[u];
                const PinArc& arc = run.arcs[mine.arc];
                if (arc.cell != c || arc.related != plain.relatedPin || arc.output != pin.name || !mine.when.empty() ||
                    !mine.shipped || !mine.leftOut.empty() || !arc.probed || arc.kind != "combinational" ||
                    (!plain.timingType.empty() && plain.timingType != "combinational"))
                    continue;
                auto envelopes = groupTables(run, u, arc.grid1, arc.grid2);
                for (const auto& timing : pin.timings) {
                    if (timing.when.empty() || timing.relatedPin != plain.relatedPin) continue;
                    auto other = std::find_if(arc.groups.begin(), arc.groups.end(),
                                              [&](std::size_t g) { return run.groups[g].when == timing.when; });
                    if (other == arc.groups.end() || !run.groups[*other].leftOut.empty()) continue;
                    for (std::size_t t : {0u, 2u}) {
                        if (!sameValues(shippedTable(plain, kTableNames[t]), shippedTable(timing, kTableNames[t]))) continue;
                        const auto& envelope = envelopes[t];
                        auto covered = groupTables(run, *other, arc.grid1, arc.grid2)[t];
                        std::size_t worst = 0;
                        for (std::size_t i = 0; i < envelope.values.size(); ++i)
                            if (envelope.values[i] / covered.values[i] > envelope.values[worst] / covered.values[worst])
                                worst = i;
                        double excess = envelope.values[worst] / covered.values[worst] - 1.0;
                        if (excess <= kArcFraction) continue;
                        std::ostringstream simulated;
                        simulated << kTableNames[t] << " " << 100.0 * excess << "% slower than when " << timing.when
                                  << " at " << envelope.index1[worst / envelope.columns()] * 1e12 << " ps and "
                                  << envelope.index2[worst % envelope.columns()] * 1e15 << " fF";
                        run.findings.push_back({cell.setup.name, plain.relatedPin, "", "unconditional group",
                                                kTableNames[t] + " equals when " + timing.when, simulated.str()});
                    }
                }
            }
        }
}

// Compare a three-state output's shipped values with simulation at both capacitors
void loadConventionFinding(Run& run, std::size_t c) {
    const Cell& cell = run.cells[c];
    for (const auto& pin : cell.shipped.pins) {
        if (pin.threeState.empty()) continue;
        for (std::size_t g = 0; g < run.groups.size(); ++g) {
            const Group& group = run.groups[g];
            const PinArc& arc = run.arcs[group.arc];
            if (arc.cell != c || arc.output != pin.name || arc.kind != "combinational" || !group.when.empty() ||
                !group.leftOut.empty() || !arc.probed)
                continue;
            auto timing = std::find_if(pin.timings.begin(), pin.timings.end(), [&](const liberty::ShippedTiming& t) {
                return t.relatedPin == arc.related && t.when.empty() && (t.timingType.empty() || t.timingType == "combinational");
            });
            const liberty::ShippedTable* shipped = timing == pin.timings.end() ? nullptr : shippedTable(*timing, "cell_fall");
            if (!shipped || shipped->table.index1.size() < 3) continue;

            // Take the third slew and the first load of the shipped fall table
            double slew = shipped->table.index1[2], index = shipped->table.index2.front();
            double value = shipped->table.at(2, 0);
            auto tables = groupTables(run, g, arc.grid1, arc.grid2);
            double atIndex = liberty::interpolate(tables[2], slew, index).value;
            double atRest = liberty::interpolate(tables[2], slew, index - pin.fallCapacitance).value;
            std::ostringstream shippedText, simulated;
            shippedText << "index_2 is the capacitor plus the pin's own rise " << pin.riseCapacitance * 1e15
                        << " fF or fall " << pin.fallCapacitance * 1e15 << " fF; cell_fall " << value * 1e12
                        << " ps at " << slew * 1e12 << " ps and " << index * 1e15 << " fF";
            simulated << "cell_fall " << atIndex * 1e12 << " ps with a " << index * 1e15 << " fF capacitor and "
                      << atRest * 1e12 << " ps with " << (index - pin.fallCapacitance) * 1e15 << " fF";
            bool doubled = std::fabs(value - atIndex) < std::fabs(value - atRest);
            simulated << (doubled ? "; the shipped values follow the index as the capacitor, so STA counts the pin twice"
                                  : "; the shipped values follow the capacitor less the pin");
            run.findings.push_back({cell.setup.name, arc.related, "", "load convention", shippedText.str(), simulated.str()});
        }
    }
}

}  // namespace

std::vector<std::string> assembleCells(Run& run, const std::string& folder, const std::string& comment) {
    fs::create_directories(fs::path(folder) / "cells");
    std::vector<std::string> leftOut;
    std::ofstream residualLog(fs::path(folder) / "residuals.csv");
    residualLog << "cell,related_pin,when,pin,table,off_grid_points,slew_s,load_f,table_s,simulated_s,error_pct,bound\n";

    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        Cell& cell = run.cells[c];
        liberty::CellOut out;
        out.name = cell.setup.name;
        out.area = cell.setup.area;

        // Add leakage per state
        double sum = 0.0;
        for (std::uint32_t vector = 0; vector < cell.dc.leakage.size(); ++vector) {
            out.leakage.push_back({cell::stateExpression(cell.setup.inputs, vector), cell.dc.leakage[vector]});
            sum += cell.dc.leakage[vector];
        }
        out.cellLeakage = sum / cell.dc.leakage.size();

        // Build the output pin
        liberty::PinOut output;
        output.name = cell.setup.output;
        output.direction = "output";
        try {
            output.function = cell::minimalSop(cell.dc.table);
            output.threeState = cell::floatingSop(cell.dc.table);
        } catch (const std::exception& error) {
            cell.leftOut.push_back(std::string("function: ") + error.what());
        }

        // Take a three-state output's capacitance with its driver off
        if (threeState(cell)) {
            auto charge = cell.charges.find(output.name);
            if (charge == cell.charges.end()) {
                cell.leftOut.push_back("no capacitance of " + output.name + " with its driver off");
            } else {
                output.riseCapacitance = charge->second.rise;
                output.fallCapacitance = charge->second.fall;
                output.capacitance = std::max(charge->second.rise, charge->second.fall);
            }
        }

        // Build the input pins
        for (std::size_t k = 0; k < cell.setup.inputs.size(); ++k) {
            liberty::PinOut input;
            input.name = cell.setup.inputs[k];
            input.direction = "input";
            auto arc = std::find_if(run.arcs.begin(), run.arcs.end(), [&](const PinArc& a) {
                return a.cell == c && a.pin == k && a.probed && a.capacitanceFromArc;
            });
            auto charge = cell.charges.find(input.name);
            if (arc == run.arcs.end() && charge != cell.charges.end()) {
                input.riseCapacitance = charge->second.rise;
                input.fallCapacitance = charge->second.fall;
                input.capacitance = 0.5 * (input.riseCapacitance + input.fallCapacitance);
            } else if (arc == run.arcs.end()) {
                cell.leftOut.push_back("no arc gives a capacitance for " + input.name);
            } else {
                const Point& point = run.points.at({static_cast<std::size_t>(arc - run.arcs.begin()),
                                                    arc->states[arc->capacitanceState].vector, arc->index1.front(),
                                                    arc->index2.front()});
                if (!point.ok) {
                    cell.leftOut.push_back("capacitance of " + input.name + ": " + point.message);
                } else {
                    input.riseCapacitance = point.figures.charge1 / run.corner.vdd;
                    input.fallCapacitance = -point.figures.charge2 / run.corner.vdd;
                    input.capacitance = 0.5 * (input.riseCapacitance + input.fallCapacitance);
                    if (!(input.riseCapacitance > 0.0) || !(input.fallCapacitance > 0.0))
                        cell.leftOut.push_back("capacitance of " + input.name + " is not positive");
                }
            }
            out.pins.push_back(input);
        }

        // Add the checked timing groups
        for (std::size_t g = 0; g < run.groups.size(); ++g) {
            Group& group = run.groups[g];
            const PinArc& arc = run.arcs[group.arc];
            if (arc.cell != c) continue;
            if (!arc.probed) group.leftOut.push_back("probe did not complete");
            std::vector<liberty::TableOut> tables;
            if (group.leftOut.empty()) {
                try {
                    auto values = groupTables(run, g, arc.grid1, arc.grid2);
                    for (std::size_t t = 0; t < 4; ++t) tables.push_back({kTableNames[t], arc.templateName, values[t]});
                } catch (const PointFailed& failed) {
                    group.leftOut.push_back(failed.what());
                }
            }
            if (group.leftOut.empty()) {
                std::vector<liberty::Table> written;
                for (const auto& table : tables) written.push_back(table.table);
                for (const auto& residual : residuals(written, kTableNames, offGridPoints(run, g))) {
                    residualLog << cell.setup.name << "," << arc.related << "," << group.when << "," << arc.output
                                << "," << residual.table << "," << residual.points << "," << residual.x1 << ","
                                << residual.x2 << "," << residual.interpolated << "," << residual.simulated << ","
                                << 100.0 * residual.error << "," << (residual.exceeds ? "exceeds" : "within") << "\n";
                    if (residual.points == 0) {
                        group.leftOut.push_back(residual.table + ": no simulated point off the grid checks it");
                    } else if (residual.exceeds) {
                        std::ostringstream message;
                        message << residual.table << " misses " << 100.0 * residual.error << "% at slew "
                                << residual.x1 << " s, load " << residual.x2 << " F (" << residual.interpolated
                                << " s in the table, " << residual.simulated << " s simulated)";
                        group.leftOut.push_back(message.str());
                    }
                }
            }
            if (!group.leftOut.empty()) {
                std::string reasons;
                for (const auto& reason : group.leftOut) reasons += (reasons.empty() ? "" : "; ") + reason;
                leftOut.push_back(cell.setup.name + ": " + groupLabel(run, g) + ": " + reasons);
                continue;
            }

            // Index each edge by total net capacitance
            try {
                for (std::size_t t = 0; t < 4; ++t) {
                    double offset = loadOffset(run, arc, t < 2);
                    for (double& load : tables[t].table.index2) load += offset;
                }
            } catch (const PointFailed& failed) {
                leftOut.push_back(cell.setup.name + ": " + groupLabel(run, g) + ": " + failed.what());
                continue;
            }

            liberty::TimingOut timing;
            timing.relatedPin = arc.related;
            timing.timingType = arc.kind;
            timing.when = group.when;
            std::vector<cell::SideState> covered;
            for (std::size_t s : group.covered) covered.push_back(arc.states[s]);
            timing.timingSense = cell::timingSense(covered);
            timing.tables = tables;
            output.timings.push_back(timing);

            // Set limits from the grid
            for (const auto& table : tables)
                output.maxCapacitance = std::max(output.maxCapacitance, table.table.index2.back());
            auto& related = out.pins.at(arc.pin);
            related.maxTransition = std::max(related.maxTransition, arc.grid1.back());
        }
        out.pins.push_back(output);
        unconditionalFindings(run, c);
        loadConventionFinding(run, c);

        // Write or drop the cell
        if (!cell.leftOut.empty()) {
            std::string reasons;
            for (const auto& reason : cell.leftOut) reasons += (reasons.empty() ? "" : "; ") + reason;
            leftOut.push_back(cell.setup.name + ": " + reasons);
            continue;
        }
        writeWhole((fs::path(folder) / "cells" / (cell.setup.name + ".lib")).string(),
                   liberty::writeCell(out, run.header, comment));
    }

    // Write the arc findings, doubling any quote inside a quoted field
    auto quoted = [](const std::string& text) {
        std::string out = "\"";
        for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
        return out + "\"";
    };
    std::ostringstream findings;
    findings << "cell,related_pin,when,finding,shipped,simulated\n";
    for (const auto& finding : run.findings)
        findings << finding.cell << "," << finding.relatedPin << "," << quoted(finding.when) << "," << finding.finding
                 << "," << quoted(finding.shipped) << "," << quoted(finding.simulated) << "\n";
    writeWhole((fs::path(folder) / "arc_findings.csv").string(), findings.str());
    return leftOut;
}

}  // namespace cevtqa::characterise
