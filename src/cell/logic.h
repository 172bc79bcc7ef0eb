// Truth tables, functions, side states and senses
#pragma once

#include <cstdint>
#include <set>
#include <string>
#include <vector>

namespace cevtqa::cell {

enum class Level { Low, High, Float, Unknown };

// Level of a driven output: within 10% of vdd from a rail, else Unknown
Level classify(double volts, double vdd);

// Row r holds input vector r; bit k of r (LSB k = 0) is inputs[k]
struct TruthTable {
    std::vector<std::string> inputs;
    std::vector<Level> outputs;  // one output; size is 2^inputs

    Level at(std::uint32_t vector) const { return outputs.at(vector); }
};

// Minimal sum of products in Liberty syntax: "!A | !B | !C", "!A", "(A & B) | C", "0", "1".
// Throws std::invalid_argument when a row is Unknown or Float.
std::string minimalSop(const TruthTable& table);

// Full input state as a Liberty when: "!A&B&C" (inputs in table order)
std::string stateExpression(const std::vector<std::string>& inputs, std::uint32_t vector);

enum class Sense { Positive, Negative };

// A state of the side pins under which toggling pin toggles the output.
// vector holds the side pins' levels with the related pin's bit cleared.
struct SideState {
    std::size_t pin = 0;
    std::uint32_t vector = 0;
    Sense sense = Sense::Positive;
};

// Every sensitizing side state of one input pin, in increasing vector order
std::vector<SideState> sensitizingStates(const TruthTable& table, std::size_t pin);

// positive_unate, negative_unate or non_unate; throws on an empty list
std::string timingSense(const std::vector<SideState>& states);

// Side-state expression for a when attribute: "B&!C"; empty for a one-input cell
std::string sideExpression(const std::vector<std::string>& inputs, const SideState& state);

// Slowest state per edge pair on probe results; ties go to the earlier state.
// rise[k] and fall[k] are the probe figures (for example the largest delay over the probe grid) of state k.
struct Ranking {
    std::size_t rise = 0;
    std::size_t fall = 0;
};
Ranking rankPerEdge(const std::vector<double>& rise, const std::vector<double>& fall);

// Smallest set of candidates, per output edge, that holds at every probe point one candidate within
// tolerance (a share) of the slowest there; rise[p][k] and fall[p][k] are the delays of candidate k at
// probe point p. Candidates are taken greedily, the one that serves the most open points first, ties to
// the earlier one. With no tolerance, every candidate that is slowest somewhere is taken.
struct Winners {
    std::set<std::size_t> rise;
    std::set<std::size_t> fall;
};
Winners winnersPerEdge(const std::vector<std::vector<double>>& rise, const std::vector<std::vector<double>>& fall,
                       double tolerance);

}  // namespace cevtqa::cell
