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
    std::function<spice::Session(const Run&, std::size_t arc, const std::vector<PointKey>&, int part)> render;
    std::function<PointVerdict(const Run&, const PointKey&, const Point&, const spice::PointOutput&)> judge;
    std::function<EdgeValue(const Run&, const PinArc&, std::uint32_t side, const ArcFigures&, bool risingOutput)> edge;
};

// Look up a timing_type
const ArcKind* arcKind(const std::string& timingType);

}  // namespace cevtqa::characterise
