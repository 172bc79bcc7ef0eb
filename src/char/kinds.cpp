// Timing-group kinds and the code that measures them
#include "char/kinds.h"

#include <map>

#include "char/arc_deck.h"
#include "char/control_deck.h"
#include "spice/deck.h"

namespace cevtqa::characterise {

namespace {

// Control states keep the sense of the enabling edge; disable states flip it
bool enablesHigh(const PinArc& arc, std::uint32_t side) {
    bool positive = stateOf(arc, side).sense == cell::Sense::Positive;
    return arc.kind == "three_state_disable" ? !positive : positive;
}

}  // namespace

bool drivesHigh(const Run& run, const PinArc& arc, std::uint32_t side) {
    std::uint32_t enabling = enablesHigh(arc, side) ? side | (1u << arc.pin) : side;
    return run.cells[arc.cell].dc.table.at(enabling) == cell::Level::High;
}

// The control's edge in the deck: to the enabling level for enable, away from it for disable
bool controlRises(const PinArc& arc, std::uint32_t side) {
    bool high = enablesHigh(arc, side);
    return arc.kind == "three_state_enable" ? high : !high;
}

namespace {

// Planned side-pin levels
std::vector<std::pair<std::string, double>> sideLevels(const Run& run, const PinArc& arc, std::uint32_t side) {
    const auto& inputs = run.cells[arc.cell].setup.inputs;
    std::vector<std::pair<std::string, double>> levels;
    for (std::size_t k = 0; k < inputs.size(); ++k)
        if (k != arc.pin)
            levels.push_back({"side_" + spice::nodeName(inputs[k]), (side >> k) & 1u ? run.corner.vdd : 0.0});
    return levels;
}

std::string sessionName(const Run& run, const PinArc& arc, const std::string& kind, int part) {
    return run.cells[arc.cell].setup.name + "_" + arc.related + kind + "_" + run.corner.name + "_" + std::to_string(part);
}

spice::Session renderCombinational(const Run& run, std::size_t arcIndex, const std::vector<PointKey>& keys, int part) {
    const PinArc& arc = run.arcs[arcIndex];
    const Cell& cell = run.cells[arc.cell];
    std::vector<ArcDeckPoint> points;
    for (const auto& key : keys)
        points.push_back({key.slew, key.load, key.side, outputStartsHigh(run, arc, key.side), run.points.at(key).window});
    return arcSession(cell.setup, arc.pin, run.corner, run.header, points, sessionName(run, arc, "", part));
}

PointVerdict judgeCombinational(const Run& run, const PointKey& key, const Point& point,
                                const spice::PointOutput& output) {
    const PinArc& arc = run.arcs[key.arc];
    Planned planned{run.corner.vdd,
                    outputStartsHigh(run, arc, key.side),
                    run.header.slewDerate,
                    key.slew * run.header.slewDerate,
                    key.load,
                    point.window.stop,
                    sideLevels(run, arc, key.side),
                    point.window.second};
    return judgeArcPoint(output, planned);
}

// Edge 1 follows the rising input, so it rises when the output starts low
EdgeValue edgeCombinational(const Run& run, const PinArc& arc, std::uint32_t side, const ArcFigures& figures,
                            bool risingOutput) {
    bool firstEdge = (risingOutput != outputStartsHigh(run, arc, side));
    return firstEdge ? EdgeValue{figures.delay1, figures.slew1} : EdgeValue{figures.delay2, figures.slew2};
}

bool givesBoth(const Run&, const PinArc&, std::uint32_t, bool) { return true; }

ControlDeckPoint controlPoint(const Run& run, const PinArc& arc, const PointKey& key) {
    return {key.slew, key.load, key.side, controlRises(arc, key.side), drivesHigh(run, arc, key.side),
            run.points.at(key).window};
}

// Render a control session with the deck of the arc's kind
spice::Session renderControl(const Run& run, std::size_t arcIndex, const std::vector<PointKey>& keys, int part) {
    const PinArc& arc = run.arcs[arcIndex];
    bool enable = arc.kind == "three_state_enable";
    std::vector<ControlDeckPoint> points;
    for (const auto& key : keys) points.push_back(controlPoint(run, arc, key));
    auto session = enable ? enableSession : disableSession;
    return session(run.cells[arc.cell].setup, arc.pin, run.corner, run.header, points,
                   sessionName(run, arc, enable ? "_enable" : "_disable", part));
}

PlannedEdge plannedEdge(const Run& run, const PointKey& key, const Point& point) {
    const PinArc& arc = run.arcs[key.arc];
    bool high = drivesHigh(run, arc, key.side);
    double vdd = run.corner.vdd;
    return {vdd,
            high ? 0.0 : vdd,
            high ? vdd : 0.0,
            run.header.slewDerate,
            key.slew * run.header.slewDerate,
            key.load,
            controlRises(arc, key.side) ? point.window.second : point.window.stop,
            sideLevels(run, arc, key.side)};
}

PointVerdict judgeEnable(const Run& run, const PointKey& key, const Point& point, const spice::PointOutput& output) {
    return judgeEnablePoint(output, plannedEdge(run, key, point));
}

PointVerdict judgeDisable(const Run& run, const PointKey& key, const Point& point, const spice::PointOutput& output) {
    return judgeDisablePoint(output, plannedEdge(run, key, point));
}

EdgeValue edgeOne(const Run&, const PinArc&, std::uint32_t, const ArcFigures& figures, bool) {
    return {figures.delay1, figures.slew1};
}

// Enable rise ends high; disable rise (0 to Z) starts low
bool givesEnable(const Run& run, const PinArc& arc, std::uint32_t side, bool risingOutput) {
    return drivesHigh(run, arc, side) == risingOutput;
}

bool givesDisable(const Run& run, const PinArc& arc, std::uint32_t side, bool risingOutput) {
    return drivesHigh(run, arc, side) != risingOutput;
}

const std::map<std::string, ArcKind>& kinds() {
    static const std::map<std::string, ArcKind> table = {
        {"combinational",
         {"combinational", false, cell::sensitizingStates, givesBoth, renderCombinational, judgeCombinational,
          edgeCombinational}},
        {"three_state_enable",
         {"three_state_enable", false, cell::controlStates, givesEnable, renderControl, judgeEnable, edgeOne}},
        {"three_state_disable",
         {"three_state_disable", true, disableStates, givesDisable, renderControl, judgeDisable, edgeOne}},
    };
    return table;
}

}  // namespace

std::vector<cell::SideState> disableStates(const cell::TruthTable& table, std::size_t pin) {
    auto states = cell::controlStates(table, pin);
    for (auto& state : states)
        state.sense = state.sense == cell::Sense::Positive ? cell::Sense::Negative : cell::Sense::Positive;
    return states;
}

const ArcKind* arcKind(const std::string& timingType) {
    auto found = kinds().find(timingType.empty() ? "combinational" : timingType);
    return found == kinds().end() ? nullptr : &found->second;
}

}  // namespace cevtqa::characterise
