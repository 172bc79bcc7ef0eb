// Timing-group kinds and the code that measures them
#include "char/kinds.h"

#include <map>

#include "char/arc_deck.h"
#include "spice/deck.h"

namespace cevtqa::characterise {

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

spice::Session renderCombinational(const Run& run, std::size_t arcIndex, const std::vector<PointKey>& keys, int part) {
    const PinArc& arc = run.arcs[arcIndex];
    const Cell& cell = run.cells[arc.cell];
    std::vector<ArcDeckPoint> points;
    for (const auto& key : keys)
        points.push_back({key.slew, key.load, key.side, outputStartsHigh(run, arc, key.side), run.points.at(key).window});
    std::string name = cell.setup.name + "_" + arc.related + "_" + run.corner.name + "_" + std::to_string(part);
    return arcSession(cell.setup, arc.pin, run.corner, run.header, points, name);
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

const std::map<std::string, ArcKind>& kinds() {
    static const std::map<std::string, ArcKind> table = {
        {"combinational", {"combinational", renderCombinational, judgeCombinational, edgeCombinational}},
    };
    return table;
}

}  // namespace

const ArcKind* arcKind(const std::string& timingType) {
    auto found = kinds().find(timingType.empty() ? "combinational" : timingType);
    return found == kinds().end() ? nullptr : &found->second;
}

}  // namespace cevtqa::characterise
