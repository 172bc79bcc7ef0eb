// Three-state control and pin charge decks
#include "char/control_deck.h"

#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

#include "char/arc_deck.h"
#include "spice/deck.h"

namespace cevtqa::characterise {

using spice::nodeName;
using spice::number;

namespace {

std::string vectorText(const std::map<std::string, std::vector<double>>& vectors) {
    std::string text;
    for (const auto& [vector, values] : vectors) text += spice::vectorLines(vector, values);
    return text;
}

// Fill the side-pin levels of a point
void addSides(std::map<std::string, std::vector<double>>& vectors, const CellSetup& cell, std::size_t skip,
              std::uint32_t side, double vdd) {
    for (std::size_t k = 0; k < cell.inputs.size(); ++k)
        if (k != skip) vectors["p_" + nodeName(cell.inputs[k])].push_back((side >> k) & 1u ? vdd : 0.0);
}

std::vector<std::string> sideNodes(const CellSetup& cell, std::size_t skip) {
    std::vector<std::string> nodes;
    for (std::size_t k = 0; k < cell.inputs.size(); ++k)
        if (k != skip) nodes.push_back(nodeName(cell.inputs[k]));
    return nodes;
}

// Control ramp fields of a point
void addControl(std::map<std::string, std::vector<double>>& vectors, const ControlDeckPoint& point,
                const liberty::Header& header, double vdd) {
    const auto& t = header.thresholds;
    bool rises = point.controlRises;
    vectors["p_ramp"].push_back(rises ? fullRamp(point.slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate)
                                      : fullRamp(point.slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate));
    vectors["p_v0"].push_back(rises ? 0.0 : vdd);
    vectors["p_v1"].push_back(rises ? vdd : 0.0);
    vectors["p_ta"].push_back(point.window.start);
    vectors["p_tc"].push_back(rises ? point.window.second : point.window.stop);
    vectors["p_step"].push_back(point.window.step);
    vectors["p_in1"].push_back((rises ? t.inputRise : t.inputFall) * vdd);
    vectors["p_r1a"].push_back((rises ? t.slewLowerRise : t.slewUpperFall) * vdd);
    vectors["p_r1b"].push_back((rises ? t.slewUpperRise : t.slewLowerFall) * vdd);
}

std::map<std::string, std::string> commonFields(const CellSetup& cell, const kit::Corner& corner,
                                                const SideBlock& sides, std::size_t points) {
    auto fields = spice::cornerFields(corner);
    fields.insert({{"CELL", cell.name},
                   {"SIDE_PARAMS", sides.sources.params},
                   {"SIDE_SOURCES", sides.sources.sources},
                   {"PORTS", spice::portNodes(cell.ports)},
                   {"COUNT", std::to_string(points)},
                   {"SIDE_ALTER", sides.sources.alter},
                   {"SIDE_READ", sides.read},
                   {"SIDE_ECHO", sides.echo}});
    return fields;
}

// Control session of either kind; enable points also set their load and the output's start
spice::Session controlSession(const std::string& kind, const CellSetup& cell, std::size_t pin,
                              const kit::Corner& corner, const liberty::Header& header,
                              const std::vector<ControlDeckPoint>& points, const std::string& name) {
    const auto& t = header.thresholds;
    double vdd = corner.vdd;
    bool enable = kind == "enable";
    std::map<std::string, std::vector<double>> vectors;
    for (const auto& point : points) {
        addControl(vectors, point, header, vdd);
        addSides(vectors, cell, pin, point.side, vdd);
        vectors["p_temp"].push_back(
            spice::deckTemperature(std::isnan(point.temperature) ? corner.temperature : point.temperature));
        if (!enable) continue;
        bool rises = point.outputRises;
        vectors["p_load"].push_back(point.load);
        vectors["p_zstart"].push_back(rises ? 0.0 : vdd);
        vectors["p_out1"].push_back((rises ? t.outputRise : t.outputFall) * vdd);
        vectors["p_s1a"].push_back((rises ? t.slewLowerRise : t.slewUpperFall) * vdd);
        vectors["p_s1b"].push_back((rises ? t.slewUpperRise : t.slewLowerFall) * vdd);
    }
    auto sides = sideBlock(sideNodes(cell, pin));
    auto fields = commonFields(cell, corner, sides, points.size());
    fields["RELATED"] = nodeName(cell.inputs.at(pin));
    fields["OUTPUT"] = nodeName(cell.output);
    fields["VECTORS"] = vectorText(vectors);

    // Slew thresholds of a falling edge, applied to the disable current's share
    if (!enable) {
        fields["SHARE_UPPER"] = number(t.slewUpperFall);
        fields["SHARE_LOWER"] = number(t.slewLowerFall);
    }
    std::string deck = spice::render(spice::loadTemplate(kind), fields);
    return spice::Session{name, deck, static_cast<int>(points.size())};
}

}  // namespace

spice::Session enableSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                             const liberty::Header& header, const std::vector<ControlDeckPoint>& points,
                             const std::string& name) {
    return controlSession("enable", cell, pin, corner, header, points, name);
}

spice::Session disableSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                              const liberty::Header& header, const std::vector<ControlDeckPoint>& points,
                              const std::string& name) {
    return controlSession("disable", cell, pin, corner, header, points, name);
}

spice::Session chargeSession(const CellSetup& cell, const std::string& driven, const kit::Corner& corner,
                             const liberty::Header& header, const std::vector<ChargeDeckPoint>& points,
                             const std::string& name) {
    const auto& t = header.thresholds;
    double vdd = corner.vdd;
    bool output = driven == cell.output;
    std::size_t skip = cell.inputs.size();
    if (!output) {
        for (std::size_t k = 0; k < cell.inputs.size(); ++k)
            if (cell.inputs[k] == driven) skip = k;
        if (skip == cell.inputs.size()) throw std::invalid_argument(cell.name + " has no pin " + driven);
    }

    std::map<std::string, std::vector<double>> vectors;
    for (const auto& point : points) {
        vectors["p_ramp"].push_back(fullRamp(point.slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate));
        vectors["p_rampf"].push_back(fullRamp(point.slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate));
        vectors["p_temp"].push_back(spice::deckTemperature(corner.temperature));
        vectors["p_ta"].push_back(point.window.start);
        vectors["p_tb"].push_back(point.window.second);
        vectors["p_tc"].push_back(point.window.stop);
        vectors["p_step"].push_back(point.window.step);
        vectors["p_r1a"].push_back(t.slewLowerRise * vdd);
        vectors["p_r1b"].push_back(t.slewUpperRise * vdd);
        vectors["p_r2a"].push_back(t.slewUpperFall * vdd);
        vectors["p_r2b"].push_back(t.slewLowerFall * vdd);
        addSides(vectors, cell, skip, point.side, vdd);
    }
    if (!output && !points.empty()) {
        for (const auto& point : points)
            if (point.load != points.front().load)
                throw std::invalid_argument("a charge session holds one output load");
    }
    auto sides = sideBlock(sideNodes(cell, skip));
    auto fields = commonFields(cell, corner, sides, points.size());
    fields["DRIVEN"] = nodeName(driven);
    fields["VECTORS"] = vectorText(vectors);
    fields["LOAD"] = output || points.empty() ? "" : "cload " + nodeName(cell.output) + " 0 " + number(points.front().load);
    std::string deck = spice::render(spice::loadTemplate("charge"), fields);
    return spice::Session{name, deck, static_cast<int>(points.size())};
}

}  // namespace cevtqa::characterise
