// Functional floors
#include "scaling/floors.h"

#include <cctype>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::scaling {

namespace {

std::string figure(double value, int digits = 6) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

std::string lowerName(cell::Level level) {
    std::string name = cell::levelName(level);
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return name;
}

}  // namespace

std::vector<double> floorSupplies() {
    // Step by index and round to 0.1 mV, so the grid does not drift with accumulated steps
    const auto count = static_cast<std::size_t>(std::lround((kFloorTop - kFloorBottom) / kFloorStep)) + 1;
    std::vector<double> supplies;
    for (std::size_t index = 0; index < count; ++index)
        supplies.push_back(std::round((kFloorTop - static_cast<double>(index) * kFloorStep) * 1e4) / 1e4);
    return supplies;
}

TableCheck meetsTable(const cell::TruthTable& reference, const std::vector<double>& volts,
                      const std::vector<double>& heldCurrents, double vdd) {
    const std::size_t vectors = reference.outputs.size();
    if (vectors != (std::size_t{1} << reference.inputs.size()))
        throw std::invalid_argument("reference table has " + std::to_string(vectors) + " rows for " +
                                    std::to_string(reference.inputs.size()) + " inputs");
    if (volts.size() != vectors || heldCurrents.size() != vectors)
        throw std::invalid_argument("table check got " + std::to_string(volts.size()) + " levels and " +
                                    std::to_string(heldCurrents.size()) + " held currents for " +
                                    std::to_string(vectors) + " vectors");
    for (cell::Level level : reference.outputs)
        if (level == cell::Level::Unknown) throw std::invalid_argument("reference table holds an unknown level");

    const auto levels = cell::judgeLevels(volts, heldCurrents, vdd);
    TableCheck check;
    for (std::size_t vector = 0; vector < vectors; ++vector) {
        const cell::Level wanted = reference.at(static_cast<std::uint32_t>(vector));
        if (levels[vector] == wanted) continue;

        // Name the first vector that misses
        std::string text = "vector " + std::to_string(vector) + " (" +
                           cell::stateExpression(reference.inputs, static_cast<std::uint32_t>(vector)) + "): ";
        const bool floating = levels[vector] == cell::Level::Float;
        if (floating || wanted == cell::Level::Float)
            text += "held current " + figure(heldCurrents[vector], 3) + " A, judged " +
                    (floating ? "floating" : "driven") + " against " + lowerName(wanted);
        else
            text += "output " + figure(volts[vector], 4) + " V, " + figure(100.0 * volts[vector] / vdd, 3) +
                    "% of vdd, judged " + lowerName(levels[vector]) + " against " + lowerName(wanted);
        check.meets = false;
        check.message = text;
        return check;
    }
    return check;
}

Floor functionalFloor(const std::vector<SupplyVerdict>& topDown) {
    if (topDown.empty()) throw std::invalid_argument("a functional floor needs at least one supply");
    for (std::size_t index = 1; index < topDown.size(); ++index)
        if (!(topDown[index].vdd < topDown[index - 1].vdd))
            throw std::invalid_argument("floor supplies are not top down: " + figure(topDown[index].vdd) +
                                        " V follows " + figure(topDown[index - 1].vdd) + " V");

    // Walk down to the first miss
    Floor floor;
    for (const SupplyVerdict& verdict : topDown) {
        if (!verdict.check.meets) {
            floor.message = "misses at " + figure(verdict.vdd) + " V: " + verdict.check.message;
            return floor;
        }
        floor.found = true;
        floor.vdd = verdict.vdd;
    }
    floor.atBottom = true;
    return floor;
}

}  // namespace cevtqa::scaling
