// Linear k-factor study
#include "scaling/kfactor.h"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "char/measure.h"
#include "compare/csv.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/tree.h"
#include "report/kfactor.h"
#include "scaling/window.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace cevtqa::scaling {

const std::vector<std::string> kPathStages{"u1/Y", "u2/Y", "u3/Y"};

namespace {

constexpr double kSameVolts = 1e-6;
constexpr double kSameScale = 1e-6;
const char* kNominalCorner = "typ_1p20V_25C";
const char* kUpperCorner = "typ_1p50V_25C";

bool sameSupply(double a, double b) { return std::fabs(a - b) < kSameVolts; }

std::string figure(double value) {
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

std::string volts(double vdd) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << vdd;
    return text.str();
}

std::string label(const ArcEdge& arc) {
    return arc.cell + " " + arc.related + (arc.kind == "three_state_enable" ? " enable " : " ") + arc.edge;
}

bool sameArcEdge(const EdgePoint& point, const ArcEdge& arc) {
    return point.cell == arc.cell && point.related == arc.related && point.kind == arc.kind && point.edge == arc.edge;
}

std::string readText(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void writeText(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out.flush()) throw std::runtime_error("cannot write " + path.string());
}

// Timing group of an arc without when
const liberty::ShippedTiming* unconditionalGroup(const compare::Library& library, const ArcEdge& arc,
                                                 std::string& output) {
    const auto* cell = library.cell(arc.cell);
    if (!cell) throw std::runtime_error(library.path + ": no cell " + arc.cell);
    for (const auto& pin : cell->pins)
        for (const auto& timing : pin.timings)
            if (timing.relatedPin == arc.related && timing.timingType == arc.kind && timing.when.empty()) {
                output = pin.name;
                return &timing;
            }
    return nullptr;
}

}  // namespace

double kFactor(double nominalDelay, double upperDelay) {
    if (!(nominalDelay > 0.0) || !(upperDelay > 0.0) || !std::isfinite(nominalDelay) || !std::isfinite(upperDelay))
        throw std::invalid_argument("a k-factor needs two positive delays, got " + figure(nominalDelay) + " s and " +
                                    figure(upperDelay) + " s");
    return (upperDelay / nominalDelay - 1.0) / (kUpperSupply - kNominalSupply);
}

double linearDelay(double nominalDelay, double k, double vdd) {
    return nominalDelay * (1.0 + k * (vdd - kNominalSupply));
}

std::vector<ArcEdge> sweptArcs(const std::vector<EdgePoint>& points, const std::string& models, double temperature) {
    std::vector<ArcEdge> arcs;
    for (const auto& point : points) {
        if (point.models != models || std::fabs(point.temperature - temperature) > 1e-9) continue;
        bool known = std::any_of(arcs.begin(), arcs.end(), [&](const ArcEdge& arc) { return sameArcEdge(point, arc); });
        if (!known) arcs.push_back({point.cell, point.related, point.kind, point.edge});
    }
    return arcs;
}

MeasuredSeries measuredSeries(const std::vector<EdgePoint>& points, const ArcEdge& arc, const std::string& models,
                              double temperature) {
    std::string name = label(arc) + " at " + models + " and " + figure(temperature) + " C";

    // Gather the arc's points, highest supply first
    std::vector<const EdgePoint*> chosen;
    for (const auto& point : points)
        if (sameArcEdge(point, arc) && point.models == models && std::fabs(point.temperature - temperature) < 1e-9)
            chosen.push_back(&point);
    std::sort(chosen.begin(), chosen.end(), [](const EdgePoint* a, const EdgePoint* b) { return a->vdd > b->vdd; });
    for (std::size_t k = 1; k < chosen.size(); ++k)
        if (sameSupply(chosen[k]->vdd, chosen[k - 1]->vdd))
            throw std::runtime_error(name + ": two points at " + volts(chosen[k]->vdd) + " V");

    // Keep every point down to the lowest ok one
    std::size_t lowest = chosen.size();
    for (std::size_t k = 0; k < chosen.size(); ++k)
        if (chosen[k]->state == PointState::Ok) lowest = k;
    MeasuredSeries series{arc, {}, {}};
    for (std::size_t k = 0; lowest < chosen.size() && k <= lowest; ++k) {
        const EdgePoint& point = *chosen[k];
        if (point.state != PointState::Ok)
            throw std::runtime_error(name + ": the point at " + volts(point.vdd) + " V is " + stateName(point.state) +
                                     " above ok points" + (point.message.empty() ? "" : " (" + point.message + ")"));
        if (!(point.delay > 0.0) || !std::isfinite(point.delay))
            throw std::runtime_error(name + ": delay " + figure(point.delay) + " s at " + volts(point.vdd) +
                                     " V is not positive");
        series.supplies.push_back(point.vdd);
        series.delays.push_back(point.delay);
    }

    // Require both k supplies
    for (double vdd : {kNominalSupply, kUpperSupply}) {
        bool found = std::any_of(series.supplies.begin(), series.supplies.end(),
                                 [&](double supply) { return sameSupply(supply, vdd); });
        if (found) continue;
        auto any = std::find_if(chosen.begin(), chosen.end(), [&](const EdgePoint* p) { return sameSupply(p->vdd, vdd); });
        if (any == chosen.end()) throw std::runtime_error(name + ": no point at " + volts(vdd) + " V");
        throw std::runtime_error(name + ": the point at " + volts(vdd) + " V is " + stateName((*any)->state) +
                                 ((*any)->message.empty() ? "" : " (" + (*any)->message + ")"));
    }
    return series;
}

