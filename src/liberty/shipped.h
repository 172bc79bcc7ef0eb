// Cells, pins and timing groups of a shipped library
#pragma once

#include <string>
#include <vector>

#include "liberty/header.h"
#include "liberty/table.h"
#include "liberty/tree.h"

namespace cevtqa::liberty {

// kind is the group type: cell_rise, rise_transition, cell_fall, fall_transition, ...
// The table's own index_1 and index_2 win over its template's; all in SI
struct ShippedTable {
    std::string kind;
    std::string templateName;
    Table table;
    int line = 0;
};

struct ShippedTiming {
    std::string relatedPin;
    std::string timingSense;  // empty when absent
    std::string timingType;   // combinational when absent
    std::string when;         // empty when absent
    std::vector<ShippedTable> tables;
};

struct ShippedPin {
    std::string name;
    std::string direction;
    std::string function;
    std::string threeState;
    double capacitance = 0.0;  // farads, 0 when absent
    double riseCapacitance = 0.0;
    double fallCapacitance = 0.0;
    std::vector<ShippedTiming> timings;
};

struct ShippedLeakage {
    std::string when;
    double value = 0.0;  // watts
};

struct ShippedCell {
    std::string name;
    double area = 0.0;
    std::vector<ShippedPin> pins;
    std::vector<ShippedLeakage> leakage;
};

// Throws Error when the cell is missing or a table is garbled
ShippedCell readCell(const Group& library, const Header& header, const std::string& cell);

}  // namespace cevtqa::liberty
