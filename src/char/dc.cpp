// Operating points
#include "char/dc.h"

#include <algorithm>
#include <cstdint>
#include <sstream>
#include <stdexcept>

#include "spice/deck.h"

namespace cevtqa::characterise {

using spice::nodeName;

CellSetup cellSetup(const kit::Kit& kit, const liberty::ShippedCell& shipped) {
    CellSetup cell;
    cell.name = shipped.name;
    cell.ports = kit::subcircuitPorts(kit.netlist, shipped.name);
    cell.area = kit::lefArea(kit.lef, shipped.name);

    // Sort the signal ports by their shipped direction; supplies have no pin
    std::size_t pins = 0;
    for (const auto& port : cell.ports) {
        auto pin = std::find_if(shipped.pins.begin(), shipped.pins.end(),
                                [&](const liberty::ShippedPin& p) { return p.name == port; });
        if (pin == shipped.pins.end()) continue;
        ++pins;
        if (pin->direction == "input") {
            cell.inputs.push_back(port);
        } else if (pin->direction == "output") {
            if (!cell.output.empty()) throw std::runtime_error(shipped.name + " has more than one output");
            cell.output = port;
        } else {
            throw std::runtime_error(shipped.name + " pin " + port + ": direction '" + pin->direction +
                                     "' is not supported");
        }
    }
    if (pins != shipped.pins.size())
        throw std::runtime_error(shipped.name + " has shipped pins that are not subcircuit ports");
    if (cell.output.empty()) throw std::runtime_error(shipped.name + " has no output pin");
    return cell;
}

spice::Session dcSession(const CellSetup& cell, const kit::Corner& corner, const std::vector<double>& temperatures) {
    std::uint32_t count = 1u << cell.inputs.size();
    std::vector<double> temps = temperatures.empty() ? std::vector<double>{corner.temperature} : temperatures;
    std::vector<double> pointTemps;
    for (double temp : temps) pointTemps.insert(pointTemps.end(), count, spice::deckTemperature(temp));
    std::ostringstream vectors, lets, echo;
    vectors << spice::vectorLines("p_temp", pointTemps);
    std::vector<std::string> nodes;

    // Per-vector levels and currents of every input
    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        std::string node = nodeName(cell.inputs[k]);
        nodes.push_back(node);
        std::vector<double> levels;
        for (std::size_t temp = 0; temp < temps.size(); ++temp)
            for (std::uint32_t vector = 0; vector < count; ++vector)
                levels.push_back((vector >> k) & 1u ? corner.vdd : 0.0);
        vectors << spice::vectorLines("p_" + node, levels);
        lets << "  let i_" << node << " = i(vin_" << node << ")\n";
        echo << " i_" << node << "=$&i_" << node;
    }
    lets << "  let o_out = v(" << nodeName(cell.output) << ")\n";
    lets << "  let i_held = i(vheld)\n";
    lets << "  let i_vdd = i(vdd)";
    auto inputs = spice::levelSources(nodes, "vin_");

    // Second copy on its own nodes and sources, so its currents stay out of the leakage
    std::ostringstream held;
    std::string ports;
    for (const auto& port : cell.ports) {
        std::string node = nodeName(port);
        ports += (ports.empty() ? "" : " ") + (node == "0" ? node : node + "_held");
    }
    held << "vheld_vdd vdd_held 0 {vdd}\n";
    for (const auto& node : nodes) held << "vheld_" << node << " " << node << "_held 0 {lvl_" << node << "}\n";
    held << "vheld " << nodeName(cell.output) << "_held 0 {vdd/2}\n";
    held << "xheld " << ports << " " << cell.name;

    auto fields = spice::cornerFields(corner);
    fields.insert({{"CELL", cell.name},
                   {"INPUT_PARAMS", inputs.params},
                   {"INPUT_SOURCES", inputs.sources},
                   {"HELD", held.str()},
                   {"PORTS", spice::portNodes(cell.ports)},
                   {"VECTORS", vectors.str()},
                   {"COUNT", std::to_string(pointTemps.size())},
                   {"INPUT_ALTER", inputs.alter},
                   {"OP_LETS", lets.str()},
                   {"ECHO", "out=$&o_out i_held=$&i_held i_vdd=$&i_vdd" + echo.str()}});
    std::string deck = spice::render(spice::loadTemplate("dc"), fields);
    return spice::Session{cell.name + "_" + corner.name + "_dc", deck, static_cast<int>(pointTemps.size())};
}

double sourcePower(const CellSetup& cell, double vdd, std::uint32_t vector, const spice::PointOutput& point,
                   const std::string& where) {
    auto need = [&](const std::string& name) {
        auto field = point.fields.find(name);
        if (field == point.fields.end() || !field->second) throw std::runtime_error(where + " has no " + name);
        return *field->second;
    };
    double power = -vdd * need("i_vdd");
    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        double level = (vector >> k) & 1u ? vdd : 0.0;
        power -= level * need("i_" + nodeName(cell.inputs[k]));
    }
    return power;
}

DcResult readDc(const CellSetup& cell, const kit::Corner& corner, const spice::SessionResult& result) {
    if (!result.ok) throw std::runtime_error(cell.name + " operating points failed: " + result.message);
    DcResult dc;
    dc.table.inputs = cell.inputs;
    std::uint32_t count = 1u << cell.inputs.size();
    std::vector<double> volts;
    for (std::uint32_t vector = 0; vector < count; ++vector) {
        const auto& point = result.points.at(vector);
        auto need = [&](const std::string& name) {
            auto value = point.get(name);
            if (!value) throw std::runtime_error(cell.name + " operating point " + std::to_string(vector) +
                                                 " has no " + name);
            return *value;
        };

        // Keep the output level and held current, and add up the power of every source
        volts.push_back(need("out"));
        dc.heldCurrents.push_back(need("i_held"));
        dc.leakage.push_back(sourcePower(cell, corner.vdd, vector, point,
                                         cell.name + " operating point " + std::to_string(vector)));
    }
    dc.table.outputs = cell::judgeLevels(volts, dc.heldCurrents, corner.vdd);
    return dc;
}

}  // namespace cevtqa::characterise