ShippedFactor shippedFactor(const compare::Library& nominal, const compare::Library& upper, const ArcEdge& arc,
                            const std::string& table) {
    std::string output, upperOutput;
    const auto* group = unconditionalGroup(nominal, arc, output);
    const auto* upperGroup = unconditionalGroup(upper, arc, upperOutput);
    if (!group || !upperGroup)
        throw std::runtime_error((group ? upper.path : nominal.path) + ": " + arc.cell + " has no " + arc.kind +
                                 " group of " + arc.related + " without when");
    const auto* nominalTable = compare::findTable(*group, table);
    const auto* upperTable = compare::findTable(*upperGroup, table);
    if (!nominalTable || !upperTable)
        throw std::runtime_error((nominalTable ? upper.path : nominal.path) + ": " + arc.cell + " " + arc.related +
                                 " to " + output + " has no " + table);

    // Read both at the nominal grid's reference point
    const auto& grid = nominalTable->table;
    if (grid.index1.empty() || grid.index2.empty())
        throw std::runtime_error(nominal.path + ": " + arc.cell + " " + arc.related + " " + table + " is not two-dimensional");
    ShippedFactor factor;
    factor.table = table;
    factor.group = output + " " + arc.kind + " of " + arc.related + ", no when";
    factor.slew = grid.index1[grid.index1.size() / 2];
    factor.load = grid.index2[grid.index2.size() / 2];
    factor.nominal = grid.at(grid.index1.size() / 2, grid.index2.size() / 2);
    auto lookup = liberty::interpolate(upperTable->table, factor.slew, factor.load);
    factor.upper = lookup.value;
    factor.outside = lookup.outside;
    factor.k = kFactor(factor.nominal, factor.upper);
    return factor;
}

ArcStudy studyArc(const MeasuredSeries& series, const ShippedFactor& shipped) {
    ArcStudy study;
    study.arc = series.arc;
    study.shipped = shipped;
    for (std::size_t k = 0; k < series.supplies.size(); ++k) {
        if (sameSupply(series.supplies[k], kNominalSupply)) study.nominalDelay = series.delays[k];
        if (sameSupply(series.supplies[k], kUpperSupply)) study.upperDelay = series.delays[k];
    }
    study.measuredK = kFactor(study.nominalDelay, study.upperDelay);
    for (std::size_t k = 0; k < series.supplies.size(); ++k) {
        double vdd = series.supplies[k], measured = series.delays[k];
        study.supplies.push_back({vdd, measured, linearDelay(study.nominalDelay, study.measuredK, vdd) / measured,
                                  linearDelay(study.nominalDelay, shipped.k, vdd) / measured});
    }
    return study;
}

