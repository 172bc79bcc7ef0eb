// Operating points: truth table and leakage per full input state
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cell/logic.h"
#include "kit/kit.h"
#include "liberty/shipped.h"
#include "spice/session.h"

namespace cevtqa::characterise {

// Cell for the decks
struct CellSetup {
    std::string name;
    std::vector<std::string> ports;   // subcircuit order
    std::vector<std::string> inputs;  // truth-table order (bit k is inputs[k])
    std::string output;
    double area = 0.0;
};

struct DcResult {
    cell::TruthTable table;
    std::vector<double> leakage;       // watts per input vector, from every source
    std::vector<double> heldCurrents;  // amperes into the output held at vdd/2, per vector
};

// Ports from the netlist, inputs and the output from the shipped pin directions, area from the LEF
CellSetup cellSetup(const kit::Kit& kit, const liberty::ShippedCell& shipped);

// Every input vector at each temperature, vectors innermost; no temperatures runs the corner's
spice::Session dcSession(const CellSetup& cell, const kit::Corner& corner, const std::vector<double>& temperatures = {});

// Power of every source at one operating point of a vector; throws naming where when a field is missing
double sourcePower(const CellSetup& cell, double vdd, std::uint32_t vector, const spice::PointOutput& point,
                   const std::string& where);

// Read truth table and leakage
DcResult readDc(const CellSetup& cell, const kit::Corner& corner, const spice::SessionResult& result);

}  // namespace cevtqa::characterise
