// Library header view: units, thresholds, nominal and operating conditions, templates, in SI
#include "liberty/header.h"

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace cevtqa::liberty {

namespace {

bool isBlank(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v'; }

std::string trim(const std::string& s, std::size_t begin, std::size_t end) {
    while (begin < end && isBlank(s[begin])) ++begin;
    while (end > begin && isBlank(s[end - 1])) --end;
    return s.substr(begin, end - begin);
}

// Strict decimal number: [+-]? (d+ (. d*)? | . d+) ([eE] [+-]? d+)?
bool toNumber(const std::string& s, double& out) {
    std::size_t i = 0;
    const std::size_t n = s.size();
    if (i < n && (s[i] == '+' || s[i] == '-')) ++i;
    std::size_t digits = 0;
    while (i < n && s[i] >= '0' && s[i] <= '9') ++i, ++digits;
    if (i < n && s[i] == '.') {
        ++i;
        while (i < n && s[i] >= '0' && s[i] <= '9') ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < n && (s[i] == 'e' || s[i] == 'E')) {
        ++i;
        if (i < n && (s[i] == '+' || s[i] == '-')) ++i;
        std::size_t exp = 0;
        while (i < n && s[i] >= '0' && s[i] <= '9') ++i, ++exp;
        if (exp == 0) return false;
    }
    if (i != n) return false;
    const char* first = s.data();
    if (*first == '+') ++first;
    auto [ptr, ec] = std::from_chars(first, s.data() + n, out);
    if (ec != std::errc() || ptr != s.data() + n) return false;
    return std::isfinite(out);
}

std::string show(double v) {
    std::ostringstream os;
    os.precision(12);
    os << v;
    return os.str();
}

const Attribute& require(const Group& g, const std::string& name, const std::string& file) {
    const Attribute* a = g.attribute(name);
    if (!a) throw Error(file, g.line, "missing " + name + " in " + g.type + " group");
    if (a->values.empty()) throw Error(file, a->line, name + " has no value");
    return *a;
}

double numberOf(const Attribute& a, const std::string& file) {
    if (a.values.size() != 1) throw Error(file, a.line, a.name + " needs one value");
    return parseNumber(a.values.front(), file);
}

std::string textOf(const Attribute& a, const std::string& file) {
    if (a.values.size() != 1) throw Error(file, a.line, a.name + " needs one value");
    return a.values.front().text;
}

// A unit written as 1, 10 or 100 followed by a known suffix; the suffix gives the power of ten
struct Suffix {
    const char* text;
    int exponent;
};

template <std::size_t N>
double unitScale(const Attribute& a, const Suffix (&suffixes)[N], const std::string& file, std::string& raw) {
    raw = textOf(a, file);
    const std::string s = trim(raw, 0, raw.size());
    std::size_t digits = 0;
    while (digits < s.size() && s[digits] >= '0' && s[digits] <= '9') ++digits;
    const std::string count = s.substr(0, digits);
    const std::string suffix = s.substr(digits);
    if (count == "1" || count == "10" || count == "100") {
        for (const Suffix& x : suffixes)
            if (suffix == x.text) return std::strtod((count + "e" + std::to_string(x.exponent)).c_str(), nullptr);
    }
    throw Error(file, a.line, "unknown " + a.name + " \"" + raw + "\"");
}

const Suffix timeSuffixes[] = {{"s", 0}, {"ms", -3}, {"us", -6}, {"ns", -9}, {"ps", -12}, {"fs", -15}};
const Suffix voltageSuffixes[] = {{"V", 0}, {"mV", -3}};
const Suffix currentSuffixes[] = {{"A", 0}, {"mA", -3}, {"uA", -6}, {"nA", -9}, {"pA", -12}};
const Suffix powerSuffixes[] = {{"W", 0}, {"mW", -3}, {"uW", -6}, {"nW", -9}, {"pW", -12}, {"fW", -15}};
const Suffix resistanceSuffixes[] = {{"ohm", 0}, {"kohm", 3}, {"Mohm", 6}};

double capacitanceScale(const Attribute& a, const std::string& file, std::string& raw) {
    if (!a.complex || a.values.size() != 2)
        throw Error(file, a.line, "capacitive_load_unit needs (number, ff|pf)");
    raw = a.values[0].text + "," + a.values[1].text;
    const double count = parseNumber(a.values[0], file);
    if (!(count > 0)) throw Error(file, a.line, "capacitive_load_unit needs a positive number");
    std::string unit = a.values[1].text;
    for (char& c : unit) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    long double prefix;
    if (unit == "ff")
        prefix = 1e-15L;
    else if (unit == "pf")
        prefix = 1e-12L;
    else
        throw Error(file, a.line, "unknown capacitive_load_unit \"" + a.values[1].text + "\"");
    return static_cast<double>(static_cast<long double>(count) * prefix);
}

double fraction(const Group& library, const char* name, const std::string& file) {
    const Attribute& a = require(library, name, file);
    const double pct = numberOf(a, file);
    if (pct < 0 || pct > 100) throw Error(file, a.line, std::string(name) + " " + show(pct) + " is not a percentage");
    return pct / 100.0;
}

Template readTemplate(const Group& g, const Units& units, const std::string& file) {
    Template t;
    if (g.args.empty()) throw Error(file, g.line, g.type + " without a name");
    t.name = g.args.front();
    if (g.attribute("variable_3") || g.attribute("index_3"))
        throw Error(file, g.line, "template " + t.name + ": three-dimensional templates are not supported");
    if (const Attribute* a = g.attribute("variable_1")) t.variable1 = textOf(*a, file);
    if (const Attribute* a = g.attribute("variable_2")) t.variable2 = textOf(*a, file);
    struct Axis {
        const char* indexName;
        const std::string& variable;
        std::vector<double>& index;
        const char* variableName;
    } axes[] = {{"index_1", t.variable1, t.index1, "variable_1"}, {"index_2", t.variable2, t.index2, "variable_2"}};
    for (int k = 0; k < 2; ++k) {
        const Attribute* varAttr = g.attribute(axes[k].variableName);
        double scale = 0.0;
        if (varAttr) scale = variableScale(axes[k].variable, units, file, varAttr->line);
        const Attribute* idx = g.attribute(axes[k].indexName);
        if (!idx) continue;
        if (!varAttr)
            throw Error(file, idx->line,
                        std::string("template ") + t.name + ": " + axes[k].indexName + " without " +
                            axes[k].variableName);
        axes[k].index = parseNumbers(*idx, file);
        for (std::size_t i = 0; i < axes[k].index.size(); ++i) {
            if (i > 0 && !(axes[k].index[i] > axes[k].index[i - 1]))
                throw Error(file, idx->line,
                            std::string("template ") + t.name + ": " + axes[k].indexName + " is not increasing");
        }
        for (double& v : axes[k].index) v *= scale;
    }
    if (t.variable1.empty() && !t.variable2.empty())
        throw Error(file, g.line, "template " + t.name + ": variable_2 without variable_1");
    return t;
}

}  // namespace

double parseNumber(const Value& value, const std::string& file) {
    double out = 0.0;
    const std::string s = trim(value.text, 0, value.text.size());
    if (!toNumber(s, out)) throw Error(file, value.line, "not a number: \"" + value.text + "\"");
    return out;
}

std::vector<double> parseNumbers(const Attribute& attribute, const std::string& file) {
    std::vector<double> out;
    for (const Value& v : attribute.values) {
        const std::string& s = v.text;
        std::size_t begin = 0;
        // A value that is blank holds no numbers; otherwise every comma-separated piece is one
        if (trim(s, 0, s.size()).empty()) continue;
        while (true) {
            std::size_t comma = s.find(',', begin);
            std::size_t end = comma == std::string::npos ? s.size() : comma;
            const std::string piece = trim(s, begin, end);
            double x = 0.0;
            if (!toNumber(piece, x))
                throw Error(file, v.line,
                            attribute.name + ": not a number: \"" + piece + "\"" + (piece.empty() ? " (empty)" : ""));
            out.push_back(x);
            if (comma == std::string::npos) break;
            begin = comma + 1;
        }
    }
    return out;
}

double variableScale(const std::string& variable, const Units& units, const std::string& file, int line) {
    if (variable == "input_net_transition" || variable == "constrained_pin_transition" ||
        variable == "related_pin_transition" || variable == "input_transition_time")
        return units.time;
    if (variable == "total_output_net_capacitance" || variable == "related_out_total_output_net_capacitance")
        return units.capacitance;
    throw Error(file, line, "unknown template variable " + variable);
}

Header readHeader(const Group& library, const std::string& file) {
    Header h;
    h.file = file;
    h.line = library.line;
    if (library.type != "library") throw Error(file, library.line, "expected a library group, found " + library.type);
    if (!library.args.empty()) h.libraryName = library.args.front();

    // Units
    h.units.time = unitScale(require(library, "time_unit", file), timeSuffixes, file, h.timeUnit);
    h.units.capacitance = capacitanceScale(require(library, "capacitive_load_unit", file), file, h.capacitiveLoadUnit);
    h.units.voltage = unitScale(require(library, "voltage_unit", file), voltageSuffixes, file, h.voltageUnit);
    h.units.current = unitScale(require(library, "current_unit", file), currentSuffixes, file, h.currentUnit);
    h.units.leakagePower =
        unitScale(require(library, "leakage_power_unit", file), powerSuffixes, file, h.leakagePowerUnit);
    if (const Attribute* a = library.attribute("pulling_resistance_unit"))
        h.units.resistance = unitScale(*a, resistanceSuffixes, file, h.pullingResistanceUnit);

    // Thresholds
    h.thresholds.inputRise = fraction(library, "input_threshold_pct_rise", file);
    h.thresholds.inputFall = fraction(library, "input_threshold_pct_fall", file);
    h.thresholds.outputRise = fraction(library, "output_threshold_pct_rise", file);
    h.thresholds.outputFall = fraction(library, "output_threshold_pct_fall", file);
    h.thresholds.slewLowerRise = fraction(library, "slew_lower_threshold_pct_rise", file);
    h.thresholds.slewUpperRise = fraction(library, "slew_upper_threshold_pct_rise", file);
    h.thresholds.slewLowerFall = fraction(library, "slew_lower_threshold_pct_fall", file);
    h.thresholds.slewUpperFall = fraction(library, "slew_upper_threshold_pct_fall", file);
    if (const Attribute* a = library.attribute("slew_derate_from_library")) {
        h.slewDerate = numberOf(*a, file);
        if (!(h.slewDerate > 0)) throw Error(file, a->line, "slew_derate_from_library must be positive");
    } else {
        h.slewDerate = 1.0;
    }

    // Nominal values
    h.nomProcess = numberOf(require(library, "nom_process", file), file);
    const Attribute& nomT = require(library, "nom_temperature", file);
    h.nomTemperature = numberOf(nomT, file);
    h.nomTemperatureLine = nomT.line;
    const Attribute& nomV = require(library, "nom_voltage", file);
    h.nomVoltage = numberOf(nomV, file) * h.units.voltage;
    h.nomVoltageLine = nomV.line;

    // Operating conditions: the default one, or the only one
    const Group* oc = nullptr;
    const std::vector<const Group*> all = library.children("operating_conditions");
    if (const Attribute* d = library.attribute("default_operating_conditions")) {
        const std::string name = textOf(*d, file);
        oc = library.child("operating_conditions", name);
        if (!oc) throw Error(file, d->line, "default_operating_conditions " + name + " names no operating_conditions group");
    } else if (all.size() == 1) {
        oc = all.front();
    } else if (all.empty()) {
        throw Error(file, library.line, "missing operating_conditions in library group");
    } else {
        throw Error(file, all[1]->line, "several operating_conditions groups and no default_operating_conditions");
    }
    h.operating.name = oc->args.empty() ? std::string() : oc->args.front();
    h.operating.line = oc->line;
    h.operating.process = numberOf(require(*oc, "process", file), file);
    const Attribute& ocT = require(*oc, "temperature", file);
    h.operating.temperature = numberOf(ocT, file);
    h.operating.temperatureLine = ocT.line;
    const Attribute& ocV = require(*oc, "voltage", file);
    h.operating.voltage = numberOf(ocV, file) * h.units.voltage;
    h.operating.voltageLine = ocV.line;

    // Templates
    for (const Group& g : library.groups) {
        if (g.type != "lu_table_template" && g.type != "power_lut_template") continue;
        Template t = readTemplate(g, h.units, file);
        if (h.templates.count(t.name)) throw Error(file, g.line, "template " + t.name + " defined twice");
        std::string name = t.name;
        h.templates.emplace(std::move(name), std::move(t));
    }
    return h;
}

CornerName parseCornerName(const std::string& name) {
    static const std::regex pattern(R"(^(typ|slow|fast)_([0-9]+)(?:p([0-9]+))?V_(m?)([0-9]+)(?:p([0-9]+))?C$)");
    std::smatch m;
    if (!std::regex_match(name, m, pattern)) throw std::invalid_argument("not a corner name: \"" + name + "\"");
    CornerName c;
    c.prefix = m[1].str();
    std::string volts = m[2].str();
    if (m[3].matched) volts += "." + m[3].str();
    std::string degrees = m[5].str();
    if (m[6].matched) degrees += "." + m[6].str();
    c.voltage = std::strtod(volts.c_str(), nullptr);
    c.temperature = std::strtod(degrees.c_str(), nullptr);
    if (m[4].length() > 0) c.temperature = -c.temperature;
    return c;
}

void checkCorner(const Header& header, const std::string& corner) {
    const CornerName c = parseCornerName(corner);
    auto voltageAgrees = [&](double v) {
        const double tolerance = c.voltage != 0.0 ? 1e-6 * std::fabs(c.voltage) : 1e-12;
        return std::fabs(v - c.voltage) <= tolerance;
    };
    auto temperatureAgrees = [&](double t) { return std::fabs(t - c.temperature) <= 1e-6; };
    auto voltageError = [&](const char* what, double v, int line) {
        return Error(header.file, line,
                     std::string(what) + " " + show(v) + " V disagrees with corner " + corner + " (" + show(c.voltage) +
                         " V)");
    };
    auto temperatureError = [&](const char* what, double t, int line) {
        return Error(header.file, line,
                     std::string(what) + " " + show(t) + " C disagrees with corner " + corner + " (" +
                         show(c.temperature) + " C)");
    };
    if (!voltageAgrees(header.operating.voltage))
        throw voltageError("operating_conditions voltage", header.operating.voltage, header.operating.voltageLine);
    if (!temperatureAgrees(header.operating.temperature))
        throw temperatureError("operating_conditions temperature", header.operating.temperature,
                               header.operating.temperatureLine);
    if (!voltageAgrees(header.nomVoltage)) throw voltageError("nom_voltage", header.nomVoltage, header.nomVoltageLine);
    if (!temperatureAgrees(header.nomTemperature))
        throw temperatureError("nom_temperature", header.nomTemperature, header.nomTemperatureLine);
}

}  // namespace cevtqa::liberty