std::vector<ArcStudy> studyArcs(const std::vector<EdgePoint>& points, const compare::Library& nominal,
                                const compare::Library& upper, const std::string& models, double temperature) {
    std::vector<ArcStudy> studies;
    for (const auto& arc : sweptArcs(points, models, temperature)) {
        auto series = measuredSeries(points, arc, models, temperature);
        studies.push_back(studyArc(series, shippedFactor(nominal, upper, arc, "cell_" + arc.edge)));
    }
    if (studies.empty()) throw std::runtime_error("no swept arc at " + models + " and " + figure(temperature) + " C");
    return studies;
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median of nothing");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

LibraryFactors shippedFactors(const compare::Library& nominal, const compare::Library& upper,
                              const std::vector<ArcEdge>& arcs) {
    // Collect the k of each table kind per cell
    std::map<std::string, std::array<std::vector<double>, 4>> perCell;
    std::map<std::string, std::set<std::string>> arcNames;
    std::vector<std::string> order;
    std::array<std::vector<double>, 4> all;
    for (const auto& arc : arcs) {
        if (!perCell.count(arc.cell)) order.push_back(arc.cell);
        auto& lists = perCell[arc.cell];
        arcNames[arc.cell].insert(arc.related + " " + arc.kind);
        bool rise = arc.edge == "rise";
        std::array<std::pair<int, std::string>, 2> tables{
            std::pair<int, std::string>{rise ? 0 : 1, rise ? "cell_rise" : "cell_fall"},
            {rise ? 2 : 3, rise ? "rise_transition" : "fall_transition"}};
        for (const auto& [slot, table] : tables) {
            double k = shippedFactor(nominal, upper, arc, table).k;
            lists[slot].push_back(k);
            all[slot].push_back(k);
        }
    }

    // Take the medians
    auto factorsOf = [](const std::array<std::vector<double>, 4>& lists, const std::string& what) {
        for (const auto& list : lists)
            if (list.empty()) throw std::runtime_error(what + " lacks a rising or falling arc for its k-factors");
        return VoltFactors{median(lists[0]), median(lists[1]), median(lists[2]), median(lists[3])};
    };
    LibraryFactors factors;
    if (arcs.empty()) throw std::runtime_error("no arcs for the k-factors");
    factors.library = factorsOf(all, "the library");
    for (const auto& cell : order)
        factors.cells.push_back({cell, factorsOf(perCell[cell], cell), static_cast<int>(arcNames[cell].size())});
    return factors;
}

std::string conditionsName(double vdd) {
    std::string text = volts(vdd);
    std::replace(text.begin(), text.end(), '.', 'p');
    return "V" + text;
}

namespace {

// Brace depth at the start of every line, outside comments and strings
std::vector<int> lineDepths(const std::vector<std::string>& lines) {
    std::vector<int> depths;
    int depth = 0;
    bool comment = false;
    for (const auto& line : lines) {
        depths.push_back(depth);
        bool quoted = false;
        for (std::size_t k = 0; k < line.size(); ++k) {
            char c = line[k];
            char next = k + 1 < line.size() ? line[k + 1] : '\0';
            if (comment) {
                if (c == '*' && next == '/') comment = false, ++k;
            } else if (quoted) {
                if (c == '\\') ++k;
                else if (c == '"') quoted = false;
            } else if (c == '/' && next == '*') {
                comment = true;
                ++k;
            } else if (c == '"') {
                quoted = true;
            } else if (c == '{') {
                ++depth;
            } else if (c == '}') {
                --depth;
            }
        }
    }
    return depths;
}

void voltLines(std::ostringstream& out, const VoltFactors& factors, double scale, const std::string& indent) {
    out << indent << "k_volt_cell_rise : " << figure(factors.cellRise * scale) << ";\n"
        << indent << "k_volt_cell_fall : " << figure(factors.cellFall * scale) << ";\n"
        << indent << "k_volt_rise_transition : " << figure(factors.riseTransition * scale) << ";\n"
        << indent << "k_volt_fall_transition : " << figure(factors.fallTransition * scale) << ";\n";
}

std::string groupName(const std::string& cell) { return "cevtqa_k_" + cell; }

const char* kVoltNames[] = {"k_volt_cell_rise", "k_volt_cell_fall", "k_volt_rise_transition", "k_volt_fall_transition"};

// Read the written text back and check every insertion
void checkWritten(const std::string& text, const std::string& source, const LibraryFactors& factors,
                  const std::vector<double>& supplies, const liberty::Header& header) {
    auto library = liberty::parseText(text, source + " with k-factors");
    for (const char* name : kVoltNames)
        if (!library.attribute(name)) throw std::runtime_error(source + ": the written library lacks " + name);
    for (const auto& cell : factors.cells) {
        const auto* group = library.child("cell", cell.cell);
        const auto* named = group ? group->attribute("scaling_factors") : nullptr;
        if (!named || named->values.empty() || named->values.front().text != groupName(cell.cell))
            throw std::runtime_error(source + ": the written cell " + cell.cell + " does not name its scaling_factors");
        const auto* scaling = library.child("scaling_factors", groupName(cell.cell));
        if (!scaling) throw std::runtime_error(source + ": the written library lacks " + groupName(cell.cell));
        for (const char* name : kVoltNames)
            if (!scaling->attribute(name)) throw std::runtime_error(source + ": " + groupName(cell.cell) + " lacks " + name);
    }
    for (double vdd : supplies) {
        const auto* group = library.child("operating_conditions", conditionsName(vdd));
        const auto* voltage = group ? group->attribute("voltage") : nullptr;
        if (!voltage || voltage->values.empty())
            throw std::runtime_error(source + ": the written library lacks operating_conditions " + conditionsName(vdd));
        double written = liberty::parseNumber(voltage->values.front(), source) * header.units.voltage;
        if (!sameSupply(written, vdd))
            throw std::runtime_error(source + ": operating_conditions " + conditionsName(vdd) + " reads back " +
                                     figure(written) + " V");
    }
}

}  // namespace

std::string kFactorLibrary(const std::string& text, const std::string& source, const LibraryFactors& factors,
                           const std::vector<double>& supplies, const std::string& commandLine) {
    auto library = liberty::parseText(text, source);
    auto header = liberty::readHeader(library, source);

    // Refuse a library that already scales
    for (const char* name : kVoltNames)
        if (library.attribute(name)) throw std::runtime_error(source + ": the library already has " + name);
    if (!library.children("scaling_factors").empty())
        throw std::runtime_error(source + ": the library already has a scaling_factors group");
    for (double vdd : supplies)
        if (library.child("operating_conditions", conditionsName(vdd)))
            throw std::runtime_error(source + ": the library already has operating_conditions " + conditionsName(vdd));

    // Split into lines and find the insertion point
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    auto depths = lineDepths(lines);
    const std::regex defaultLine(R"(^\s*default_operating_conditions\s*:)");
    const std::regex cellLine(R"re(^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{)re");
    std::size_t insertAt = lines.size();
    for (std::size_t k = 0; k < lines.size(); ++k)
        if (depths[k] == 1 && std::regex_search(lines[k], defaultLine)) {
            insertAt = k + 1;
            break;
        }
    if (insertAt == lines.size())
        for (std::size_t k = 0; k < lines.size(); ++k)
            if (depths[k] == 1 && std::regex_search(lines[k], cellLine)) {
                insertAt = k;
                break;
            }
    if (insertAt == lines.size()) throw std::runtime_error(source + ": no default_operating_conditions and no cell");

    // Write the library's factors, each cell's group and the conditions
    double scale = header.units.voltage;
    std::ostringstream block;
    voltLines(block, factors.library, scale, "  ");
    for (const auto& cell : factors.cells) {
        block << "  scaling_factors (" << groupName(cell.cell) << ") {\n";
        voltLines(block, cell.factors, scale, "    ");
        block << "  }\n";
    }
    for (double vdd : supplies)
        block << "  operating_conditions (" << conditionsName(vdd) << ") {\n"
              << "    process : " << figure(header.nomProcess) << ";\n"
              << "    temperature : " << figure(header.nomTemperature) << ";\n"
              << "    voltage : " << figure(vdd / header.units.voltage) << ";\n"
              << "  }\n";

    // Name each cell's group in the cell
    std::set<std::string> named;
    std::ostringstream out;
    out << "/* Generated by cevtqa: " << commandLine << ", from " << source << " */\n";
    for (std::size_t k = 0; k < lines.size(); ++k) {
        if (k == insertAt) out << block.str();
        out << lines[k] << "\n";
        std::smatch match;
        if (depths[k] != 1 || !std::regex_search(lines[k], match, cellLine)) continue;
        auto cell = std::find_if(factors.cells.begin(), factors.cells.end(),
                                 [&](const CellFactors& c) { return c.cell == match[1].str(); });
        if (cell == factors.cells.end()) continue;
        out << "    scaling_factors : " << groupName(cell->cell) << ";\n";
        named.insert(cell->cell);
    }
    for (const auto& cell : factors.cells)
        if (!named.count(cell.cell)) throw std::runtime_error(source + ": no cell " + cell.cell + " to scale");

    std::string written = out.str();
    checkWritten(written, source, factors, supplies, header);
    return written;
}

std::vector<PathDelays> parseStaPath(const std::string& log, const std::vector<std::string>& conditions,
                                     double timeUnit, const std::string& where) {
    std::vector<std::string> expected{"default"};
    expected.insert(expected.end(), conditions.begin(), conditions.end());
    std::map<std::pair<std::string, std::string>, PathDelays> found;
    bool done = false;

    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.rfind("cevtqa sta", 0) != 0) continue;
        std::string at = where + ":" + std::to_string(number);
        if (line.rfind("cevtqa sta error:", 0) == 0) throw std::runtime_error(at + ": " + line.substr(11));
        if (line == "cevtqa sta done") {
            done = true;
            continue;
        }
        if (line.rfind("cevtqa sta ", 0) != 0) throw std::runtime_error(at + ": unparsed line: " + line);

        // Read the name=value fields
        std::istringstream fields(line.substr(11));
        std::map<std::string, std::string> values;
        for (std::string field; fields >> field;) {
            auto equals = field.find('=');
            if (equals == std::string::npos || equals == 0 || !values.insert({field.substr(0, equals), field.substr(equals + 1)}).second)
                throw std::runtime_error(at + ": garbled field '" + field + "' in: " + line);
        }
        auto number = [&](const std::string& key) {
            auto found = values.find(key);
            double value = 0.0;
            if (found == values.end() || !compare::readNumber(found->second, value))
                throw std::runtime_error(at + ": no number " + key + " in: " + line);
            return value;
        };
        PathDelays delays;
        if (!values.count("conditions") || !values.count("input"))
            throw std::runtime_error(at + ": no conditions or input in: " + line);
        delays.conditions = values["conditions"];
        delays.input = values["input"];
        if (delays.input != "rise" && delays.input != "fall")
            throw std::runtime_error(at + ": input " + delays.input + " is neither rise nor fall");
        if (std::find(expected.begin(), expected.end(), delays.conditions) == expected.end())
            throw std::runtime_error(at + ": conditions " + delays.conditions + " were not asked for");
        // OpenSTA keeps its scale in single precision, so the library's own unit scales the figures
        double scale = number("time_scale");
        if (std::fabs(scale / timeUnit - 1.0) > kSameScale)
            throw std::runtime_error(at + ": OpenSTA's time scale " + figure(scale) + " is not the library's " +
                                     figure(timeUnit));
        for (const auto& stage : kPathStages) {
            std::string key = stage;
            std::replace(key.begin(), key.end(), '/', '_');
            delays.stages.push_back(number(key) * timeUnit);
        }
        delays.path = number("path") * timeUnit;
        if (values.size() != kPathStages.size() + 4) throw std::runtime_error(at + ": unexpected fields in: " + line);
        delays.ok = true;
        if (!found.insert({{delays.conditions, delays.input}, delays}).second)
            throw std::runtime_error(at + ": " + delays.conditions + " " + delays.input + " printed twice");
    }
    if (!done) throw std::runtime_error(where + ": OpenSTA did not finish the script");

    // Return every condition once per edge, in the asked order
    std::vector<PathDelays> ordered;
    for (const auto& name : expected)
        for (const char* input : {"rise", "fall"}) {
            auto item = found.find({name, input});
            if (item == found.end()) throw std::runtime_error(where + ": no " + input + " path at " + name);
            ordered.push_back(item->second);
        }
    return ordered;
}

