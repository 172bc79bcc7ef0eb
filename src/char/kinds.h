// Timing-group kinds and the code that measures them
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "char/flow.h"
#include "spice/output.h"

namespace cevtqa::characterise {

struct ArcKind {
    std::string timingType;
    bool loadless = false;  // values do not depend on the load
    std::function<std::vector<cell::SideState>(const cell::TruthTable&, std::size_t pin)> states;
    std::function<bool(const Run&, const PinArc&, std::uint32_t side, bool risingOutput)> gives;
    std::function<spice::Session(const Run&, std::size_t arc, const std::vector<PointKey>&, int part)> render;
    std::function<PointVerdict(const Run&, const PointKey&, const Point&, const spice::PointOutput&)> judge;
    std::function<EdgeValue(const Run&, const PinArc&, std::uint32_t side, const ArcFigures&, bool risingOutput)> edge;
};

// Look up a timing_type
const ArcKind* arcKind(const std::string& timingType);

// The control's edge of an enable or disable point, and whether the enabled output drives high
bool controlRises(const PinArc& arc, std::uint32_t side);
bool drivesHigh(const Run& run, const PinArc& arc, std::uint32_t side);

// Disable states: the control states with the sense of the disabling edge
std::vector<cell::SideState> disableStates(const cell::TruthTable& table, std::size_t pin);

}  // namespace cevtqa::characterise
