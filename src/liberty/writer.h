// Liberty writer for cevtqa corners
#pragma once

#include <string>
#include <vector>

#include "liberty/header.h"
#include "liberty/table.h"

namespace cevtqa::liberty {

// Values in SI; the writer converts them to the header's units
struct TableOut {
    std::string kind;          // cell_rise, rise_transition, cell_fall, fall_transition
    std::string templateName;  // a template of the header
    Table table;               // index1 in seconds, index2 in farads, values in seconds
};

struct TimingOut {
    std::string relatedPin;
    std::string timingSense;
    std::string when;  // empty for an unconditional group
    std::vector<TableOut> tables;
    std::string timingType = "combinational";
};

struct PinOut {
    std::string name;
    std::string direction;  // input or output
    std::string function;   // outputs only
    double capacitance = 0.0;
    double riseCapacitance = 0.0;
    double fallCapacitance = 0.0;
    double maxTransition = 0.0;   // inputs: the largest characterised slew, 0 for none
    double maxCapacitance = 0.0;  // outputs: the largest characterised load, 0 for none
    std::vector<TimingOut> timings;
    std::string threeState;  // outputs that float; empty otherwise
};

struct LeakageOut {
    std::string when;
    double watts = 0.0;
};

struct CellOut {
    std::string name;
    double area = 0.0;  // square micrometres
    double cellLeakage = 0.0;
    std::vector<LeakageOut> leakage;
    std::vector<PinOut> pins;
};

// Header of a corner's library, repeating the shipped units, thresholds, derate, operating
// conditions and templates; ends open, because make appends the cells and the closing brace.
std::string writeHeader(const Header& shipped, const std::string& libraryName, const std::string& comment);

// One cell group, in the units of header
std::string writeCell(const CellOut& cell, const Header& header, const std::string& comment);

}  // namespace cevtqa::liberty