std::vector<PathDelays> timePathInSta(const std::string& library, const liberty::Header& header,
                                      const std::vector<std::string>& conditions, double slew, double load,
                                      const std::string& folder) {
    if (std::system("command -v sta > /dev/null 2>&1") != 0) throw std::runtime_error("OpenSTA (sta) is not on PATH");
    fs::create_directories(folder);

    // Write the settings and run the script
    std::ostringstream script;
    script << "set liberty_file {" << fs::absolute(library).string() << "}\n"
           << "set netlist {" << CEVTQA_SOURCE_DIR << "/sta/kfactor_path.v}\n"
           << "set top kfactor_path\n"
           << "set slew " << figure(slew / header.units.time) << "\n"
           << "set load " << figure(load / header.units.capacitance) << "\n"
           << "set stages {";
    for (const auto& stage : kPathStages) script << " " << stage;
    script << " }\nset held {b u2 B Y c u2 C Y}\nset conditions {";
    for (const auto& name : conditions) script << " " << name;
    script << " }\nsource {" << CEVTQA_SOURCE_DIR << "/sta/time_kfactor_path.tcl}\n";
    writeText(fs::path(folder) / "kfactor_path.tcl", script.str());
    std::string log = (fs::path(folder) / "kfactor_path.log").string();
    std::string command = "cd '" + folder + "' && sta -no_init -no_splash -exit kfactor_path.tcl > kfactor_path.log 2>&1";
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("sta exited with status " + std::to_string(status) + ", see " + log);
    return parseStaPath(readText(log), conditions, header.units.time, log);
}

