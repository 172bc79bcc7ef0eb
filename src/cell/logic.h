// Truth tables, functions, side states and senses
#pragma once

#include <cstdint>
#include <set>
#include <string>
#include <vector>

namespace cevtqa::cell {

enum class Level { Low, High, Float, Unknown };

// Logic level of an output
Level classify(double volts, double vdd);

// Name of a level: Low, High, Float or Unknown
const char* levelName(Level level);

// Floating bound: a share of the enabled driver's current with the output held at vdd/2
inline constexpr double kFloatFraction = 0.01;

// Levels of every vector. The enabled drivers are the vectors at or above the bound of the
// strongest; a vector floats below the bound of the weakest of them.
std::vector<Level> judgeLevels(const std::vector<double>& volts, const std::vector<double>& heldCurrents, double vdd);

// Row r is vector r, bit k is inputs[k]
struct TruthTable {
    std::vector<std::string> inputs;
    std::vector<Level> outputs;  // one output; size is 2^inputs

    Level at(std::uint32_t vector) const { return outputs.at(vector); }
};

// Minimal sum of products; floating vectors are don't-cares
std::string minimalSop(const TruthTable& table);

// Minimal sum of products of the floating vectors, empty when none floats
std::string floatingSop(const TruthTable& table);

// When of a full state
std::string stateExpression(const std::vector<std::string>& inputs, std::uint32_t vector);

enum class Sense { Positive, Negative };

// Sensitizing side state
struct SideState {
    std::size_t pin = 0;
    std::uint32_t vector = 0;
    Sense sense = Sense::Positive;
};

// Sensitizing states of a pin
std::vector<SideState> sensitizingStates(const TruthTable& table, std::size_t pin);

// States under which a pin toggles the output between floating and driven; the sense is
// Positive when the pin drives the output at its high level
std::vector<SideState> controlStates(const TruthTable& table, std::size_t pin);

// Driven level of a control state
Level drivenLevel(const TruthTable& table, const SideState& state);

// Timing sense of states
std::string timingSense(const std::vector<SideState>& states);

// When of a side state
std::string sideExpression(const std::vector<std::string>& inputs, const SideState& state);

// Slowest state per edge
struct Ranking {
    std::size_t rise = 0;
    std::size_t fall = 0;
};
Ranking rankPerEdge(const std::vector<double>& rise, const std::vector<double>& fall);

// Fewest states per edge
struct Winners {
    std::set<std::size_t> rise;
    std::set<std::size_t> fall;
};
Winners winnersPerEdge(const std::vector<std::vector<double>>& rise, const std::vector<std::vector<double>>& fall,
                       double tolerance);

}  // namespace cevtqa::cell
