// Truth tables, functions, side states and senses
#include "cell/logic.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace cevtqa::cell {

namespace {

constexpr std::size_t kMaxInputs = 6;

// Product term, dash bits absent
struct Cube {
    std::uint32_t value = 0;
    std::uint32_t dashes = 0;

    bool operator<(const Cube& other) const {
        return std::tie(dashes, value) < std::tie(other.dashes, other.value);
    }
    bool covers(std::uint32_t vector) const { return (vector & ~dashes) == value; }
};

struct Cover {
    std::size_t products = 0;
    std::size_t literals = 0;
    std::string text;
};

void checkShape(const TruthTable& table) {
    if (table.inputs.size() > kMaxInputs)
        throw std::invalid_argument("truth table has " + std::to_string(table.inputs.size()) +
                                    " inputs; at most 6 are supported");
    if (table.outputs.size() != (std::size_t{1} << table.inputs.size()))
        throw std::invalid_argument("truth table has " + std::to_string(table.outputs.size()) +
                                    " rows for " + std::to_string(table.inputs.size()) + " inputs");
}

void checkVector(std::size_t inputs, std::uint32_t vector) {
    if (inputs < 32 && (vector >> inputs) != 0)
        throw std::invalid_argument("vector " + std::to_string(vector) + " has bits beyond " +
                                    std::to_string(inputs) + " inputs");
}

std::size_t literalCount(const Cube& cube, std::size_t inputs) {
    std::size_t count = 0;
    for (std::size_t bit = 0; bit < inputs; ++bit)
        if (!(cube.dashes >> bit & 1u)) ++count;
    return count;
}

std::string productText(const Cube& cube, const std::vector<std::string>& inputs, bool parenthesise) {
    std::string text;
    std::size_t count = 0;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
        if (cube.dashes >> bit & 1u) continue;
        if (count++ > 0) text += " & ";
        if (!(cube.value >> bit & 1u)) text += "!";
        text += inputs[bit];
    }
    if (parenthesise && count > 1) return "(" + text + ")";
    return text;
}

// Print products in text order
std::string coverText(const std::vector<Cube>& cubes, const std::vector<std::string>& inputs) {
    std::vector<std::string> products;
    for (const Cube& cube : cubes) products.push_back(productText(cube, inputs, cubes.size() > 1));
    std::sort(products.begin(), products.end());
    std::string text;
    for (std::size_t index = 0; index < products.size(); ++index) {
        if (index > 0) text += " | ";
        text += products[index];
    }
    return text;
}

// Merge cubes into primes
std::vector<Cube> primeImplicants(const std::vector<std::uint32_t>& minterms) {
    std::set<Cube> current;
    for (std::uint32_t minterm : minterms) current.insert({minterm, 0});

    std::set<Cube> primes;
    while (!current.empty()) {
        std::set<Cube> next;
        std::set<Cube> merged;
        for (auto first = current.begin(); first != current.end(); ++first) {
            for (auto second = std::next(first); second != current.end(); ++second) {
                if (first->dashes != second->dashes) continue;
                const std::uint32_t difference = first->value ^ second->value;
                if (difference == 0 || (difference & (difference - 1)) != 0) continue;
                next.insert({first->value & ~difference, first->dashes | difference});
                merged.insert(*first);
                merged.insert(*second);
            }
        }
        for (const Cube& cube : current)
            if (!merged.count(cube)) primes.insert(cube);
        current = std::move(next);
    }
    return {primes.begin(), primes.end()};
}

class CoverSearch {
public:
    CoverSearch(const std::vector<Cube>& primes, const std::vector<std::uint32_t>& minterms,
                const std::vector<std::string>& inputs)
        : primes_(primes), minterms_(minterms), inputs_(inputs) {
        for (const Cube& prime : primes_) literals_.push_back(literalCount(prime, inputs_.size()));
    }

