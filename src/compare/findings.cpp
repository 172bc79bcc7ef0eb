// Findings on Liberty text
#include "compare/findings.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>

#include "compare/csv.h"
#include "expr/expr.h"
#include "kit/kit.h"

namespace cevtqa::compare {

namespace {

constexpr double kShare = 1e-6;
constexpr double kVolts = 1e-6;
constexpr double kDegrees = 1e-6;
constexpr int kListedVectors = 4;
constexpr std::size_t kMostInputs = 16;

const char* const kArcKinds[] = {"related_pin", "when", "timing_sense", "missing arc", "unconditional group",
                                 "load convention"};

bool same(double a, double b) { return std::fabs(a - b) <= kShare * std::max(std::fabs(a), std::fabs(b)); }

std::string number(double value) {
    std::ostringstream os;
    os.precision(9);
    os << value;
    return os.str();
}

// Show an index point in ps or fF after its template variable
std::string point(double value, const std::string& variable) {
    if (variable.find("capacitance") != std::string::npos) return number(value * 1e15) + " fF";
    if (variable.find("transition") != std::string::npos) return number(value * 1e12) + " ps";
    return number(value);
}

// First difference of two indices, empty when they agree
struct AxisDifference {
    std::string shipped;
    std::string first;
};

AxisDifference compareAxis(const std::vector<double>& here, const std::vector<double>& there,
                           const std::string& variable) {
    if (here.size() != there.size())
        return {std::to_string(here.size()) + " points", std::to_string(there.size()) + " points"};
    for (std::size_t i = 0; i < here.size(); ++i)
        if (!same(here[i], there[i]))
            return {"point " + std::to_string(i + 1) + " " + point(here[i], variable), point(there[i], variable)};
    return {};
}

std::string variableOf(const Library& library, const liberty::ShippedTable& table, int axis) {
    auto found = library.header.templates.find(table.templateName);
    if (found == library.header.templates.end()) return "";
    return axis == 1 ? found->second.variable1 : found->second.variable2;
}

std::string timingLabel(const liberty::ShippedTiming& timing) { return timing.timingType + " group"; }

Finding headerFinding(const Library& library, const std::string& shipped, const std::string& simulated) {
    return {library.corner, "header", "", "", "", shipped, simulated};
}

// Units as written, compared by their SI scale
void compareUnits(const Library& here, const Library& first, std::vector<Finding>& out) {
    const auto& a = here.header;
    const auto& b = first.header;
    struct Unit {
        const char* name;
        const std::string& text;
        const std::string& firstText;
        double scale;
        double firstScale;
    } units[] = {
        {"time_unit", a.timeUnit, b.timeUnit, a.units.time, b.units.time},
        {"voltage_unit", a.voltageUnit, b.voltageUnit, a.units.voltage, b.units.voltage},
        {"current_unit", a.currentUnit, b.currentUnit, a.units.current, b.units.current},
        {"leakage_power_unit", a.leakagePowerUnit, b.leakagePowerUnit, a.units.leakagePower, b.units.leakagePower},
        {"pulling_resistance_unit", a.pullingResistanceUnit, b.pullingResistanceUnit, a.units.resistance,
         b.units.resistance},
        {"capacitive_load_unit", a.capacitiveLoadUnit, b.capacitiveLoadUnit, a.units.capacitance,
         b.units.capacitance},
    };
    for (const Unit& unit : units) {
        if (same(unit.scale, unit.firstScale)) continue;
        auto shown = [](const std::string& text) { return text.empty() ? std::string("none") : "\"" + text + "\""; };
        out.push_back(headerFinding(here, std::string(unit.name) + " " + shown(unit.text),
                                    shown(unit.firstText) + " at " + first.corner));
    }
}

// Thresholds and slew derate against the first corner
void compareThresholds(const Library& here, const Library& first, std::vector<Finding>& out) {
    using T = liberty::Thresholds;
    struct Threshold {
        const char* name;
        double T::*member;
    } thresholds[] = {
        {"input_threshold_pct_rise", &T::inputRise},
        {"input_threshold_pct_fall", &T::inputFall},
        {"output_threshold_pct_rise", &T::outputRise},
        {"output_threshold_pct_fall", &T::outputFall},
        {"slew_lower_threshold_pct_rise", &T::slewLowerRise},
        {"slew_upper_threshold_pct_rise", &T::slewUpperRise},
        {"slew_lower_threshold_pct_fall", &T::slewLowerFall},
        {"slew_upper_threshold_pct_fall", &T::slewUpperFall},
    };
    for (const Threshold& threshold : thresholds) {
        const double value = here.header.thresholds.*threshold.member;
        const double reference = first.header.thresholds.*threshold.member;
        if (same(value, reference)) continue;
        out.push_back(headerFinding(here, std::string(threshold.name) + " : " + number(value * 100.0),
                                    number(reference * 100.0) + " at " + first.corner));
    }

    if (!same(here.header.slewDerate, first.header.slewDerate))
        out.push_back(headerFinding(here, "slew_derate_from_library : " + number(here.header.slewDerate),
                                    number(first.header.slewDerate) + " at " + first.corner));
}

// Templates present at only one corner, or with other variables or indices
void compareTemplates(const Library& here, const Library& first, std::vector<Finding>& out) {
    const auto& mine = here.header.templates;
    const auto& theirs = first.header.templates;
    for (const auto& [name, reference] : theirs)
        if (!mine.count(name)) out.push_back(headerFinding(here, "template " + name + " none", "defined at " + first.corner));

    for (const auto& [name, own] : mine) {
        auto found = theirs.find(name);
        if (found == theirs.end()) {
            out.push_back(headerFinding(here, "template " + name + " defined", "none at " + first.corner));
            continue;
        }
        const auto& reference = found->second;

        // Report the first difference only
        const std::string label = "template " + name + " ";
        if (own.variable1 != reference.variable1) {
            out.push_back(headerFinding(here, label + "variable_1 " + own.variable1,
                                        reference.variable1 + " at " + first.corner));
            continue;
        }
        if (own.variable2 != reference.variable2) {
            out.push_back(headerFinding(here, label + "variable_2 " + own.variable2,
                                        reference.variable2 + " at " + first.corner));
            continue;
        }
        AxisDifference difference = compareAxis(own.index1, reference.index1, own.variable1);
        std::string axis = "index_1 ";
        if (difference.shipped.empty()) {
            difference = compareAxis(own.index2, reference.index2, own.variable2);
            axis = "index_2 ";
        }
        if (!difference.shipped.empty())
            out.push_back(headerFinding(here, label + axis + difference.shipped, difference.first + " at " + first.corner));
    }
}

// Index grids of every table against the same table at the first corner, one finding per group
void compareGrids(const Library& here, const Library& first, std::vector<Finding>& out) {
    for (const auto& cell : here.cells) {
        const liberty::ShippedCell* reference = first.cell(cell.name);
        if (!reference) {
            Finding finding = headerFinding(here, "cell " + cell.name, "none at " + first.corner);
            finding.cell = cell.name;
            out.push_back(finding);
            continue;
        }
        for (const auto& pin : cell.pins) {
            const liberty::ShippedPin* referencePin = findPin(*reference, pin.name);
            if (!referencePin) {
                if (pin.timings.empty()) continue;
                out.push_back({here.corner, "header", cell.name, pin.name, "", "pin " + pin.name + " with timing groups",
                               "none at " + first.corner});
                continue;
            }

            // Name groups that only the first corner has
            for (const auto& timing : referencePin->timings)
                if (!matchingTiming(pin, timing))
                    out.push_back({here.corner, "header", cell.name, timing.relatedPin + " -> " + pin.name, timing.when,
                                   timingLabel(timing) + " none", "defined at " + first.corner});

            for (const auto& timing : pin.timings) {
                const std::string pins = timing.relatedPin + " -> " + pin.name;
                const liberty::ShippedTiming* other = matchingTiming(*referencePin, timing);
                if (!other) {
                    out.push_back({here.corner, "header", cell.name, pins, timing.when, timingLabel(timing) + " defined",
                                   "none at " + first.corner});
                    continue;
                }

                // Collect the tables whose grid differs
                std::vector<std::string> shipped, simulated;
                for (const auto& table : other->tables)
                    if (!findTable(timing, table.kind)) {
                        shipped.push_back(table.kind + " none");
                        simulated.push_back(table.kind + " defined");
                    }
                for (const auto& table : timing.tables) {
                    const liberty::ShippedTable* match = findTable(*other, table.kind);
                    if (!match) {
                        shipped.push_back(table.kind + " defined");
                        simulated.push_back(table.kind + " none");
                        continue;
                    }
                    AxisDifference difference =
                        compareAxis(table.table.index1, match->table.index1, variableOf(here, table, 1));
                    std::string axis = " index_1 ";
                    if (difference.shipped.empty()) {
                        difference = compareAxis(table.table.index2, match->table.index2, variableOf(here, table, 2));
                        axis = " index_2 ";
                    }
                    if (difference.shipped.empty()) continue;
                    shipped.push_back(table.kind + axis + difference.shipped);
                    simulated.push_back(table.kind + " " + difference.first);
                }
                if (shipped.empty()) continue;

                std::string shippedText = timing.timingType + ": ", simulatedText;
                for (std::size_t i = 0; i < shipped.size(); ++i) {
                    shippedText += (i ? ", " : "") + shipped[i];
                    simulatedText += (i ? ", " : "") + simulated[i];
                }
                out.push_back({here.corner, "header", cell.name, pins, timing.when, shippedText,
                               simulatedText + " at " + first.corner});
            }
        }
    }
}

// Process and nominal conditions against the corner's name
void compareName(const Library& library, std::vector<Finding>& out) {
    const liberty::CornerName name = liberty::parseCornerName(library.corner);
    const std::string models = kit::cornerFromName(library.corner).models;
    const auto& header = library.header;

    struct Process {
        const char* name;
        double value;
    } processes[] = {{"nom_process", header.nomProcess}, {"operating_conditions process", header.operating.process}};
    for (const Process& process : processes) {
        const bool typical = std::fabs(process.value - 1.0) <= kShare;
        if (name.prefix == "typ" && !typical)
            out.push_back(headerFinding(library, std::string(process.name) + " : " + number(process.value),
                                        "process 1 at a typ corner, whose models section is " + models + " from the name"));
        if (name.prefix != "typ" && typical)
            out.push_back(headerFinding(library, std::string(process.name) + " : " + number(process.value),
                                        "process 1 at a " + name.prefix + " corner; the models section is " + models +
                                            " from the name"));
    }

    struct Condition {
        const char* name;
        double value;
        double expected;
        double tolerance;
        const char* unit;
    } conditions[] = {
        {"nom_voltage", header.nomVoltage, name.voltage, kVolts, " V"},
        {"nom_temperature", header.nomTemperature, name.temperature, kDegrees, " C"},
        {"operating_conditions voltage", header.operating.voltage, name.voltage, kVolts, " V"},
        {"operating_conditions temperature", header.operating.temperature, name.temperature, kDegrees, " C"},
    };
    for (const Condition& condition : conditions) {
        if (std::fabs(condition.value - condition.expected) <= condition.tolerance) continue;
        out.push_back(headerFinding(library, std::string(condition.name) + " " + number(condition.value) + condition.unit,
                                    number(condition.expected) + condition.unit + " from the name"));
    }
}

// Input vector in truth-table order, as !A&B&C
std::string vectorText(const std::vector<std::string>& inputs, std::uint32_t vector) {
    std::string text;
    for (std::size_t k = 0; k < inputs.size(); ++k) {
        if (k) text += "&";
        if (!((vector >> k) & 1u)) text += "!";
        text += inputs[k];
    }
    return text;
}

struct Parsed {
    std::string text;
    bool present = false;
    expr::Expression expression;
};

Parsed parseAttribute(const std::string& text, const Library& library, const std::string& cell, const std::string& pin,
                      const char* attribute) {
    Parsed parsed;
    parsed.text = text;
    parsed.present = !text.empty();
    if (parsed.present)
        parsed.expression = expr::parse(text, library.path + ": " + cell + " pin " + pin + " " + attribute);
    return parsed;
}

// Compare two expressions at the vectors that count; nothing when they agree
void compareExpressions(const Parsed& shipped, const Parsed& written, const std::vector<std::string>& inputs,
                        const std::vector<std::uint32_t>& vectors, Finding finding, std::vector<Finding>& out) {
    if (!shipped.present && !written.present) return;
    if (!shipped.present || !written.present) {
        finding.shipped = shipped.present ? shipped.text : "none";
        finding.simulated = written.present ? written.text : "none";
        out.push_back(finding);
        return;
    }
    std::vector<std::uint32_t> differing;
    for (std::uint32_t vector : vectors)
        if (shipped.expression.evaluate(inputs, vector) != written.expression.evaluate(inputs, vector))
            differing.push_back(vector);
    if (differing.empty()) return;

    std::string listed;
    for (std::size_t i = 0; i < differing.size() && i < kListedVectors; ++i)
        listed += (i ? ", " : "") + vectorText(inputs, differing[i]);
    finding.shipped = shipped.text;
    finding.simulated = written.text + "; differs at " + listed + " (" + std::to_string(differing.size()) + " of " +
                        std::to_string(vectors.size()) + " vectors)";
    out.push_back(finding);
}

}  // namespace

std::vector<Finding> headerFindings(const std::vector<Library>& shipped) {
    if (shipped.empty()) throw std::invalid_argument("header findings need at least one shipped library");
    std::vector<Finding> out;
    const Library& first = shipped.front();
    for (std::size_t i = 0; i < shipped.size(); ++i) {
        const Library& library = shipped[i];
        if (i > 0) {
            compareUnits(library, first, out);
            compareThresholds(library, first, out);
            compareTemplates(library, first, out);
            compareGrids(library, first, out);
        }
        compareName(library, out);
    }
    return out;
}

std::vector<Finding> functionFindings(const Library& shipped, const Library& written) {
    std::vector<Finding> out;
    for (const auto& cell : shipped.cells) {
        const liberty::ShippedCell* own = written.cell(cell.name);
        if (!own) throw std::runtime_error(written.path + ": no cell " + cell.name + " to compare with " + shipped.path);

        // Take the written cell's inputs in pin order
        const std::vector<std::string> inputs = inputPins(*own);
        if (inputs.size() > kMostInputs)
            throw std::runtime_error(written.path + ": " + cell.name + " has " + std::to_string(inputs.size()) +
                                     " inputs, more than the " + std::to_string(kMostInputs) + " that are enumerated");
        const std::uint32_t count = 1u << inputs.size();

        // List the pins that carry an expression in either library
        std::vector<std::string> outputs;
        auto note = [&](const liberty::ShippedPin& pin) {
            if (pin.function.empty() && pin.threeState.empty()) return;
            if (std::find(outputs.begin(), outputs.end(), pin.name) == outputs.end()) outputs.push_back(pin.name);
        };
        for (const auto& pin : cell.pins) note(pin);
        for (const auto& pin : own->pins) note(pin);

        for (const auto& name : outputs) {
            static const liberty::ShippedPin absent;
            const liberty::ShippedPin* shippedPin = findPin(cell, name);
            const liberty::ShippedPin* writtenPin = findPin(*own, name);
            if (!shippedPin) shippedPin = &absent;
            if (!writtenPin) writtenPin = &absent;

            // Parse all four before comparing, so a garbled one always stops
            const Parsed shippedFunction = parseAttribute(shippedPin->function, shipped, cell.name, name, "function");
            const Parsed writtenFunction = parseAttribute(writtenPin->function, written, cell.name, name, "function");
            const Parsed shippedThree = parseAttribute(shippedPin->threeState, shipped, cell.name, name, "three_state");
            const Parsed writtenThree = parseAttribute(writtenPin->threeState, written, cell.name, name, "three_state");

            // Compare three_state at every vector
            std::vector<std::uint32_t> every(count);
            for (std::uint32_t vector = 0; vector < count; ++vector) every[vector] = vector;
            compareExpressions(shippedThree, writtenThree, inputs, every,
                               {shipped.corner, "three_state", cell.name, name, "", "", ""}, out);

            // Compare function where the written output is driven
            std::vector<std::uint32_t> driven;
            for (std::uint32_t vector = 0; vector < count; ++vector)
                if (!writtenThree.present || !writtenThree.expression.evaluate(inputs, vector)) driven.push_back(vector);
            compareExpressions(shippedFunction, writtenFunction, inputs, driven,
                               {shipped.corner, "function", cell.name, name, "", "", ""}, out);
        }
    }
    return out;
}

std::vector<Finding> readArcFindings(const std::string& path, const std::string& corner) {
    static const std::string header = "cell,related_pin,when,finding,shipped,simulated";
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(path + ":1: cannot open the arc findings file");

    std::vector<Finding> out;
    std::string line;
    int lineNumber = 0;
    while (std::getline(in, line)) {
        ++lineNumber;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = path + ":" + std::to_string(lineNumber);

        // Check the header line
        if (lineNumber == 1) {
            if (line != header) throw std::runtime_error(where + ": expected the header line " + header + ", found " + line);
            continue;
        }

        std::vector<std::string> fields = splitCsvRow(line, where);
        if (fields.size() != 6)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, expected 6");
        if (fields[0].empty()) throw std::runtime_error(where + ": empty cell");
        const auto known = std::find(std::begin(kArcKinds), std::end(kArcKinds), fields[3]);
        if (known == std::end(kArcKinds)) throw std::runtime_error(where + ": unknown finding \"" + fields[3] + "\"");
        out.push_back({corner, fields[3], fields[0], fields[1], fields[2], fields[4], fields[5]});
    }
    if (lineNumber == 0) throw std::runtime_error(path + ":1: empty file, expected the header line " + header);
    return out;
}

}  // namespace cevtqa::compare
