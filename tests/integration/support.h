// Shared set-up of the integration tests
#pragma once

#include <algorithm>
#include <string>
#include <vector>

#include "char/arc_deck.h"
#include "char/dc.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"

namespace testing_support {

cevtqa::kit::Kit openKit();
cevtqa::characterise::CellSetup nand3(const cevtqa::kit::Kit& kit);
cevtqa::characterise::CellSetup inv8(const cevtqa::kit::Kit& kit);

// Any cell with one output: inputs and output from the shipped pin directions, in netlist port order
cevtqa::characterise::CellSetup cellSetup(const cevtqa::kit::Kit& kit, const cevtqa::liberty::Group& library,
                                          const std::string& name);

cevtqa::liberty::Header shippedHeader(const cevtqa::kit::Kit& kit, const std::string& corner);

// One point with a generous window
std::vector<cevtqa::characterise::ArcDeckPoint> onePoint(const cevtqa::liberty::Header& header, double slew,
                                                         double load, std::uint32_t side, bool outputStartsHigh);

// Fresh folder under the build tree
std::string runFolder(const std::string& name);

// Written library of typ_1p20V_25C: CEVTQA_WRITTEN_LIBRARY when set, else the committed one
std::string writtenLibrary();

// Written library of a named corner: CEVTQA_WRITTEN_LIBRARY_ and the corner's name in capitals (for example
// CEVTQA_WRITTEN_LIBRARY_SLOW_1P08V_125C) when set, else the committed one
std::string writtenLibrary(const std::string& corner);

// CPU seconds of the finished child processes, ngspice's among them
double childSeconds();

// Disable of sg13g2_ebufn_4 timed by the gate that switches its stack and by the stack's inner node
struct GateTiming {
    double switchLevel = 0.0;  // TE_B at which |I(Z)| is down to 10% of its enabled value
    double gateLevel = 0.0;    // gate of the switching device at that TE_B
    double delay = 0.0;        // TE_B's input threshold to the gate reaching gateLevel
    double innerLevel = 0.0;   // inner node of the stack at that TE_B (net22 for A low, net24 for A high)
    double innerDelay = 0.0;   // TE_B's input threshold to the inner node's last crossing of innerLevel
    double currentFall = 0.0;  // Z's current between its last falls through the slew thresholds' shares

    // The inner node keeps feeding Z through the on device after the switching device is off
    double reference() const { return std::max(delay, innerDelay); }
};

// A static TE_B sweep finds the gate level and the inner node level at 10% of Z's current (net21 and net22
// for A low, TE_B and net24 for A high); a transient times both from TE_B's threshold. Throws
// std::runtime_error on a failed run or a missing measure.
GateTiming gateTimedDelay(const cevtqa::kit::Kit& kit, const cevtqa::kit::Corner& corner,
                          const cevtqa::liberty::Header& header, double slew, bool dataHigh, double settle, double step,
                          const std::string& folder);

// Table of one kind (cell_rise, rise_transition, ...) of a timing group; throws when it has none
const cevtqa::liberty::Table& timingTable(const cevtqa::liberty::ShippedTiming& timing, const std::string& kind);

}  // namespace testing_support