    Cover run() {
        std::vector<std::size_t> chosen;
        search(chosen, 0);
        return best_;
    }

private:
    bool worse(std::size_t products, std::size_t literals) const {
        if (!found_) return false;
        if (products != best_.products) return products > best_.products;
        return literals > best_.literals;
    }

    // Branch on the least-covered minterm
    void search(std::vector<std::size_t>& chosen, std::size_t literals) {
        std::size_t pick = minterms_.size();
        std::size_t fewest = primes_.size() + 1;
        for (std::size_t index = 0; index < minterms_.size(); ++index) {
            if (coveredByChosen(chosen, minterms_[index])) continue;
            std::size_t candidates = 0;
            for (const Cube& prime : primes_)
                if (prime.covers(minterms_[index])) ++candidates;
            if (candidates < fewest) {
                fewest = candidates;
                pick = index;
            }
        }

        if (pick == minterms_.size()) {
            record(chosen, literals);
            return;
        }
        if (worse(chosen.size() + 1, literals)) return;

        for (std::size_t index = 0; index < primes_.size(); ++index) {
            if (!primes_[index].covers(minterms_[pick])) continue;
            chosen.push_back(index);
            search(chosen, literals + literals_[index]);
            chosen.pop_back();
        }
    }

    bool coveredByChosen(const std::vector<std::size_t>& chosen, std::uint32_t minterm) const {
        for (std::size_t index : chosen)
            if (primes_[index].covers(minterm)) return true;
        return false;
    }

    void record(const std::vector<std::size_t>& chosen, std::size_t literals) {
        if (worse(chosen.size(), literals)) return;
        std::vector<Cube> cubes;
        for (std::size_t index : chosen) cubes.push_back(primes_[index]);
        Cover candidate{chosen.size(), literals, coverText(cubes, inputs_)};
        if (found_ && std::tie(candidate.products, candidate.literals, candidate.text) >=
                          std::tie(best_.products, best_.literals, best_.text))
            return;
        found_ = true;
        best_ = std::move(candidate);
    }

    const std::vector<Cube>& primes_;
    const std::vector<std::uint32_t>& minterms_;
    const std::vector<std::string>& inputs_;
    std::vector<std::size_t> literals_;
    bool found_ = false;
    Cover best_;
};

bool driven(Level level) { return level == Level::Low || level == Level::High; }

}  // namespace

const char* levelName(Level level) {
    switch (level) {
        case Level::Low: return "Low";
        case Level::High: return "High";
        case Level::Float: return "Float";
        case Level::Unknown: return "Unknown";
    }
    return "invalid";
}

Level classify(double volts, double vdd) {
    if (!std::isfinite(vdd) || vdd <= 0.0)
        throw std::invalid_argument("classify needs a positive supply, got " + std::to_string(vdd));
    if (volts <= 0.1 * vdd) return Level::Low;
    if (volts >= 0.9 * vdd) return Level::High;
    return Level::Unknown;
}

std::vector<Level> judgeLevels(const std::vector<double>& volts, const std::vector<double>& heldCurrents, double vdd) {
    if (volts.empty() || volts.size() != heldCurrents.size())
        throw std::invalid_argument("judgeLevels needs one held current per output level, got " +
                                    std::to_string(volts.size()) + " levels and " +
                                    std::to_string(heldCurrents.size()) + " currents");
    double strongest = 0.0;
    for (double current : heldCurrents) {
        if (!std::isfinite(current)) throw std::invalid_argument("judgeLevels got a non-finite current");
        strongest = std::max(strongest, std::fabs(current));
    }

    // Take the weakest driver that stands clear of the strongest, so a leaky off state cannot hide
    // behind a strong pull-up
    double weakest = strongest;
    for (double current : heldCurrents)
        if (std::fabs(current) >= kFloatFraction * strongest) weakest = std::min(weakest, std::fabs(current));

    std::vector<Level> levels;
    for (std::size_t vector = 0; vector < volts.size(); ++vector) {
        if (!std::isfinite(volts[vector])) throw std::invalid_argument("judgeLevels got a non-finite level");
        bool floating = std::fabs(heldCurrents[vector]) < kFloatFraction * weakest;
        levels.push_back(floating ? Level::Float : classify(volts[vector], vdd));
    }
    return levels;
}

