// Pin capacitance at every measured state
#include <filesystem>
#include <sstream>

#include "char/flow.h"

namespace cevtqa::characterise {

void writePinCapacitance(const Run& run, const std::string& folder) {
    std::ostringstream csv;
    csv.precision(6);
    csv << "cell,pin,source,state,rise_f,fall_f,status\n";
    const double vdd = run.corner.vdd;

    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        const Cell& cell = run.cells[c];
        const auto& inputs = cell.setup.inputs;

        // Inputs whose capacitance comes from an arc: the arc's first point of every sensitizing state
        for (std::size_t a = 0; a < run.arcs.size(); ++a) {
            const PinArc& arc = run.arcs[a];
            if (arc.cell != c || !arc.capacitanceFromArc || arc.index1.empty() || arc.index2.empty()) continue;
            for (const auto& state : arc.states) {
                csv << cell.setup.name << "," << arc.related << ",arc," << cell::sideExpression(inputs, state) << ",";
                auto point = run.points.find(keyOf(run, a, state.vector, arc.index1.front(), arc.index2.front()));
                if (point == run.points.end() || !point->second.done)
                    csv << ",,not run\n";
                else if (!point->second.ok)
                    csv << ",,failed\n";
                else
                    csv << point->second.figures.charge1 / vdd << "," << -point->second.figures.charge2 / vdd << ",ok\n";
            }
        }

        // Pins of the charge deck: every state it measured
        for (const auto& [pin, states] : cell.chargeStates)
            for (const auto& state : states)
                csv << cell.setup.name << "," << pin << ",charge," << cell::stateExpression(inputs, state.vector) << ","
                    << state.charge.rise << "," << state.charge.fall << ",ok\n";
    }
    writeWhole((std::filesystem::path(folder) / "pin_capacitance.csv").string(), csv.str());
}

}  // namespace cevtqa::characterise
