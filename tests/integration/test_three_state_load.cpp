// Load convention of a three-state output in OpenSTA
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/table.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

const std::string kDriver = "sg13g2_ebufn_4";
const std::string kInverter = "sg13g2_inv_1";
const std::string kStubLibrary = "cevtqa_inv1_stub";

// Middle slew of the delay tables
constexpr double kSlew = 0.174e-9;
// OpenSTA must land within this share of ngspice
constexpr double kBound = 0.10;
// Output of the receiving inv_1, in the timing deck and in its capacitance deck alike
constexpr double kInverterLoad = 1e-15;

std::string readText(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in) throw std::runtime_error("cannot read " + path);
    return text.str();
}

void writeText(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::string libertyNumber(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

// Edge capacitance of a pin in library units, as OpenSTA takes it in a max analysis: the top of the edge's range,
// else rise_ or fall_capacitance, else capacitance
double pinCapacitance(const liberty::Group& pin, const std::string& edge, const std::string& file) {
    if (const liberty::Attribute* range = pin.attribute(edge + "_capacitance_range")) {
        auto values = liberty::parseNumbers(*range, file);
        if (values.size() == 2) return values[1];
    }
    const liberty::Attribute* attribute = pin.attribute(edge + "_capacitance");
    if (!attribute) attribute = pin.attribute("capacitance");
    if (!attribute) throw liberty::Error(file, pin.line, "pin " + pin.args.at(0) + " has no capacitance");
    return liberty::parseNumber(attribute->values.at(0), file);
}

// Offset of the first character of a 1-based line
std::size_t lineOffset(const std::string& text, int line) {
    std::size_t offset = 0;
    for (int l = 1; l < line; ++l) {
        offset = text.find('\n', offset);
        if (offset == std::string::npos) throw std::runtime_error("text ends before line " + std::to_string(line));
        ++offset;
    }
    return offset;
}

// Span of the library text and what replaces it
struct Edit {
    std::size_t begin = 0;
    std::size_t end = 0;
    std::string text;
};

std::string applyEdits(const std::string& text, std::vector<Edit> edits) {
    std::sort(edits.begin(), edits.end(), [](const Edit& a, const Edit& b) { return a.begin > b.begin; });
    std::string result = text;
    for (const auto& edit : edits) result.replace(edit.begin, edit.end - edit.begin, edit.text);
    return result;
}

// Removal of a cell group, when the library holds the cell
std::vector<Edit> cellRemoval(const std::string& text, const liberty::Group& library, const std::string& cell,
                              const std::string& file) {
    const liberty::Group* group = library.child("cell", cell);
    if (!group) return {};
    Edit edit;
    edit.begin = lineOffset(text, group->line);
    std::size_t at = text.find('{', edit.begin);
    int depth = 0;
    bool quoted = false;
    for (; at < text.size(); ++at) {
        char c = text[at];
        if (quoted) {
            if (c == '\\') ++at;
            else if (c == '"') quoted = false;
        } else if (c == '"') {
            quoted = true;
        } else if (c == '/' && text.compare(at, 2, "/*") == 0) {
            at = text.find("*/", at + 2);
            if (at == std::string::npos) break;
            ++at;
        } else if (c == '{') {
            ++depth;
        } else if (c == '}' && --depth == 0) {
            break;
        }
    }
    if (at >= text.size()) throw liberty::Error(file, group->line, "cell " + cell + " is never closed");
    edit.end = text.find('\n', at);
    edit.end = edit.end == std::string::npos ? text.size() : edit.end + 1;
    return {edit};
}

// Every Z table of ebufn_4 indexed by the external capacitor: index_2 of a rising table less Z's rise capacitance,
// of a falling table less its fall capacitance
std::vector<Edit> externalCapacitorEdits(const std::string& text, const liberty::Group& library,
                                         const liberty::Header& header, const std::string& file) {
    const liberty::Group& pin = *library.child("cell", kDriver)->child("pin", "Z");
    std::map<std::string, double> offsets{{"rise", pinCapacitance(pin, "rise", file)},
                                          {"fall", pinCapacitance(pin, "fall", file)}};
    std::vector<Edit> edits;
    for (const liberty::Group* timing : pin.children("timing")) {
        for (const liberty::Group& table : timing->groups) {
            std::string edge;
            if (table.type == "cell_rise" || table.type == "rise_transition") edge = "rise";
            if (table.type == "cell_fall" || table.type == "fall_transition") edge = "fall";
            if (edge.empty()) continue;
            std::string name = table.args.empty() ? "" : table.args.front();
            auto found = header.templates.find(name);
            if (found == header.templates.end() || found->second.variable2 != "total_output_net_capacitance")
                throw liberty::Error(file, table.line, table.type + " of Z has no load as its second variable");

            // Take the table's own index_2, else the template's
            std::vector<double> index;
            const liberty::Attribute* own = table.attribute("index_2");
            if (own) {
                index = liberty::parseNumbers(*own, file);
            } else {
                for (double value : found->second.index2) index.push_back(value / header.units.capacitance);
            }
            std::string shifted = "index_2 (\"";
            for (std::size_t k = 0; k < index.size(); ++k) {
                double value = index[k] - offsets[edge];
                if (value <= 0.0)
                    throw liberty::Error(file, table.line, table.type + " of Z has index_2 below Z's capacitance");
                shifted += (k ? ", " : "") + libertyNumber(value);
            }
            shifted += "\");";

            // Replace the own index_2, or open the table with one
            Edit edit;
            if (own) {
                edit.begin = text.find("index_2", lineOffset(text, own->line));
                edit.end = text.find(';', edit.begin);
                if (edit.begin == std::string::npos || edit.end == std::string::npos)
                    throw liberty::Error(file, own->line, "index_2 not found in the text");
                ++edit.end;
                edit.text = shifted;
            } else {
                edit.begin = edit.end = text.find('{', lineOffset(text, table.line)) + 1;
                edit.text = "\n          " + shifted;
            }
            edits.push_back(edit);
        }
    }
    if (edits.empty()) throw liberty::Error(file, pin.line, "pin Z of " + kDriver + " has no delay tables");
    return edits;
}

// Liberty of inv_1 with the measured input capacitance and no timing
std::string inverterStub(const liberty::Header& header, double rise, double fall) {
    const auto& t = header.thresholds;
    auto percent = [](double fraction) { return libertyNumber(100.0 * fraction); };
    double scale = header.units.capacitance;
    std::ostringstream out;
    out << "library (" << kStubLibrary << ") {\n"
        << "  delay_model : table_lookup;\n"
        << "  time_unit : \"" << header.timeUnit << "\";\n"
        << "  voltage_unit : \"" << header.voltageUnit << "\";\n";
    if (!header.currentUnit.empty()) out << "  current_unit : \"" << header.currentUnit << "\";\n";
    if (!header.leakagePowerUnit.empty()) out << "  leakage_power_unit : \"" << header.leakagePowerUnit << "\";\n";
    if (!header.pullingResistanceUnit.empty())
        out << "  pulling_resistance_unit : \"" << header.pullingResistanceUnit << "\";\n";
    out << "  capacitive_load_unit (" << header.capacitiveLoadUnit << ");\n"
        << "  input_threshold_pct_rise : " << percent(t.inputRise) << ";\n"
        << "  input_threshold_pct_fall : " << percent(t.inputFall) << ";\n"
        << "  output_threshold_pct_rise : " << percent(t.outputRise) << ";\n"
        << "  output_threshold_pct_fall : " << percent(t.outputFall) << ";\n"
        << "  slew_lower_threshold_pct_rise : " << percent(t.slewLowerRise) << ";\n"
        << "  slew_upper_threshold_pct_rise : " << percent(t.slewUpperRise) << ";\n"
        << "  slew_lower_threshold_pct_fall : " << percent(t.slewLowerFall) << ";\n"
        << "  slew_upper_threshold_pct_fall : " << percent(t.slewUpperFall) << ";\n"
        << "  slew_derate_from_library : " << libertyNumber(header.slewDerate) << ";\n"
        << "  nom_process : " << libertyNumber(header.nomProcess) << ";\n"
        << "  nom_temperature : " << libertyNumber(header.nomTemperature) << ";\n"
        << "  nom_voltage : " << libertyNumber(header.nomVoltage) << ";\n"
        << "  cell (" << kInverter << ") {\n"
        << "    pin (A) {\n"
        << "      direction : input;\n"
        << "      capacitance : " << libertyNumber(std::max(rise, fall) / scale) << ";\n"
        << "      rise_capacitance : " << libertyNumber(rise / scale) << ";\n"
        << "      fall_capacitance : " << libertyNumber(fall / scale) << ";\n"
        << "    }\n"
        << "    pin (Y) {\n"
        << "      direction : output;\n"
        << "      function : \"!A\";\n"
        << "    }\n"
        << "  }\n"
        << "}\n";
    return out.str();
}

// Instance line with nodes in the subcircuit's port order
std::string instance(const kit::Kit& kit, const std::string& name, const std::string& cell,
                     const std::map<std::string, std::string>& nodes) {
    std::string line = name;
    for (const auto& port : kit::subcircuitPorts(kit.netlist, cell)) line += " " + nodes.at(port);
    return line + " " + cell + "\n";
}

// Stimulus shared by the decks: A low, rising at first, falling at second
struct Stimulus {
    double vdd = 0.0;
    double rampUp = 0.0;
    double rampDown = 0.0;
    double first = 0.2e-9;
    double second = 0.0;
    double stop = 0.0;
    double step = 0.25e-12;
};

std::string deckHead(const std::string& title, const kit::Corner& corner, const Stimulus& s) {
    auto n = [](double value) { return spice::number(value); };
    std::ostringstream out;
    out << "* " << title << "\n"
        << ".lib cornerMOSlv.lib " << corner.models << "\n"
        << ".include sg13g2_stdcell.spice\n"
        << "vdd vdd 0 " << n(s.vdd) << "\n"
        << "va a 0 pwl(0 0 " << n(s.first) << " 0 " << n(s.first + s.rampUp) << " " << n(s.vdd) << " "
        << n(s.second) << " " << n(s.vdd) << " " << n(s.second + s.rampDown) << " 0)\n";
    return out.str();
}

std::string controlHead(const kit::Corner& corner, const Stimulus& s) {
    auto n = [](double value) { return spice::number(value); };
    std::ostringstream out;
    out << ".control\n"
        << "reset\n"
        << "option temp=" << n(corner.temperature) << "\n"
        << "set num_threads=1\n"
        << "echo \"cevtqa ready\"\n"
        << "tran " << n(s.step) << " " << n(s.stop) << " 0 " << n(s.step) << "\n";
    return out.str();
}

// Middle slew ramps of the written thresholds
Stimulus middleStimulus(const liberty::Header& header, const kit::Corner& corner) {
    const auto& t = header.thresholds;
    Stimulus stimulus;
    stimulus.vdd = corner.vdd;
    stimulus.rampUp = characterise::fullRamp(kSlew, t.slewLowerRise, t.slewUpperRise, header.slewDerate);
    stimulus.rampDown = characterise::fullRamp(kSlew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
    stimulus.second = stimulus.first + stimulus.rampUp + 1.5e-9;
    stimulus.stop = stimulus.second + stimulus.rampDown + 1.5e-9;
    std::printf("slew %.4g ps: ramps %.4g / %.4g ps, step %.3g ps\n", kSlew * 1e12, stimulus.rampUp * 1e12,
                stimulus.rampDown * 1e12, stimulus.step * 1e12);
    return stimulus;
}

// Enabled ebufn_4 from node a to node z
std::string driverLine(const kit::Kit& kit) {
    return instance(kit, "xdrv", kDriver, {{"A", "a"}, {"TE_B", "0"}, {"Z", "z"}, {"VDD", "vdd"}, {"VSS", "0"}});
}

// inv_1 on node z with its output capacitor
std::string inverterLines(const kit::Kit& kit) {
    return instance(kit, "xrcv", kInverter, {{"A", "z"}, {"Y", "y"}, {"VDD", "vdd"}, {"VSS", "0"}}) + "cy y 0 " +
           spice::number(kInverterLoad) + "\n";
}

// A to Z delays of both edges and the levels of Z between them
spice::Session delaySession(const std::string& name, const std::string& title, const std::string& cells,
                            const kit::Corner& corner, const liberty::Header& header, const Stimulus& stimulus) {
    auto n = [](double value) { return spice::number(value); };
    const auto& t = header.thresholds;
    std::ostringstream deck;
    deck << deckHead(title, corner, stimulus) << cells << controlHead(corner, stimulus)
         << "meas tran m_rise trig v(a) val=" << n(t.inputRise * corner.vdd) << " rise=1 targ v(z) val="
         << n(t.outputRise * corner.vdd) << " rise=1\n"
         << "meas tran m_fall trig v(a) val=" << n(t.inputFall * corner.vdd) << " fall=1 targ v(z) val="
         << n(t.outputFall * corner.vdd) << " fall=1\n"
         << "meas tran m_low find v(z) at=" << n(stimulus.first) << "\n"
         << "meas tran m_high find v(z) at=" << n(stimulus.second) << "\n"
         << "let m_end = v(z)[length(v(z)) - 1]\n"
         << "echo \"cevtqa point=0 rise=$&m_rise fall=$&m_fall low=$&m_low high=$&m_high end=$&m_end\"\n"
         << "quit\n.endc\n.end\n";
    return {name, deck.str(), 1};
}

// Charge into inv_1's A on each edge of the ramp
spice::Session inverterCapacitanceSession(const kit::Kit& kit, const kit::Corner& corner, const Stimulus& stimulus) {
    auto n = [](double value) { return spice::number(value); };
    std::ostringstream deck;
    deck << deckHead(kInverter + " A capacitance, Y on a small capacitor", corner, stimulus)
         << instance(kit, "xrcv", kInverter, {{"A", "a"}, {"Y", "y"}, {"VDD", "vdd"}, {"VSS", "0"}})
         << "cy y 0 " << n(kInverterLoad) << "\n"
         << controlHead(corner, stimulus)
         << "meas tran m_qrise integ i(va) from=" << n(stimulus.first) << " to=" << n(stimulus.second) << "\n"
         << "meas tran m_qfall integ i(va) from=" << n(stimulus.second) << " to=" << n(stimulus.stop) << "\n"
         << "echo \"cevtqa point=0 qrise=$&m_qrise qfall=$&m_qfall\"\n"
         << "quit\n.endc\n.end\n";
    return {"inv1_capacitance", deck.str(), 1};
}

// Rise and fall delays of a delay session, each edge from a settled level
void readDelays(const spice::SessionResult& result, const std::string& name, const kit::Corner& corner,
                std::pair<double, double>& delays) {
    const auto& point = result.points.at(0);
    auto low = point.get("low"), high = point.get("high"), end = point.get("end");
    ASSERT_TRUE(low && high && end) << name << " printed no level of Z";
    ASSERT_TRUE(characterise::settled(*low, 0.0, corner.vdd)) << name << " starts at " << *low;
    ASSERT_TRUE(characterise::settled(*high, corner.vdd, corner.vdd)) << name << " reaches " << *high;
    ASSERT_TRUE(characterise::settled(*end, 0.0, corner.vdd)) << name << " ends at " << *end;
    auto rise = point.get("rise"), fall = point.get("fall");
    ASSERT_TRUE(rise && fall) << name << " found no crossing of Z";
    delays = {*rise, *fall};
}

// inv_1 stub from the measured charge, its rise and fall capacitance returned
void writeInverterStub(const spice::SessionResult& result, const liberty::Header& header, const kit::Corner& corner,
                       const std::string& path, std::pair<double, double>& capacitance) {
    const auto& charge = result.points.at(0);
    auto qRise = charge.get("qrise"), qFall = charge.get("qfall");
    ASSERT_TRUE(qRise && qFall) << "inv_1 capacitance deck printed no charge";
    double rise = -*qRise / corner.vdd, fall = *qFall / corner.vdd;
    std::printf("inv_1 A: rise %.4g fF, fall %.4g fF (Y on %.3g fF)\n", rise * 1e15, fall * 1e15,
                kInverterLoad * 1e15);
    ASSERT_GT(rise, 0.0);
    ASSERT_GT(fall, 0.0);
    writeText(path, inverterStub(header, rise, fall));
    capacitance = {rise, fall};
}

// Written library with the pin capacitances of ebufn_4
struct Written {
    std::string path;
    std::string text;
    liberty::Group library;
    liberty::Header header;
    double zRise = 0.0;  // farads
    double zFall = 0.0;
    double aRise = 0.0;
    double aFall = 0.0;
};

void readWritten(Written& written) {
    written.path = testing_support::writtenLibrary();
    std::printf("written library %s\n", written.path.c_str());
    written.text = readText(written.path);
    written.library = liberty::parseText(written.text, written.path);
    written.header = liberty::readHeader(written.library, written.path);
    const liberty::Group* driver = written.library.child("cell", kDriver);
    ASSERT_NE(driver, nullptr) << written.path << " holds no " << kDriver
                               << ", so its A to Z arcs cannot be timed in OpenSTA against ngspice";
    const liberty::Group* output = driver->child("pin", "Z");
    const liberty::Group* input = driver->child("pin", "A");
    ASSERT_TRUE(output && input) << kDriver << " in " << written.path << " lacks pin Z or A";
    double scale = written.header.units.capacitance;
    written.zRise = pinCapacitance(*output, "rise", written.path) * scale;
    written.zFall = pinCapacitance(*output, "fall", written.path) * scale;
    written.aRise = pinCapacitance(*input, "rise", written.path) * scale;
    written.aFall = pinCapacitance(*input, "fall", written.path) * scale;
    std::printf("written %s: Z %.4g / %.4g fF, A %.4g / %.4g fF (rise / fall)\n", kDriver.c_str(),
                written.zRise * 1e15, written.zFall * 1e15, written.aRise * 1e15, written.aFall * 1e15);
}

// Delay against ngspice and the load it was read at
std::string comparison(double delay, double spice, double load) {
    char cell[64];
    std::snprintf(cell, sizeof cell, "%.4g ps %+.1f%% @%.4g fF", delay * 1e12, 100.0 * (delay / spice - 1.0),
                  load * 1e15);
    return cell;
}

struct StaFigures {
    bool ok = false;
    std::string message;
    double rise = 0.0;  // seconds
    double fall = 0.0;
    double riseLoad = 0.0;  // farads
    double fallLoad = 0.0;
    double riseSlew = 0.0;  // seconds, as looked up
    double fallSlew = 0.0;
    std::string receiver;
    int disabledEdges = -1;  // of the disabled cell, when one is named
    int cellEdges = -1;
};

// Settings shared by every run of time_ebufn4.tcl
std::string scriptHead(const std::vector<std::string>& libraries, const std::string& top) {
    std::ostringstream script;
    script << "set liberty_files {";
    for (const auto& library : libraries) script << " {" << library << "}";
    script << " }\n"
           << "set netlist {" << CEVTQA_CASES << "/sta/" << top << ".v}\n"
           << "set top " << top << "\n";
    return script.str();
}

// OpenSTA's scale of a unit, refused when it is not the library's
bool readScale(const std::map<std::string, std::string>& values, const std::string& key, double library,
               double& scale, std::string& message) {
    scale = std::stod(values.at(key));
    if (std::fabs(scale / library - 1.0) <= 1e-6) return true;
    message = "OpenSTA's " + key + " " + values.at(key) + " is not the library's " + libertyNumber(library);
    return false;
}

// Run the script after its settings and read its one figures line in SI
StaFigures runScript(const std::string& folder, const std::string& label, const std::string& settings,
                     const liberty::Header& header, bool disabled) {
    StaFigures figures;
    writeText(folder + "/" + label + ".tcl",
              settings + "source {" + CEVTQA_SOURCE_DIR + "/sta/time_ebufn4.tcl}\n");

    // Run OpenSTA in the folder
    std::string command = "cd '" + folder + "' && sta -no_init -no_splash -exit " + label + ".tcl > " + label +
                          ".log 2>&1";
    int status = std::system(command.c_str());
    std::string log = folder + "/" + label + ".log";
    if (status != 0) {
        figures.message = "sta exited with status " + std::to_string(status) + ", see " + log;
        return figures;
    }
    std::istringstream lines(readText(log));
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("cevtqa sta ", 0) != 0) continue;
        std::istringstream fields(line.substr(11));
        std::map<std::string, std::string> values;
        std::string field;
        while (fields >> field) {
            auto equals = field.find('=');
            if (equals != std::string::npos) values[field.substr(0, equals)] = field.substr(equals + 1);
        }
        try {
            double time = 0.0, capacitance = 0.0;
            if (!readScale(values, "time_scale", header.units.time, time, figures.message) ||
                !readScale(values, "cap_scale", header.units.capacitance, capacitance, figures.message))
                return figures;
            figures.rise = std::stod(values.at("rise")) * time;
            figures.fall = std::stod(values.at("fall")) * time;
            figures.riseLoad = std::stod(values.at("rise_load")) * capacitance;
            figures.fallLoad = std::stod(values.at("fall_load")) * capacitance;
            figures.riseSlew = std::stod(values.at("rise_slew")) * time;
            figures.fallSlew = std::stod(values.at("fall_slew")) * time;
            figures.receiver = values.at("receiver");
            if (disabled) {
                figures.disabledEdges = std::stoi(values.at("disabled_edges"));
                figures.cellEdges = std::stoi(values.at("cell_edges"));
            }
            figures.ok = true;
        } catch (const std::exception&) {
            figures.message = "garbled figures line in " + log + ": " + line;
        }
        return figures;
    }
    figures.message = "sta printed no figures line, see " + log;
    return figures;
}

// A to Z of drv at the middle slew, z loaded by its receiver alone
StaFigures runSta(const std::string& folder, const std::string& label, const std::vector<std::string>& libraries,
                  const std::string& top, const liberty::Header& header, const std::string& disabled = "") {
    std::string settings =
        scriptHead(libraries, top) + "set slew " + libertyNumber(kSlew / header.units.time) + "\n";
    if (!disabled.empty()) settings += "set disabled " + disabled + "\n";
    return runScript(folder, label, settings, header, !disabled.empty());
}

// TE_B to Z of drv at a given slew, with an external capacitor on port z
StaFigures runEnableSta(const std::string& folder, const std::string& label, const std::string& library,
                        const std::string& top, const liberty::Header& header, double slew, double load) {
    char numbers[96];
    std::snprintf(numbers, sizeof numbers, "set slew %.9g\nset load %.9g\n", slew / header.units.time,
                  load / header.units.capacitance);
    return runScript(folder, label, scriptHead({library}, top) + "set enable 1\n" + numbers, header, false);
}

void printRunTime(std::chrono::steady_clock::time_point start, double cpu) {
    std::printf("%.0f s, %.0f s of ngspice and sta CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}

// Interval of an index that holds x strictly inside, clear of both grid points; -1 when there is none
int gridInterval(const std::vector<double>& index, double x) {
    for (std::size_t k = 0; k + 1 < index.size(); ++k) {
        double margin = 1e-3 * (index[k + 1] - index[k]);
        if (x > index[k] + margin && x < index[k + 1] - margin) return static_cast<int>(k);
    }
    return -1;
}

}  // namespace

TEST(ThreeStateLoad, OpenStaAgainstNgspice) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName("typ_1p20V_25C");

    // Read the written library, which must hold ebufn_4
    Written written;
    ASSERT_NO_FATAL_FAILURE(readWritten(written));
    const auto& header = written.header;
    Stimulus stimulus = middleStimulus(header, corner);

    // Write the two timing decks and the inv_1 capacitance deck
    const std::vector<std::pair<std::string, std::string>> receivers{
        {"inv_1", inverterLines(kit)},
        {"ebufn_4", instance(kit, "xrcv", kDriver, {{"A", "z"}, {"TE_B", "0"}, {"Z", "y"}, {"VDD", "vdd"},
                                                    {"VSS", "0"}})}};
    std::vector<spice::Session> sessions;
    for (const auto& [name, lines] : receivers)
        sessions.push_back(delaySession("ebufn4_into_" + name, kDriver + " into " + name + ", A rising then falling",
                                        driverLine(kit) + lines, corner, header, stimulus));
    sessions.push_back(inverterCapacitanceSession(kit, corner, stimulus));
    std::string folder = testing_support::runFolder("three_state_load");
    std::printf("running %zu ngspice decks in %s\n", sessions.size(), folder.c_str());
    std::fflush(stdout);
    auto results = spice::runSessions(kit, folder + "/spice", sessions, 2);
    for (std::size_t s = 0; s < sessions.size(); ++s) ASSERT_TRUE(results[s].ok) << results[s].message;

    // Read the delays of both receivers
    std::vector<std::pair<double, double>> simulated(receivers.size());
    for (std::size_t s = 0; s < receivers.size(); ++s) {
        ASSERT_NO_FATAL_FAILURE(readDelays(results[s], sessions[s].name, corner, simulated[s]));
        std::printf("ngspice into %s: rise %.4g ps, fall %.4g ps\n", receivers[s].first.c_str(),
                    simulated[s].first * 1e12, simulated[s].second * 1e12);
    }

    // Write the inv_1 stub from its measured input capacitance
    std::string stub = folder + "/inv1_stub.lib";
    std::pair<double, double> inverter;
    ASSERT_NO_FATAL_FAILURE(writeInverterStub(results[2], header, corner, stub, inverter));

    // Write the library as written and a copy indexed by the external capacitor, both without inv_1
    const std::string& text = written.text;
    auto removal = cellRemoval(text, written.library, kInverter, written.path);
    auto shift = externalCapacitorEdits(text, written.library, header, written.path);
    std::string asWritten = folder + "/written.lib", external = folder + "/external_capacitor.lib";
    writeText(asWritten, applyEdits(text, removal));
    shift.insert(shift.end(), removal.begin(), removal.end());
    writeText(external, applyEdits(text, shift));

    // Time both netlists with both libraries, inv_1 from the stub alone
    const std::vector<std::string> tops{"ebufn4_inv1", "ebufn4_ebufn4"};
    const std::vector<std::string> expected{kStubLibrary + "/" + kInverter, header.libraryName + "/" + kDriver};
    const std::vector<std::pair<double, double>> pins{inverter, {written.aRise, written.aFall}};
    const std::vector<std::pair<std::string, std::string>> ways{{"written", asWritten}, {"external", external}};
    std::vector<std::vector<StaFigures>> timed(tops.size());
    for (std::size_t r = 0; r < tops.size(); ++r) {
        for (const auto& [label, chosen] : ways) {
            std::printf("timing %s with the %s library\n", tops[r].c_str(), label.c_str());
            std::fflush(stdout);
            auto figures = runSta(folder, tops[r] + "_" + label, {stub, chosen}, tops[r], header);
            ASSERT_TRUE(figures.ok) << figures.message;
            EXPECT_EQ(figures.receiver, expected[r]) << tops[r] << " linked its receiver elsewhere";

            // Check that the net holds Z and the receiver's pin, nothing else
            EXPECT_NEAR(figures.riseLoad / (written.zRise + pins[r].first), 1.0, 1e-3) << tops[r] << " rising load";
            EXPECT_NEAR(figures.fallLoad / (written.zFall + pins[r].second), 1.0, 1e-3) << tops[r] << " falling load";
            timed[r].push_back(figures);
        }
    }

    // Print both conventions, then hold the written one to ngspice
    std::printf("%s A to Z at %.4g ps slew: ngspice, OpenSTA with the library as written (total net capacitance) "
                "and with Z's index_2 less Z's capacitance (external capacitor)\n",
                kDriver.c_str(), kSlew * 1e12);
    std::printf("  %-8s %-5s %9s %21s %21s\n", "receiver", "edge", "ngspice", "written", "external capacitor");
    for (std::size_t r = 0; r < tops.size(); ++r) {
        for (int edge = 0; edge < 2; ++edge) {
            double spice = edge == 0 ? simulated[r].first : simulated[r].second;
            std::string cells[2];
            for (int way = 0; way < 2; ++way) {
                const auto& figures = timed[r][way];
                cells[way] = edge == 0 ? comparison(figures.rise, spice, figures.riseLoad)
                                       : comparison(figures.fall, spice, figures.fallLoad);
            }
            std::printf("  %-8s %-5s %6.4g ps %21s %21s\n", receivers[r].first.c_str(), edge == 0 ? "rise" : "fall",
                        spice * 1e12, cells[0].c_str(), cells[1].c_str());
        }
    }
    for (std::size_t r = 0; r < tops.size(); ++r) {
        const auto& figures = timed[r][0];
        EXPECT_NEAR(figures.rise / simulated[r].first, 1.0, kBound) << "rising Z into " << receivers[r].first;
        EXPECT_NEAR(figures.fall / simulated[r].second, 1.0, kBound) << "falling Z into " << receivers[r].first;
    }
    printRunTime(start, cpu);
}

TEST(ThreeStateLoad, BusWithADisabledDriver) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName("typ_1p20V_25C");

    // Read the written library, which must hold ebufn_4
    Written written;
    ASSERT_NO_FATAL_FAILURE(readWritten(written));
    const auto& header = written.header;
    Stimulus stimulus = middleStimulus(header, corner);

    // Write a timing deck per level of the disabled driver's A, then the inv_1 capacitance deck
    const std::vector<std::pair<std::string, std::string>> levels{{"low", "0"}, {"high", "vdd"}};
    std::vector<spice::Session> sessions;
    for (const auto& [level, node] : levels) {
        std::string disabled =
            instance(kit, "xoff", kDriver, {{"A", node}, {"TE_B", "vdd"}, {"Z", "z"}, {"VDD", "vdd"}, {"VSS", "0"}});
        sessions.push_back(delaySession("ebufn4_bus_a_" + level,
                                        kDriver + " on a bus with a disabled " + kDriver + " (A " + level +
                                            ") and " + kInverter + ", A rising then falling",
                                        driverLine(kit) + disabled + inverterLines(kit), corner, header, stimulus));
    }
    sessions.push_back(inverterCapacitanceSession(kit, corner, stimulus));
    std::string folder = testing_support::runFolder("three_state_bus");
    std::printf("running %zu ngspice decks in %s\n", sessions.size(), folder.c_str());
    std::fflush(stdout);
    auto results = spice::runSessions(kit, folder + "/spice", sessions, 2);
    for (std::size_t s = 0; s < sessions.size(); ++s) ASSERT_TRUE(results[s].ok) << results[s].message;

    // Read the delays with either level on the disabled driver
    std::vector<std::pair<double, double>> simulated(levels.size());
    for (std::size_t l = 0; l < levels.size(); ++l) {
        ASSERT_NO_FATAL_FAILURE(readDelays(results[l], sessions[l].name, corner, simulated[l]));
        std::printf("ngspice with the disabled A %s: rise %.4g ps, fall %.4g ps\n", levels[l].first.c_str(),
                    simulated[l].first * 1e12, simulated[l].second * 1e12);
    }

    // Write the inv_1 stub and the library as written without inv_1
    std::string stub = folder + "/inv1_stub.lib";
    std::pair<double, double> inverter;
    ASSERT_NO_FATAL_FAILURE(writeInverterStub(results[levels.size()], header, corner, stub, inverter));
    std::string asWritten = folder + "/written.lib";
    writeText(asWritten, applyEdits(written.text, cellRemoval(written.text, written.library, kInverter, written.path)));

    // Time each bus with the second driver's arcs disabled
    std::vector<StaFigures> timed;
    for (const auto& [level, node] : levels) {
        std::string top = "ebufn4_bus_a_" + level;
        std::printf("timing %s with the written library\n", top.c_str());
        std::fflush(stdout);
        auto figures = runSta(folder, top + "_written", {stub, asWritten}, top, header, "off");
        ASSERT_TRUE(figures.ok) << figures.message;
        EXPECT_EQ(figures.receiver, kStubLibrary + "/" + kInverter) << top << " linked its receiver elsewhere";
        EXPECT_GT(figures.cellEdges, 0) << top << " shows no arcs of the disabled driver";
        EXPECT_EQ(figures.disabledEdges, figures.cellEdges) << top << " still times through the disabled driver";

        // Check that the net holds both Z pins and the inv_1 pin
        EXPECT_NEAR(figures.riseLoad / (2.0 * written.zRise + inverter.first), 1.0, 1e-3) << top << " rising load";
        EXPECT_NEAR(figures.fallLoad / (2.0 * written.zFall + inverter.second), 1.0, 1e-3) << top << " falling load";
        timed.push_back(figures);
    }

    // Print the bus against ngspice, then hold it to the bound
    std::printf("%s A to Z at %.4g ps slew on a bus with a disabled %s and %s: ngspice and OpenSTA with the "
                "library as written\n",
                kDriver.c_str(), kSlew * 1e12, kDriver.c_str(), kInverter.c_str());
    std::printf("  %-10s %-5s %9s %21s\n", "disabled A", "edge", "ngspice", "written");
    for (std::size_t l = 0; l < levels.size(); ++l) {
        const auto& figures = timed[l];
        std::printf("  %-10s %-5s %6.4g ps %21s\n", levels[l].first.c_str(), "rise", simulated[l].first * 1e12,
                    comparison(figures.rise, simulated[l].first, figures.riseLoad).c_str());
        std::printf("  %-10s %-5s %6.4g ps %21s\n", levels[l].first.c_str(), "fall", simulated[l].second * 1e12,
                    comparison(figures.fall, simulated[l].second, figures.fallLoad).c_str());
    }
    for (std::size_t l = 0; l < levels.size(); ++l) {
        EXPECT_NEAR(timed[l].rise / simulated[l].first, 1.0, kBound) << "rising Z, disabled A " << levels[l].first;
        EXPECT_NEAR(timed[l].fall / simulated[l].second, 1.0, kBound) << "falling Z, disabled A " << levels[l].first;
    }
    printRunTime(start, cpu);
}