namespace {

// Cover the on-set, with don't-cares for merging
std::string sopOf(const std::vector<std::string>& inputs, const std::vector<std::uint32_t>& minterms,
                  const std::vector<std::uint32_t>& dontCares, std::size_t rows) {
    if (minterms.empty()) return "0";
    if (minterms.size() + dontCares.size() == rows) return "1";
    std::vector<std::uint32_t> merging(minterms);
    merging.insert(merging.end(), dontCares.begin(), dontCares.end());
    const std::vector<Cube> primes = primeImplicants(merging);
    return CoverSearch(primes, minterms, inputs).run().text;
}

}  // namespace

std::string minimalSop(const TruthTable& table) {
    checkShape(table);

    // Collect the on-set and the floating vectors
    std::vector<std::uint32_t> minterms, floating;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector) {
        const Level level = table.outputs[vector];
        if (level == Level::Unknown)
            throw std::invalid_argument("output is " + std::string(levelName(level)) + " at vector " +
                                        std::to_string(vector) + " (" +
                                        stateExpression(table.inputs, vector) + ")");
        if (level == Level::High) minterms.push_back(vector);
        if (level == Level::Float) floating.push_back(vector);
    }
    if (floating.size() == table.outputs.size()) throw std::invalid_argument("output floats at every vector");
    return sopOf(table.inputs, minterms, floating, table.outputs.size());
}

std::string floatingSop(const TruthTable& table) {
    checkShape(table);
    std::vector<std::uint32_t> floating;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector)
        if (table.outputs[vector] == Level::Float) floating.push_back(vector);
    if (floating.empty()) return "";
    return sopOf(table.inputs, floating, {}, table.outputs.size());
}

std::string stateExpression(const std::vector<std::string>& inputs, std::uint32_t vector) {
    checkVector(inputs.size(), vector);
    std::string text;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
        if (bit > 0) text += "&";
        if (!(vector >> bit & 1u)) text += "!";
        text += inputs[bit];
    }
    return text;
}

std::vector<SideState> sensitizingStates(const TruthTable& table, std::size_t pin) {
    checkShape(table);
    if (pin >= table.inputs.size())
        throw std::invalid_argument("pin " + std::to_string(pin) + " is not an input of a " +
                                    std::to_string(table.inputs.size()) + "-input table");

    const std::uint32_t pinBit = 1u << pin;
    std::vector<SideState> states;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector) {
        if (vector & pinBit) continue;
        const Level low = table.at(vector);
        const Level high = table.at(vector | pinBit);
        if (!driven(low) || !driven(high) || low == high) continue;
        states.push_back({pin, vector, high == Level::High ? Sense::Positive : Sense::Negative});
    }
    return states;
}

std::vector<SideState> controlStates(const TruthTable& table, std::size_t pin) {
    checkShape(table);
    if (pin >= table.inputs.size())
        throw std::invalid_argument("pin " + std::to_string(pin) + " is not an input of a " +
                                    std::to_string(table.inputs.size()) + "-input table");

    const std::uint32_t pinBit = 1u << pin;
    std::vector<SideState> states;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector) {
        if (vector & pinBit) continue;
        const Level low = table.at(vector);
        const Level high = table.at(vector | pinBit);
        if (low == Level::Float && driven(high)) states.push_back({pin, vector, Sense::Positive});
        if (high == Level::Float && driven(low)) states.push_back({pin, vector, Sense::Negative});
    }
    return states;
}

Level drivenLevel(const TruthTable& table, const SideState& state) {
    std::uint32_t enabling = state.sense == Sense::Positive ? state.vector | (1u << state.pin) : state.vector;
    return table.at(enabling);
}