namespace {

// Stimulus of the path, the same at every supply
struct PathSetup {
    kit::Kit kit;
    liberty::Header header;
    double slew = 0.0;
    double load = 0.0;
    double rampRise = 0.0;
    double rampFall = 0.0;
    std::string first, second, third;  // instance ports
};

// One input edge at one supply
struct PathJob {
    double vdd = 0.0;
    bool rising = true;
    characterise::Window window;
    characterise::Attempts attempts;
    bool done = false;
    PathDelays delays;
    std::array<double, 3> transitions{};
};

std::string instancePorts(const kit::Kit& kit, const std::string& cell, const std::map<std::string, std::string>& nodes) {
    std::string text;
    for (const auto& port : kit::subcircuitPorts(kit.netlist, cell)) {
        auto node = nodes.find(port);
        if (node == nodes.end()) throw std::runtime_error(cell + " has a port " + port + " that the path does not wire");
        text += (text.empty() ? "" : " ") + node->second;
    }
    return text;
}

std::string supplyText(double vdd) {
    std::string text = volts(vdd);
    std::replace(text.begin(), text.end(), '.', 'p');
    return text + "V";
}

// Session of the jobs at one supply
spice::Session pathSession(const PathSetup& setup, const std::vector<PathJob>& jobs,
                           const std::vector<std::size_t>& members, const std::string& name) {
    const auto& t = setup.header.thresholds;
    double vdd = jobs[members.front()].vdd;
    std::map<std::string, std::vector<double>> vectors;
    for (std::size_t j : members) {
        const PathJob& job = jobs[j];
        bool up = job.rising;

        // Alternate the edges of nodes a, n1, n2 and y
        std::array<bool, 4> rises{up, !up, up, !up};
        auto input = [&](int node) { return (rises[node] ? t.inputRise : t.inputFall) * vdd; };
        auto output = [&](int node) { return (rises[node] ? t.outputRise : t.outputFall) * vdd; };
        auto lower = [&](int node) { return (rises[node] ? t.slewLowerRise : t.slewUpperFall) * vdd; };
        auto upper = [&](int node) { return (rises[node] ? t.slewUpperRise : t.slewLowerFall) * vdd; };
        vectors["p_ramp"].push_back(up ? setup.rampRise : setup.rampFall);
        vectors["p_ta"].push_back(job.window.start);
        vectors["p_stop"].push_back(up ? job.window.second : job.window.stop);
        vectors["p_step"].push_back(job.window.step);
        vectors["p_temp"].push_back(spice::deckTemperature(25.0));
        vectors["p_v0"].push_back(up ? 0.0 : vdd);
        vectors["p_v1"].push_back(up ? vdd : 0.0);
        vectors["p_in"].push_back(input(0));
        vectors["p_o1"].push_back(output(1));
        vectors["p_i2"].push_back(input(1));
        vectors["p_o2"].push_back(output(2));
        vectors["p_i3"].push_back(input(2));
        vectors["p_o3"].push_back(output(3));
        for (int node = 1; node <= 3; ++node) {
            vectors["p_a" + std::to_string(node)].push_back(lower(node));
            vectors["p_z" + std::to_string(node)].push_back(upper(node));
        }
    }
    std::ostringstream vectorText;
    for (const auto& [vector, values] : vectors) vectorText << spice::vectorLines(vector, values);

    kit::Corner corner{"mos_tt_" + supplyText(vdd) + "_25C", "mos_tt", vdd, 25.0};
    auto fields = spice::cornerFields(corner);
    fields.insert({{"LOAD", spice::number(setup.load)},
                   {"FIRST", setup.first},
                   {"SECOND", setup.second},
                   {"THIRD", setup.third},
                   {"VECTORS", vectorText.str()},
                   {"COUNT", std::to_string(members.size())}});
    return {name, spice::render(spice::loadTemplate("path"), fields), static_cast<int>(members.size())};
}

// Judge one point and say what comes next
characterise::Next judgePath(PathJob& job, const spice::PointOutput& output,
                             double& neededStep) {
    double vdd = job.vdd;
    bool up = job.rising;
    std::array<double, 4> start{up ? 0.0 : vdd, up ? vdd : 0.0, up ? 0.0 : vdd, up ? vdd : 0.0};
    characterise::PointStatus status = characterise::PointStatus::Ok;
    std::ostringstream message;

    // Check every stage output's rail before the edge and at the end
    for (int node = 1; node <= 3; ++node) {
        auto before = output.get("b" + std::to_string(node));
        auto after = output.get("e" + std::to_string(node));
        double end = vdd - start[node];
        if (!before || !characterise::settled(*before, start[node], vdd)) {
            status = characterise::PointStatus::Unsettled;
            message << "stage " << node << " output at " << (before ? figure(*before) : "none") << " V before the edge; ";
        }
        if (!after || !characterise::settled(*after, end, vdd)) {
            status = characterise::PointStatus::Unsettled;
            message << "stage " << node << " output at " << (after ? figure(*after) : "none") << " V at the stop time; ";
        }
    }

    // Read the delays and transitions
    job.delays.stages.clear();
    for (const char* field : {"d1", "d2", "d3"}) {
        auto value = output.get(field);
        if (!value && status == characterise::PointStatus::Ok) {
            status = characterise::PointStatus::NoCrossing;
            message << "no crossing for " << field << "; ";
        }
        job.delays.stages.push_back(value ? *value : 0.0);
    }
    auto path = output.get("dp");
    if (!path && status == characterise::PointStatus::Ok) {
        status = characterise::PointStatus::NoCrossing;
        message << "no crossing for the path; ";
    }
    job.delays.path = path ? *path : 0.0;
    double fast = 1e300;
    for (int node = 1; node <= 3; ++node) {
        auto value = output.get("s" + std::to_string(node));
        job.transitions[node - 1] = value ? std::fabs(*value) : 0.0;
        if (value && std::fabs(*value) > 0.0) fast = std::min(fast, std::fabs(*value));
    }
    neededStep = fast < 1e299 ? stepNeeded(fast) : job.window.step;
    if (status == characterise::PointStatus::Ok && !(job.delays.path > 0.0)) {
        job.delays.message = "path delay " + figure(job.delays.path) + " s is not positive";
        return characterise::Next::Fail;
    }

    // Rerun a path delay past a fifth of its window, as the sweep does
    double stop = up ? job.window.second : job.window.stop;
    if (status == characterise::PointStatus::Ok && delayTooLong(job.delays.path, job.window.start, stop)) {
        status = characterise::PointStatus::Unsettled;
        message << "path delay " << figure(job.delays.path) << " s is more than a fifth of its window; ";
    }
    job.delays.message = message.str();
    return characterise::nextAction(status, job.window.step, neededStep, job.attempts);
}

// Expected delay and transitions of a supply from the two measured supplies above it
struct Expected {
    double delay = 0.0;
    double slow = 0.0;
    double fast = 0.0;
};

Expected expectedAt(const std::map<double, PathJob>& measured, double vdd, double seedDelay) {
    auto above = measured.upper_bound(vdd + kSameVolts);
    if (above == measured.end()) return {seedDelay, seedDelay, 0.1 * seedDelay};
    const PathJob& last = above->second;
    auto next = std::next(above);
    int steps = std::max(1, static_cast<int>(std::lround((above->first - vdd) / 0.025)));
    double growth = 1.0, slewGrowth = 1.0;
    if (next != measured.end()) {
        int between = std::max(1, static_cast<int>(std::lround((next->first - above->first) / 0.025)));
        growth = std::pow(last.delays.path / next->second.delays.path, static_cast<double>(steps) / between);
        double lastSlow = *std::max_element(last.transitions.begin(), last.transitions.end());
        double nextSlow = *std::max_element(next->second.transitions.begin(), next->second.transitions.end());
        slewGrowth = nextSlow > 0.0 ? std::pow(lastSlow / nextSlow, static_cast<double>(steps) / between) : growth;
    }
    growth = std::max(growth, 1.0);
    slewGrowth = std::max(slewGrowth, 1.0);
    Expected expected;
    expected.delay = last.delays.path * growth;
    expected.slow = *std::max_element(last.transitions.begin(), last.transitions.end()) * slewGrowth;
    double fast = 1e300;
    for (double transition : last.transitions)
        if (transition > 0.0) fast = std::min(fast, transition);
    expected.fast = (fast < 1e299 ? fast : expected.delay * 0.1) * slewGrowth;
    return expected;
}

// The path in ngspice from the top supply down, a few supplies a round
std::vector<PathDelays> simulatePath(const PathSetup& setup, const std::vector<double>& supplies,
                                     const std::map<std::pair<double, bool>, double>& seeds, int workers,
                                     spice::ResultCache* cache, const std::string& runRoot, KFactorResult& result) {
    std::map<double, PathJob> measuredRise, measuredFall;
    std::vector<PathDelays> delays;
    std::size_t perRound = static_cast<std::size_t>(std::max(1, workers));
    for (std::size_t first = 0; first < supplies.size(); first += perRound) {
        // Window each job from the supplies above
        std::vector<PathJob> jobs;
        for (std::size_t s = first; s < std::min(supplies.size(), first + perRound); ++s)
            for (bool rising : {true, false}) {
                PathJob job;
                job.vdd = supplies[s];
                job.rising = rising;
                double seed = seeds.at({supplies[s], rising});
                auto expected = expectedAt(rising ? measuredRise : measuredFall, supplies[s], seed);
                job.window = sweepWindow(setup.rampRise, setup.rampFall, expected.delay, expected.slow, expected.fast);
                job.delays.vdd = supplies[s];
                job.delays.input = rising ? "rise" : "fall";
                job.delays.conditions = conditionsName(supplies[s]);
                jobs.push_back(job);
            }

        // Run until every job is accepted or fails
        std::vector<std::size_t> todo(jobs.size());
        for (std::size_t j = 0; j < jobs.size(); ++j) todo[j] = j;
        for (int attempt = 0; !todo.empty(); ++attempt) {
            std::map<double, std::vector<std::size_t>> groups;
            for (std::size_t j : todo) groups[-jobs[j].vdd].push_back(j);
            std::vector<spice::Session> sessions;
            std::vector<std::vector<std::size_t>> members;
            for (const auto& [negative, list] : groups) {
                std::string name = "kfactor_path_mos_tt_" + supplyText(-negative) +
                                   (attempt ? "_retry" + std::to_string(attempt) : "");
                sessions.push_back(pathSession(setup, jobs, list, name));
                members.push_back(list);
            }
            std::string top = volts(-groups.begin()->first), bottom = volts(-groups.rbegin()->first);
            std::cout << "cevtqa: kfactor: path " << (top == bottom ? "at " + top : "from " + top + " to " + bottom)
                      << " V" << (attempt ? ", retry " + std::to_string(attempt) : "") << ", " << todo.size()
                      << " transients" << std::endl;
            auto results = spice::runSessions(setup.kit, runRoot, sessions, workers, cache, "kfactor path");

            std::vector<std::size_t> retry;
            for (std::size_t s = 0; s < sessions.size(); ++s) {
                result.sessions++;
                if (results[s].cached) result.cachedSessions++;
                else result.sessionSeconds += results[s].seconds;
                if (results[s].environment) throw std::runtime_error("session " + sessions[s].name + ": " + results[s].message);
                for (std::size_t p = 0; p < members[s].size(); ++p) {
                    PathJob& job = jobs[members[s][p]];
                    job.delays.session = sessions[s].name + " point " + std::to_string(p);
                    if (!results[s].ok) {
                        job.done = true;
                        job.delays.message = "session " + sessions[s].name + ": " + results[s].message;
                        continue;
                    }
                    double needed = 0.0;
                    auto next = judgePath(job, results[s].points.at(p), needed);
                    switch (next) {
                        case characterise::Next::Accept:
                            job.done = job.delays.ok = true;
                            job.delays.message.clear();
                            break;
                        case characterise::Next::RefineStep:
                            job.attempts.stepCorrections++;
                            job.window.step = needed;
                            retry.push_back(members[s][p]);
                            break;
                        case characterise::Next::HalveStep:
                            job.attempts.aborts++;
                            job.window.step *= 0.5;
                            retry.push_back(members[s][p]);
                            break;
                        case characterise::Next::DoubleWindow:
                            job.attempts.doublings++;
                            job.window = characterise::doubled(job.window, setup.rampRise, setup.rampFall);
                            retry.push_back(members[s][p]);
                            break;
                        case characterise::Next::Fail:
                            job.done = true;
                            job.delays.message = (job.delays.message.empty() ? "" : job.delays.message) + "after " +
                                                 std::to_string(job.attempts.doublings) + " doublings and " +
                                                 std::to_string(job.attempts.stepCorrections) + " step corrections";
                            break;
                    }
                }
            }
            todo = retry;
        }

        // Keep what was measured for the next round's windows
        for (const auto& job : jobs) {
            if (job.delays.ok) (job.rising ? measuredRise : measuredFall)[job.vdd] = job;
            delays.push_back(job.delays);
        }
    }
    return delays;
}

std::string csvHeader(const std::string& commandLine) { return "# Generated by cevtqa: " + commandLine + "\n"; }

std::string studyCsv(const KFactorResult& result) {
    std::ostringstream out;
    out << std::setprecision(9) << csvHeader(result.options.commandLine)
        << "cell,related,kind,edge,shipped_group,slew_s,load_f,shipped_outside,measured_1p20_s,measured_1p50_s,k_measured_per_v,k_shipped_per_v,vdd_v,measured_s,predicted_measured_k_s,"
           "ratio_measured_k,predicted_shipped_k_s,ratio_shipped_k\n";
    for (const auto& study : result.arcs)
        for (const auto& supply : study.supplies)
            out << study.arc.cell << "," << study.arc.related << "," << study.arc.kind << "," << study.arc.edge << ","
                << compare::csvField(study.shipped.group) << "," << study.shipped.slew << "," << study.shipped.load
                << "," << study.shipped.outside << ","
                << study.nominalDelay << "," << study.upperDelay << "," << study.measuredK << "," << study.shipped.k
                << "," << supply.vdd << "," << supply.measured << "," << supply.fromMeasured * supply.measured << ","
                << supply.fromMeasured << "," << supply.fromShipped * supply.measured << "," << supply.fromShipped
                << "\n";
    return out.str();
}

std::string pathCsv(const KFactorResult& result) {
    std::ostringstream out;
    out << std::setprecision(9) << csvHeader(result.options.commandLine) << "vdd_v,conditions,input,sta_ok,spice_ok";
    for (const char* tool : {"sta", "spice"}) {
        for (std::size_t k = 0; k < kPathStages.size(); ++k) out << "," << tool << "_stage" << k + 1 << "_s";
        out << "," << tool << "_path_s";
    }
    for (std::size_t k = 0; k < kPathStages.size(); ++k) out << ",ratio_stage" << k + 1;
    out << ",ratio_path,spice_session,message\n";
    for (const auto& row : result.path) {
        out << row.vdd << "," << row.sta.conditions << "," << row.input << "," << row.sta.ok << "," << row.spice.ok;
        for (const PathDelays* delays : {&row.sta, &row.spice}) {
            for (std::size_t k = 0; k < kPathStages.size(); ++k)
                out << "," << (delays->ok ? figure(delays->stages[k]) : "");
            out << "," << (delays->ok ? figure(delays->path) : "");
        }
        bool both = row.sta.ok && row.spice.ok;
        for (std::size_t k = 0; k < kPathStages.size(); ++k)
            out << "," << (both ? figure(row.sta.stages[k] / row.spice.stages[k]) : "");
        out << "," << (both ? figure(row.sta.path / row.spice.path) : "") << "," << compare::csvField(row.spice.session)
            << "," << compare::csvField(row.spice.message) << "\n";
    }
    return out.str();
}

}  // namespace

