// Written pin capacitance beside its spread over the measured states
#include "compare/capacitance.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <stdexcept>

#include "compare/csv.h"

namespace cevtqa::compare {

namespace {

const char* kHeaderLine = "cell,pin,source,state,rise_f,fall_f,status";

double farads(const std::string& text, bool& ok) {
    double value = 0.0;
    ok = readNumber(text, value) && value > 0.0;
    return value;
}

}  // namespace

std::vector<StateCapacitance> readPinCapacitance(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read (cevtqa characterise writes it)");
    std::string line;
    if (!std::getline(in, line) || line != kHeaderLine)
        throw std::runtime_error(path + ":1: header is not " + std::string(kHeaderLine));

    std::vector<StateCapacitance> states;
    for (int number = 2; std::getline(in, line); ++number) {
        auto fail = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(number) + ": " + why + ": " + line);
        };
        auto fields = splitCsvRow(line, path + ":" + std::to_string(number));
        if (fields.size() != 7) throw fail(std::to_string(fields.size()) + " fields, expected 7");
        if (fields[6] != "ok") throw fail("state " + fields[6]);

        StateCapacitance state{fields[0], fields[1], fields[2], fields[3], 0.0, 0.0};
        bool riseOk = false, fallOk = false;
        state.rise = farads(fields[4], riseOk);
        state.fall = farads(fields[5], fallOk);
        if (state.cell.empty() || state.pin.empty()) throw fail("empty cell or pin");
        if (!riseOk || !fallOk) throw fail("rise_f or fall_f is not a positive number");
        states.push_back(state);
    }
    return states;
}

std::vector<PinSpread> pinSpreads(const Library& written, const std::vector<StateCapacitance>& states) {
    std::vector<PinSpread> spreads;
    for (const auto& cell : written.cells)
        for (const auto& pin : cell.pins) {
            if (pin.direction != "input" && pin.threeState.empty()) continue;
            PinSpread spread{cell.name, pin.name, 0, pin.riseCapacitance, pin.fallCapacitance, 0.0, 0.0, 0.0, 0.0};
            std::set<std::string> seen;
            for (const auto& state : states) {
                if (state.cell != cell.name || state.pin != pin.name) continue;

                // Take a state once, from the first file that holds it (the built cells come first)
                if (!seen.insert(state.source + " " + state.state).second) continue;
                const bool first = spread.states++ == 0;
                spread.leastRise = first ? state.rise : std::min(spread.leastRise, state.rise);
                spread.mostRise = first ? state.rise : std::max(spread.mostRise, state.rise);
                spread.leastFall = first ? state.fall : std::min(spread.leastFall, state.fall);
                spread.mostFall = first ? state.fall : std::max(spread.mostFall, state.fall);
            }
            if (spread.states == 0)
                throw std::runtime_error(written.path + ": no measured state for " + cell.name + " pin " + pin.name);
            spreads.push_back(spread);
        }
    return spreads;
}

}  // namespace cevtqa::compare