TEST(ThreeStateLoad, OpenStaReadsTheEnableTable) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();

    // Read the written library, which must hold ebufn_4
    Written written;
    ASSERT_NO_FATAL_FAILURE(readWritten(written));
    const auto& header = written.header;

    // Check that OpenSTA's lookup slew is the input transition as set
    // OpenSTA scales a set input transition by slew_derate_from_library alone, so the tables must be indexed by the
    // plain 20 to 80% time the cell was characterised at.
    const auto& t = header.thresholds;
    ASSERT_EQ(header.slewDerate, 1.0) << "slew_derate_from_library of " << written.path;
    ASSERT_NEAR(t.slewLowerRise, 0.2, 1e-9);
    ASSERT_NEAR(t.slewUpperRise, 0.8, 1e-9);
    ASSERT_NEAR(t.slewLowerFall, 0.2, 1e-9);
    ASSERT_NEAR(t.slewUpperFall, 0.8, 1e-9);

    // Find the enable tables of Z
    auto cell = liberty::readCell(written.library, header, kDriver);
    const liberty::ShippedTiming* enable = nullptr;
    for (const auto& pin : cell.pins)
        for (const auto& timing : pin.timings)
            if (pin.name == "Z" && timing.relatedPin == "TE_B" && timing.timingType == "three_state_enable")
                enable = &timing;
    ASSERT_NE(enable, nullptr) << kDriver << " has no three_state_enable group of TE_B on Z";
    const liberty::Table* tables[2] = {&testing_support::timingTable(*enable, "cell_rise"),
                                       &testing_support::timingTable(*enable, "cell_fall")};
    const double zCapacitance[2] = {written.zRise, written.zFall};
    const char* edges[2] = {"rise", "fall"};

    // Pick a point where cell_rise is negative and one in the last interval of both indices, by the rising load
    struct Point {
        std::string name;
        double slew;
        double load;
    };
    const std::vector<Point> points{{"negative", 2.0e-9, 16e-15}, {"last", 2.35e-9, 1.0e-12}};
    for (const auto& point : points) {
        double external = point.load - written.zRise;
        ASSERT_GT(external, 0.0) << point.name << " point lies below Z's capacitance";
        for (int edge = 0; edge < 2; ++edge) {
            const auto& table = *tables[edge];
            int row = gridInterval(table.index1, point.slew);
            int column = gridInterval(table.index2, external + zCapacitance[edge]);
            ASSERT_GE(row, 0) << point.name << " slew is on or outside the cell_" << edges[edge] << " grid";
            ASSERT_GE(column, 0) << point.name << " load is on or outside the cell_" << edges[edge] << " grid";
            if (point.name == "last") {
                ASSERT_EQ(row + 2, static_cast<int>(table.index1.size())) << "slew not in the last interval";
                ASSERT_EQ(column + 2, static_cast<int>(table.index2.size())) << "load not in the last interval";
            }
        }
        if (point.name == "negative") {
            ASSERT_LT(liberty::interpolate(*tables[0], point.slew, point.load).value, 0.0)
                << "cell_rise is not negative at the chosen point";
        }
    }

    // Time each point with A high (Z rises) and A low (Z falls)
    std::string folder = testing_support::runFolder("three_state_enable_table");
    const std::vector<std::pair<std::string, int>> levels{{"high", 0}, {"low", 1}};
    std::printf("%s TE_B falling to Z: OpenSTA against liberty::interpolate of the written table\n",
                kDriver.c_str());
    std::printf("  %-8s %-4s %-5s %9s %11s %12s %12s %10s\n", "point", "A", "edge", "slew", "load", "OpenSTA",
                "interpolate", "difference");
    for (const auto& point : points) {
        double external = point.load - written.zRise;
        for (const auto& [level, edge] : levels) {
            std::string top = "ebufn4_enable_a_" + level;
            auto figures =
                runEnableSta(folder, top + "_" + point.name, written.path, top, header, point.slew, external);
            ASSERT_TRUE(figures.ok) << figures.message;
            double delay = edge == 0 ? figures.rise : figures.fall;
            double load = edge == 0 ? figures.riseLoad : figures.fallLoad;
            double slew = edge == 0 ? figures.riseSlew : figures.fallSlew;

            // Check the lookup point: the slew as set, Z's capacitance and the port's
            EXPECT_NEAR(slew / point.slew, 1.0, 1e-6) << top << " " << point.name << " slew";
            EXPECT_NEAR(load / (zCapacitance[edge] + external), 1.0, 1e-3) << top << " " << point.name << " load";

            // Hold OpenSTA to the table at its own lookup point
            double expected = liberty::interpolate(*tables[edge], slew, load).value;
            double bound = std::max(1e-3 * std::fabs(expected), 0.05e-12);
            std::printf("  %-8s %-4s %-5s %6.4g ps %8.5g fF %9.4f ps %9.4f ps %7.4f ps\n", point.name.c_str(),
                        level.c_str(), edges[edge], slew * 1e12, load * 1e15, delay * 1e12, expected * 1e12,
                        (delay - expected) * 1e12);
            EXPECT_NEAR(delay, expected, bound) << top << " " << point.name << " cell_" << edges[edge];
        }
    }
    printRunTime(start, cpu);
}
