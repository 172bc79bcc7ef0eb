// Arc transient decks
#include "char/arc_deck.h"

#include <cmath>
#include <map>
#include <sstream>

#include "spice/deck.h"

namespace cevtqa::characterise {

using spice::nodeName;

SideBlock sideBlock(const std::vector<std::string>& nodes) {
    SideBlock block;
    std::ostringstream read, echo;
    for (const auto& node : nodes) {
        read << "  let side_" << node << " = v(" << node << ")[0]\n";
        echo << " side_" << node << "=$&side_" << node;
    }
    block.sources = spice::levelSources(nodes, "vside_");
    block.read = read.str();
    block.echo = echo.str();
    return block;
}

spice::Session arcSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                          const liberty::Header& header, const std::vector<ArcDeckPoint>& points,
                          const std::string& name) {
    const auto& t = header.thresholds;
    double vdd = corner.vdd;

    // Collect the side pins
    std::vector<std::size_t> sides;
    for (std::size_t k = 0; k < cell.inputs.size(); ++k)
        if (k != pin) sides.push_back(k);

    // Fill the per-point vectors
    std::map<std::string, std::vector<double>> vectors;
    for (const auto& point : points) {
        vectors["p_ramp"].push_back(fullRamp(point.slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate));
        vectors["p_rampf"].push_back(fullRamp(point.slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate));
        vectors["p_load"].push_back(point.load);
        vectors["p_temp"].push_back(
            spice::deckTemperature(std::isnan(point.temperature) ? corner.temperature : point.temperature));
        vectors["p_ta"].push_back(point.window.start);
        vectors["p_tb"].push_back(point.window.second);
        vectors["p_tc"].push_back(point.window.stop);
        vectors["p_step"].push_back(point.window.step);
        vectors["p_in1"].push_back(t.inputRise * vdd);
        vectors["p_in2"].push_back(t.inputFall * vdd);
        vectors["p_r1a"].push_back(t.slewLowerRise * vdd);
        vectors["p_r1b"].push_back(t.slewUpperRise * vdd);
        vectors["p_r2a"].push_back(t.slewUpperFall * vdd);
        vectors["p_r2b"].push_back(t.slewLowerFall * vdd);

        // Edge 1 falls when the output starts high
        bool high = point.outputStartsHigh;
        vectors["p_out1"].push_back((high ? t.outputFall : t.outputRise) * vdd);
        vectors["p_s1a"].push_back((high ? t.slewUpperFall : t.slewLowerRise) * vdd);
        vectors["p_s1b"].push_back((high ? t.slewLowerFall : t.slewUpperRise) * vdd);
        vectors["p_out2"].push_back((high ? t.outputRise : t.outputFall) * vdd);
        vectors["p_s2a"].push_back((high ? t.slewLowerRise : t.slewUpperFall) * vdd);
        vectors["p_s2b"].push_back((high ? t.slewUpperRise : t.slewLowerFall) * vdd);
        for (std::size_t k : sides)
            vectors["p_" + nodeName(cell.inputs[k])].push_back((point.side >> k) & 1u ? vdd : 0.0);
    }

    // Echo the side levels
    std::vector<std::string> sideNodes;
    for (std::size_t k : sides) sideNodes.push_back(nodeName(cell.inputs[k]));
    auto block = sideBlock(sideNodes);
    std::ostringstream vectorText;
    for (const auto& [vector, values] : vectors) vectorText << spice::vectorLines(vector, values);

    // Render the deck
    auto fields = spice::cornerFields(corner);
    fields.insert({{"CELL", cell.name},
                   {"RELATED", nodeName(cell.inputs.at(pin))},
                   {"OUTPUT", nodeName(cell.output)},
                   {"SIDE_PARAMS", block.sources.params},
                   {"SIDE_SOURCES", block.sources.sources},
                   {"PORTS", spice::portNodes(cell.ports)},
                   {"VECTORS", vectorText.str()},
                   {"COUNT", std::to_string(points.size())},
                   {"SIDE_ALTER", block.sources.alter},
                   {"SIDE_READ", block.read},
                   {"SIDE_ECHO", block.echo}});
    std::string deck = spice::render(spice::loadTemplate("arc"), fields);
    return spice::Session{name, deck, static_cast<int>(points.size())};
}

}  // namespace cevtqa::characterise
