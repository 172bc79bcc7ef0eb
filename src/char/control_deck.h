// Three-state control and pin charge decks
#pragma once

#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

#include "char/dc.h"
#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "spice/session.h"

namespace cevtqa::characterise {

struct ControlDeckPoint {
    double slew = 0.0;  // table slew of the control
    double load = 0.0;  // enable only
    std::uint32_t side = 0;
    bool controlRises = false;
    bool outputRises = false;  // enable: the driven edge
    Window window;
    double temperature = NAN;  // C; NaN runs the point at the corner's temperature
};

// Enable: control to its enabling level, output starting at the other rail
spice::Session enableSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                             const liberty::Header& header, const std::vector<ControlDeckPoint>& points,
                             const std::string& name);

// Disable: control to its disabling level, output held at vdd/2
spice::Session disableSession(const CellSetup& cell, std::size_t pin, const kit::Corner& corner,
                              const liberty::Header& header, const std::vector<ControlDeckPoint>& points,
                              const std::string& name);

struct ChargeDeckPoint {
    double slew = 0.0;
    double load = 0.0;       // on the output when an input is driven
    std::uint32_t side = 0;  // levels of the inputs, bit k is input k
    Window window;
};

// Charge of a driven pin, the output among them
spice::Session chargeSession(const CellSetup& cell, const std::string& driven, const kit::Corner& corner,
                             const liberty::Header& header, const std::vector<ChargeDeckPoint>& points,
                             const std::string& name);

}  // namespace cevtqa::characterise
