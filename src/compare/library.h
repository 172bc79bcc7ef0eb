// Libraries read for comparison
#pragma once

#include <string>
#include <vector>

#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/table.h"

namespace cevtqa::compare {

// One corner's library, shipped or written, with the named cells in SI
struct Library {
    std::string corner;
    std::string path;
    liberty::Header header;
    std::vector<liberty::ShippedCell> cells;

    const liberty::ShippedCell* cell(const std::string& name) const;  // nullptr when missing
};

// Every cell of the file when cells is empty. Throws liberty::Error on a file that can't be read or a
// cell that is missing
Library readLibrary(const std::string& path, const std::string& corner, const std::vector<std::string>& cells);

// Timing group of a pin with the same related pin, timing type and when; nullptr when none
const liberty::ShippedTiming* matchingTiming(const liberty::ShippedPin& pin, const liberty::ShippedTiming& timing);

// Input pins of a cell in pin order
std::vector<std::string> inputPins(const liberty::ShippedCell& cell);

// Pin by name; nullptr when missing
const liberty::ShippedPin* findPin(const liberty::ShippedCell& cell, const std::string& name);

// Table of a timing group by kind (cell_rise, ...); nullptr when missing
const liberty::ShippedTable* findTable(const liberty::ShippedTiming& timing, const std::string& kind);

// Output edge of a table kind: cell_rise and rise_transition rise, cell_fall and fall_transition fall
bool risingTable(const std::string& kind);

// Own capacitance of a three-state output for a table's edge, 0 for other pins
double ownCapacitance(const liberty::ShippedPin& pin, const std::string& kind);

}  // namespace cevtqa::compare