std::vector<PathDelays> simulatePathInSpice(const kit::Kit& kit, const liberty::Header& header, double slew, double load,
                                            const std::vector<double>& supplies,
                                            const std::map<std::pair<double, bool>, double>& seeds, int workers,
                                            spice::ResultCache* cache, const std::string& runRoot,
                                            KFactorResult& result) {
    PathSetup setup;
    setup.kit = kit;
    setup.header = header;
    const auto& t = header.thresholds;
    setup.slew = slew;
    setup.load = load;
    setup.rampRise = characterise::fullRamp(slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate);
    setup.rampFall = characterise::fullRamp(slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
    setup.first = instancePorts(kit, "sg13g2_inv_8", {{"A", "a"}, {"Y", "n1"}, {"VDD", "vdd"}, {"VSS", "0"}});
    setup.second = instancePorts(kit, "sg13g2_nand3_1",
                                 {{"A", "n1"}, {"B", "side"}, {"C", "side"}, {"Y", "n2"}, {"VDD", "vdd"}, {"VSS", "0"}});
    setup.third = instancePorts(kit, "sg13g2_inv_8", {{"A", "n2"}, {"Y", "y"}, {"VDD", "vdd"}, {"VSS", "0"}});
    return simulatePath(setup, supplies, seeds, workers, cache, runRoot, result);
}


KFactorResult runKFactor(const KFactorOptions& options) {
    auto start = std::chrono::steady_clock::now();
    if (options.points.empty()) throw std::invalid_argument("kfactor: no points file");
    if (!(options.pathStep > 0.0) || !(options.pathBottom <= options.pathTop))
        throw std::invalid_argument("kfactor: the path supplies are garbled");
    KFactorResult result;
    result.options = options;
    if (result.options.library.empty())
        result.options.library = std::string(CEVTQA_SOURCE_DIR) + "/liberty/typ_1p20V_25C/cevtqa_typ_1p20V_25C.lib";
    fs::path folder(options.out);
    fs::create_directories(folder);

    // Read the points and the shipped corners
    std::cout << "cevtqa: kfactor: reading " << options.points << std::endl;
    auto points = readPoints(options.points);
    auto kit = options.pdkRoot.empty() ? kit::openKitFromEnvironment(options.pdk) : kit::openKit(options.pdkRoot, options.pdk);
    auto arcs = sweptArcs(points, "mos_tt", 25.0);
    std::vector<std::string> cells{result.referenceCell, "sg13g2_nand3_1"};
    for (const auto& arc : arcs)
        if (std::find(cells.begin(), cells.end(), arc.cell) == cells.end()) cells.push_back(arc.cell);
    auto nominal = compare::readLibrary(kit.shippedLiberty(kNominalCorner), kNominalCorner, cells);
    auto upper = compare::readLibrary(kit.shippedLiberty(kUpperCorner), kUpperCorner, cells);

    // Study every arc and edge
    result.arcs = studyArcs(points, nominal, upper);
    std::cout << "cevtqa: kfactor: " << result.arcs.size() << " arcs and edges at mos_tt and 25 C" << std::endl;

    // Write the library with its factors and a condition per swept supply
    result.factors = shippedFactors(nominal, upper, arcs);
    std::set<double, std::greater<double>> swept;
    for (const auto& study : result.arcs)
        for (const auto& supply : study.supplies) swept.insert(std::round(supply.vdd * 1e4) / 1e4);
    std::vector<double> pathSupplies;
    for (int k = 0;; ++k) {
        double vdd = std::round((options.pathTop - k * options.pathStep) * 1e4) / 1e4;
        if (vdd < options.pathBottom - kSameVolts) break;
        pathSupplies.push_back(vdd);
        swept.insert(vdd);
    }
    std::vector<double> supplies(swept.begin(), swept.end());
    std::string source = result.options.library;
    std::string text = kFactorLibrary(readText(source), source, result.factors, supplies, options.commandLine);
    result.writtenLibrary = (folder / (fs::path(source).stem().string() + "_kfactor.lib")).string();
    writeText(result.writtenLibrary, text);
    std::cout << "cevtqa: kfactor: wrote " << result.writtenLibrary << " with " << supplies.size()
              << " operating conditions" << std::endl;

    // Time the path in OpenSTA at the reference point of inv_8
    auto reference = shippedFactor(nominal, upper, {result.referenceCell, "A", "combinational", "fall"}, "cell_fall");
    result.slew = reference.slew;
    result.load = reference.load;
    std::vector<std::string> conditions;
    for (double vdd : pathSupplies) conditions.push_back(conditionsName(vdd));
    auto header = liberty::readHeader(liberty::parseFile(result.writtenLibrary), result.writtenLibrary);
    auto timed = timePathInSta(result.writtenLibrary, header, conditions, result.slew, result.load,
                               (folder / "sta").string());
    std::cout << "cevtqa: kfactor: OpenSTA timed the path at " << conditions.size() << " conditions" << std::endl;

    // Simulate the path from the top down; OpenSTA's delays size the first windows
    std::map<std::pair<double, bool>, double> seeds;
    for (const auto& delays : timed)
        for (double vdd : pathSupplies)
            if (delays.conditions == conditionsName(vdd)) seeds[{vdd, delays.input == "rise"}] = delays.path;
    std::unique_ptr<spice::ResultCache> cache;
    if (!options.cache.empty()) cache = std::make_unique<spice::ResultCache>(options.cache, kit, spice::ngspiceVersion());
    auto simulated = simulatePathInSpice(kit, header, result.slew, result.load, pathSupplies, seeds, options.workers,
                                         cache.get(), (folder / "run").string(), result);

    // Pair the tools by supply and input edge
    for (const auto& spiceDelays : simulated) {
        PathRow row{spiceDelays.vdd, spiceDelays.input, {}, spiceDelays};
        for (const auto& staDelays : timed)
            if (staDelays.conditions == conditionsName(spiceDelays.vdd) && staDelays.input == spiceDelays.input)
                row.sta = staDelays;
        row.sta.vdd = spiceDelays.vdd;
        if (!row.spice.ok)
            result.failures.push_back("path at " + volts(row.vdd) + " V, " + row.input + " input: " + row.spice.message);
        result.path.push_back(row);
    }

    // Write the tables and the report section
    result.wallSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    writeText(folder / "kfactor.csv", studyCsv(result));
    writeText(folder / "kfactor_path.csv", pathCsv(result));
    writeText(folder / "kfactor.md",
              "<!-- Generated by cevtqa: " + options.commandLine + " -->\n" + report::kFactorSection(result));
    std::cout << "cevtqa: kfactor: " << result.sessions << " sessions (" << result.cachedSessions << " cached), "
              << figure(result.sessionSeconds) << " s of ngspice, " << figure(result.wallSeconds) << " s wall"
              << std::endl;
    return result;
}

}  // namespace cevtqa::scaling
