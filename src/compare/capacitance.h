// Written pin capacitance beside its spread over the measured states
#pragma once

#include <string>
#include <vector>

#include "compare/library.h"

namespace cevtqa::compare {

// One state's charge over swing, as characterise wrote it to pin_capacitance.csv
struct StateCapacitance {
    std::string cell, pin, source, state;
    double rise = 0.0, fall = 0.0;  // farads
};

// Throws std::runtime_error naming the file and line on a missing file, a wrong header, a garbled row
// or a state that failed or did not run
std::vector<StateCapacitance> readPinCapacitance(const std::string& path);

struct PinSpread {
    std::string cell, pin;
    std::size_t states = 0;
    double writtenRise = 0.0, writtenFall = 0.0;
    double leastRise = 0.0, mostRise = 0.0, leastFall = 0.0, mostFall = 0.0;
};

// Every input pin of the written cells, and every three-state output, against its states, each state
// taken from the first row that names it; throws on a written pin with no state
std::vector<PinSpread> pinSpreads(const Library& written, const std::vector<StateCapacitance>& states);

}  // namespace cevtqa::compare
