// Arc transient decks
#pragma once

#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

#include "char/dc.h"
#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace cevtqa::characterise {

struct ArcDeckPoint {
    double slew = 0.0;  // table slew; the ramps follow from the thresholds and derate
    double load = 0.0;
    std::uint32_t side = 0;  // levels of the side pins, bit k is input k
    bool outputStartsHigh = false;
    Window window;
    double temperature = NAN;  // C; NaN runs the point at the corner's temperature
};

// Held side pins of a deck with their read-back fields
struct SideBlock {
    spice::LevelSources sources;
    std::string read, echo;
};
SideBlock sideBlock(const std::vector<std::string>& nodes);

// Session for one related pin
spice::Session arcSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                          const liberty::Header& header, const std::vector<ArcDeckPoint>& points,
                          const std::string& name);

}  // namespace cevtqa::characterise