std::string timingSense(const std::vector<SideState>& states) {
    if (states.empty()) throw std::invalid_argument("timing sense of a pin with no sensitizing state");
    const Sense first = states.front().sense;
    for (const SideState& state : states)
        if (state.sense != first) return "non_unate";
    return first == Sense::Positive ? "positive_unate" : "negative_unate";
}

std::string sideExpression(const std::vector<std::string>& inputs, const SideState& state) {
    checkVector(inputs.size(), state.vector);
    if (state.pin >= inputs.size())
        throw std::invalid_argument("pin " + std::to_string(state.pin) + " is not among " +
                                    std::to_string(inputs.size()) + " inputs");
    if (state.vector >> state.pin & 1u)
        throw std::invalid_argument("side state " + std::to_string(state.vector) +
                                    " has the related pin " + inputs[state.pin] + " set");

    std::string text;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
        if (bit == state.pin) continue;
        if (!text.empty()) text += "&";
        if (!(state.vector >> bit & 1u)) text += "!";
        text += inputs[bit];
    }
    return text;
}

Ranking rankPerEdge(const std::vector<double>& rise, const std::vector<double>& fall) {
    if (rise.empty() || rise.size() != fall.size())
        throw std::invalid_argument("rankPerEdge needs equal non-empty lists, got " +
                                    std::to_string(rise.size()) + " rise and " +
                                    std::to_string(fall.size()) + " fall figures");

    Ranking ranking;
    for (std::size_t index = 0; index < rise.size(); ++index) {
        if (!std::isfinite(rise[index]) || !std::isfinite(fall[index]))
            throw std::invalid_argument("rankPerEdge got a non-finite figure for state " +
                                        std::to_string(index));
        if (rise[index] > rise[ranking.rise]) ranking.rise = index;
        if (fall[index] > fall[ranking.fall]) ranking.fall = index;
    }
    return ranking;
}

namespace {

// Greedy cover of probe points
std::set<std::size_t> cover(const std::vector<std::vector<double>>& delays, double tolerance) {
    std::vector<std::size_t> open;
    for (std::size_t point = 0; point < delays.size(); ++point) {
        if (delays[point].empty() || delays[point].size() != delays.front().size())
            throw std::invalid_argument("winnersPerEdge needs the same non-empty candidates at every probe point");
        for (double delay : delays[point])
            if (!std::isfinite(delay)) throw std::invalid_argument("winnersPerEdge got a non-finite delay");
        open.push_back(point);
    }
    auto serves = [&](std::size_t candidate, std::size_t point) {
        double slowest = *std::max_element(delays[point].begin(), delays[point].end());
        return delays[point][candidate] >= slowest - tolerance * std::fabs(slowest);
    };
    std::set<std::size_t> chosen;
    while (!open.empty()) {
        std::size_t best = 0, bestCount = 0;
        for (std::size_t candidate = 0; candidate < delays.front().size(); ++candidate) {
            std::size_t count = static_cast<std::size_t>(
                std::count_if(open.begin(), open.end(), [&](std::size_t point) { return serves(candidate, point); }));
            if (count > bestCount) best = candidate, bestCount = count;
        }
        chosen.insert(best);
        open.erase(std::remove_if(open.begin(), open.end(), [&](std::size_t point) { return serves(best, point); }),
                   open.end());
    }
    return chosen;
}

}  // namespace

Winners winnersPerEdge(const std::vector<std::vector<double>>& rise, const std::vector<std::vector<double>>& fall,
                       double tolerance) {
    if (rise.empty() || rise.size() != fall.size())
        throw std::invalid_argument("winnersPerEdge needs the same non-empty set of probe points for both edges");
    if (!(tolerance >= 0.0)) throw std::invalid_argument("winnersPerEdge needs a tolerance of at least 0");
    for (std::size_t point = 0; point < rise.size(); ++point)
        if (rise[point].size() != fall[point].size())
            throw std::invalid_argument("winnersPerEdge needs the same candidates for both edges");
    return {cover(rise, tolerance), cover(fall, tolerance)};
}

}  // namespace cevtqa::cell
