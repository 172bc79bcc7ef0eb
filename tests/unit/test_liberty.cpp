// Liberty reader: syntax tree, header view in SI, corner check, shipped cells
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/table.h"
#include "liberty/tree.h"

namespace lib = cevtqa::liberty;

namespace {

std::string casePath(const std::string& name) { return std::string(CEVTQA_CASES) + "/liberty/" + name; }

std::string readText(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    EXPECT_TRUE(in.good()) << "cannot open " << path;
    std::ostringstream os;
    os << in.rdbuf();
    return os.str();
}

// 1-based line of the first line of the file holding needle (0 when none)
int lineOf(const std::string& path, const std::string& needle) {
    std::istringstream in(readText(path));
    std::string line;
    for (int n = 1; std::getline(in, line); ++n)
        if (line.find(needle) != std::string::npos) return n;
    ADD_FAILURE() << "no \"" << needle << "\" in " << path;
    return 0;
}

int lineCount(const std::string& path) {
    std::istringstream in(readText(path));
    std::string line;
    int n = 0;
    while (std::getline(in, line)) ++n;
    return n;
}

// Runs body, expecting an Error at file:line whose message holds text
void expectError(const std::function<void()>& body, const std::string& file, int line, const std::string& text) {
    try {
        body();
        ADD_FAILURE() << "no error, expected " << file << ":" << line << " with \"" << text << "\"";
    } catch (const lib::Error& e) {
        EXPECT_EQ(e.file(), file) << e.what();
        EXPECT_EQ(e.line(), line) << e.what();
        const std::string what = e.what();
        EXPECT_EQ(what.rfind(file + ":" + std::to_string(line) + ": ", 0), 0u) << what;
        EXPECT_NE(what.find(text), std::string::npos) << what << "\n  lacks \"" << text << "\"";
    }
}

lib::Header headerOf(const std::string& path) { return lib::readHeader(lib::parseFile(path), path); }

lib::Header headerOfText(const std::string& text) { return lib::readHeader(lib::parseText(text, "text.lib"), "text.lib"); }

// units_base.lib with one line replaced (or removed when replacement is empty)
std::string unitsBaseWith(const std::string& line, const std::string& replacement) {
    std::string text = readText(casePath("units_base.lib"));
    const std::size_t at = text.find(line);
    EXPECT_NE(at, std::string::npos) << line;
    if (at == std::string::npos) return text;
    text.replace(at, line.size(), replacement);
    return text;
}

void expectRelative(double actual, double expected, const std::string& what) {
    EXPECT_NEAR(actual, expected, std::fabs(expected) * 1e-12) << what;
}

const lib::ShippedPin& pinOf(const lib::ShippedCell& cell, const std::string& name) {
    for (const lib::ShippedPin& p : cell.pins)
        if (p.name == name) return p;
    throw std::runtime_error("no pin " + name);
}

}  // namespace

// ---------------------------------------------------------------- syntax tree

TEST(LibertyParse, GroupsAttributesAndLines) {
    const std::string path = casePath("good_ps_ff_mv.lib");
    const lib::Group g = lib::parseFile(path);
    EXPECT_EQ(g.type, "library");
    ASSERT_EQ(g.args.size(), 1u);
    EXPECT_EQ(g.args[0], "good_ps_ff_mv");
    EXPECT_EQ(g.line, lineOf(path, "library (good_ps_ff_mv)"));

    const lib::Attribute* time = g.attribute("time_unit");
    ASSERT_NE(time, nullptr);
    EXPECT_FALSE(time->complex);
    ASSERT_EQ(time->values.size(), 1u);
    EXPECT_EQ(time->values[0].text, "1ps");
    EXPECT_TRUE(time->values[0].quoted);
    EXPECT_EQ(time->line, lineOf(path, "time_unit"));

    const lib::Attribute* delay = g.attribute("delay_model");
    ASSERT_NE(delay, nullptr);
    EXPECT_EQ(delay->values[0].text, "table_lookup");
    EXPECT_FALSE(delay->values[0].quoted);

    const lib::Attribute* cap = g.attribute("capacitive_load_unit");
    ASSERT_NE(cap, nullptr);
    EXPECT_TRUE(cap->complex);
    ASSERT_EQ(cap->values.size(), 2u);
    EXPECT_EQ(cap->values[0].text, "1");
    EXPECT_EQ(cap->values[1].text, "ff");

    const lib::Attribute* define = g.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    ASSERT_EQ(define->values.size(), 3u);
    EXPECT_EQ(define->values[0].text, "my_attr");
    EXPECT_EQ(define->values[2].text, "string");

    EXPECT_EQ(g.children("cell").size(), 2u);
    EXPECT_EQ(g.children("operating_conditions").size(), 2u);
    const lib::Group* cell = g.child("cell", "buf_test");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, lineOf(path, "cell (buf_test)"));
    const lib::Group* pinY = cell->child("pin", "Y");
    ASSERT_NE(pinY, nullptr);
    const lib::Group* timing = pinY->children("timing").at(0);
    EXPECT_TRUE(timing->args.empty());
    const lib::Group* rise = timing->child("cell_rise", "delay_2x3");
    ASSERT_NE(rise, nullptr);
    const lib::Attribute* values = rise->attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "11, 12, 13");
    EXPECT_EQ(values->values[1].text, "21, 22, 23");
    EXPECT_EQ(values->values[1].line, lineOf(path, "\"21, 22, 23\""));
    EXPECT_EQ(g.child("cell", "nothing"), nullptr);
    EXPECT_EQ(g.attribute("nothing"), nullptr);
}

TEST(LibertyParse, ContinuationsCommentsAndBareWords) {
    const std::string text =
        "library (x) {\n"                                    // 1
        "  values ( \"a, b\", \\\n"                          // 2
        "           \"c, d\" );\n"                           // 3
        "  table : \"L L : - : L ,\\\nH H : - : H\";\n"      // 4, 5
        "  /* a comment\n"                                   // 6
        "     over two lines */ unit : 1ns;\n"               // 7
        "  cap : pf; // trailing comment\n"                  // 8
        "  t : -40; small : 1e-3; half : .5; big : 1.27008e+06;\n"  // 9
        "  g (\"quoted arg\", bare) { }\n"                   // 10
        "  pin (A[3]) { x : y; }\n"                          // 11
        "}\n";
    const lib::Group g = lib::parseText(text, "inline.lib");
    const lib::Attribute* values = g.attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "a, b");
    EXPECT_EQ(values->values[1].text, "c, d");
    EXPECT_EQ(values->values[1].line, 3);
    const lib::Attribute* table = g.attribute("table");
    ASSERT_NE(table, nullptr);
    EXPECT_EQ(table->values[0].text, "L L : - : L ,H H : - : H");
    EXPECT_EQ(table->line, 4);
    EXPECT_EQ(g.attribute("unit")->values[0].text, "1ns");
    EXPECT_EQ(g.attribute("unit")->line, 7);
    EXPECT_EQ(g.attribute("cap")->values[0].text, "pf");
    EXPECT_EQ(g.attribute("t")->values[0].text, "-40");
    EXPECT_EQ(g.attribute("small")->values[0].text, "1e-3");
    EXPECT_EQ(g.attribute("half")->values[0].text, ".5");
    EXPECT_EQ(g.attribute("big")->values[0].text, "1.27008e+06");
    EXPECT_EQ(g.attribute("big")->line, 9);
    const lib::Group* q = g.child("g", "quoted arg");
    ASSERT_NE(q, nullptr);
    ASSERT_EQ(q->args.size(), 2u);
    EXPECT_EQ(q->args[1], "bare");
    EXPECT_EQ(q->line, 10);
    EXPECT_NE(g.child("pin", "A[3]"), nullptr);
}

TEST(LibertyParse, SemicolonMayBeMissingBeforeNewline) {
    const std::string text =
        "library (x) {\n"
        "  a : 1\n"
        "  b : \"two\"\n"
        "  c (3, 4)\n"
        "  cell (y) { area : 5 }\n"
        "  d : 6 /* comment */\n"
        "}\n";
    const lib::Group g = lib::parseText(text, "inline.lib");
    EXPECT_EQ(g.attribute("a")->values[0].text, "1");
    EXPECT_EQ(g.attribute("b")->values[0].text, "two");
    EXPECT_EQ(g.attribute("c")->values.size(), 2u);
    EXPECT_EQ(g.child("cell", "y")->attribute("area")->values[0].text, "5");
    EXPECT_EQ(g.attribute("d")->values[0].text, "6");
    EXPECT_EQ(g.attribute("d")->line, 6);
}

TEST(LibertyParse, TwoParsersInOneProcessDoNotShareState) {
    // Each thread parses its own text many times; the results must not mix
    const std::string a = "library (a) {\n  x : 1;\n  g (p) { y : \"2\"; }\n}\n";
    const std::string b = "library (b) {\n\n\n  z (3, 4);\n}\n";
    bool okA = true, okB = true;
    std::thread ta([&] {
        for (int i = 0; i < 200; ++i) {
            lib::Group g = lib::parseText(a, "a.lib");
            okA = okA && g.args[0] == "a" && g.attribute("x") && g.attribute("x")->line == 2 &&
                  g.child("g", "p") && !g.attribute("z");
        }
    });
    std::thread tb([&] {
        for (int i = 0; i < 200; ++i) {
            lib::Group g = lib::parseText(b, "b.lib");
            okB = okB && g.args[0] == "b" && g.attribute("z") && g.attribute("z")->line == 4 && !g.attribute("x");
        }
    });
    ta.join();
    tb.join();
    EXPECT_TRUE(okA);
    EXPECT_TRUE(okB);
    // An error in one parse leaves nothing behind for the next
    EXPECT_THROW(lib::parseText("library (c) {\n", "c.lib"), lib::Error);
    EXPECT_EQ(lib::parseText(a, "a.lib").attribute("x")->line, 2);
}

// ---------------------------------------------------------------- syntax errors

TEST(LibertyErrors, MissingFile) {
    const std::string path = casePath("no_such_file.lib");
    expectError([&] { lib::parseFile(path); }, path, 0, "cannot open " + path);
}

TEST(LibertyErrors, UnclosedBraceReportsWhereTheGroupOpened) {
    const std::string path = casePath("bad_unclosed_brace.lib");
    expectError([&] { lib::parseFile(path); }, path, lineOf(path, "pin (Y) {"), "unbalanced '{'");
}

TEST(LibertyErrors, ExtraClosingBrace) {
    const std::string path = casePath("bad_extra_brace.lib");
    expectError([&] { lib::parseFile(path); }, path, lineCount(path), "unexpected '}'");
}

TEST(LibertyErrors, UnclosedParenthesisReportsWhereItOpened) {
    const std::string path = casePath("bad_unclosed_paren.lib");
    expectError([&] { lib::parseFile(path); }, path, lineOf(path, "index_1 (\"0.1, 1\" ;"), "unbalanced '('");
}

TEST(LibertyErrors, UnterminatedString) {
    const std::string path = casePath("bad_unterminated_string.lib");
    expectError([&] { lib::parseFile(path); }, path, lineOf(path, "function : \"A & B"), "unterminated string");
}

TEST(LibertyErrors, UnexpectedToken) {
    const std::string path = casePath("bad_unexpected_token.lib");
    expectError([&] { lib::parseFile(path); }, path, lineOf(path, "area 1;"), "unexpected '1'");
}

TEST(LibertyErrors, UnterminatedCommentAndStrayCharacter) {
    expectError([] { lib::parseText("library (x) {\n  a : 1;\n  /* never closed\n}\n", "c.lib"); }, "c.lib", 3,
                "unterminated comment");
    expectError([] { lib::parseText("library (x) {\n  a : 1;\n  b = 2;\n}\n", "c.lib"); }, "c.lib", 3,
                "unexpected '='");
    expectError([] { lib::parseText("", "empty.lib"); }, "empty.lib", 1, "no library group");
}

// ---------------------------------------------------------------- header view

TEST(LibertyHeader, ConvertsPsFfMillivoltUnitsToSI) {
    const std::string path = casePath("good_ps_ff_mv.lib");
    const lib::Header h = headerOf(path);
    EXPECT_EQ(h.file, path);
    EXPECT_EQ(h.libraryName, "good_ps_ff_mv");
    expectRelative(h.units.time, 1e-12, "time");
    expectRelative(h.units.capacitance, 1e-15, "capacitance");
    expectRelative(h.units.voltage, 1e-3, "voltage");
    expectRelative(h.units.current, 1e-4, "current");
    expectRelative(h.units.leakagePower, 1e-8, "leakage power");
    expectRelative(h.units.resistance, 10.0, "resistance");
    EXPECT_EQ(h.timeUnit, "1ps");
    EXPECT_EQ(h.capacitiveLoadUnit, "1,ff");
    EXPECT_EQ(h.voltageUnit, "1mV");
    EXPECT_EQ(h.currentUnit, "100uA");
    EXPECT_EQ(h.leakagePowerUnit, "10nW");
    EXPECT_EQ(h.pullingResistanceUnit, "10ohm");

    EXPECT_DOUBLE_EQ(h.thresholds.inputRise, 0.50);
    EXPECT_DOUBLE_EQ(h.thresholds.inputFall, 0.40);
    EXPECT_DOUBLE_EQ(h.thresholds.outputRise, 0.55);
    EXPECT_DOUBLE_EQ(h.thresholds.outputFall, 0.45);
    EXPECT_DOUBLE_EQ(h.thresholds.slewLowerRise, 0.10);
    EXPECT_DOUBLE_EQ(h.thresholds.slewUpperRise, 0.90);
    EXPECT_DOUBLE_EQ(h.thresholds.slewLowerFall, 0.20);
    EXPECT_DOUBLE_EQ(h.thresholds.slewUpperFall, 0.80);
    EXPECT_DOUBLE_EQ(h.slewDerate, 0.5);

    // voltage_unit 1mV: 1200 is 1.2 V
    EXPECT_DOUBLE_EQ(h.nomProcess, 1.0);
    EXPECT_DOUBLE_EQ(h.nomTemperature, 25.0);
    expectRelative(h.nomVoltage, 1.2, "nom_voltage");
    // default_operating_conditions picks the second of two groups
    EXPECT_EQ(h.operating.name, "typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(h.operating.process, 1.0);
    EXPECT_DOUBLE_EQ(h.operating.temperature, 25.0);
    expectRelative(h.operating.voltage, 1.2, "operating voltage");

    ASSERT_EQ(h.templates.size(), 4u);
    const lib::Template& d = h.templates.at("delay_2x3");
    EXPECT_EQ(d.variable1, "input_net_transition");
    EXPECT_EQ(d.variable2, "total_output_net_capacitance");
    ASSERT_EQ(d.index1.size(), 2u);
    expectRelative(d.index1[0], 10e-12, "delay index_1");
    expectRelative(d.index1[1], 100e-12, "delay index_1");
    ASSERT_EQ(d.index2.size(), 3u);
    expectRelative(d.index2[0], 1e-15, "delay index_2");
    expectRelative(d.index2[2], 20e-15, "delay index_2");
    const lib::Template& s = h.templates.at("setup_2x2");
    expectRelative(s.index1[1], 200e-12, "constrained_pin_transition");
    expectRelative(s.index2[1], 300e-12, "related_pin_transition");
    const lib::Template& m = h.templates.at("mpw_3");
    EXPECT_TRUE(m.variable2.empty());
    EXPECT_TRUE(m.index2.empty());
    ASSERT_EQ(m.index1.size(), 3u);
    expectRelative(m.index1[2], 500e-12, "mpw index_1");
    const lib::Template& p = h.templates.at("power_2x3");
    EXPECT_EQ(p.variable1, "input_transition_time");
    expectRelative(p.index1[0], 0.5e-12, "input_transition_time");
    expectRelative(p.index2[0], 1e-15, "power index_2");
}

TEST(LibertyHeader, EveryUnitForm) {
    struct Case {
        const char* line;
        const char* replacement;
        double lib::Units::*field;
        double expected;
    };
    const Case cases[] = {
        {"time_unit : \"1ns\";", "time_unit : \"1ps\";", &lib::Units::time, 1e-12},
        {"time_unit : \"1ns\";", "time_unit : \"10ps\";", &lib::Units::time, 1e-11},
        {"time_unit : \"1ns\";", "time_unit : \"100ps\";", &lib::Units::time, 1e-10},
        {"time_unit : \"1ns\";", "time_unit : \"1ns\";", &lib::Units::time, 1e-9},
        {"time_unit : \"1ns\";", "time_unit : \"1us\";", &lib::Units::time, 1e-6},
        {"time_unit : \"1ns\";", "time_unit : 10ns;", &lib::Units::time, 1e-8},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pf);", &lib::Units::capacitance, 1e-12},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", &lib::Units::capacitance, 1e-15},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1000, ff);", &lib::Units::capacitance, 1e-12},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (10,ff);", &lib::Units::capacitance, 1e-14},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (0.5, pf);", &lib::Units::capacitance, 5e-13},
        {"voltage_unit : \"1V\";", "voltage_unit : \"1V\";", &lib::Units::voltage, 1.0},
        {"voltage_unit : \"1V\";", "voltage_unit : \"1mV\";", &lib::Units::voltage, 1e-3},
        {"voltage_unit : \"1V\";", "voltage_unit : \"10mV\";", &lib::Units::voltage, 1e-2},
        {"voltage_unit : \"1V\";", "voltage_unit : \"100mV\";", &lib::Units::voltage, 1e-1},
        {"current_unit : \"1mA\";", "current_unit : \"1A\";", &lib::Units::current, 1.0},
        {"current_unit : \"1mA\";", "current_unit : \"1mA\";", &lib::Units::current, 1e-3},
        {"current_unit : \"1mA\";", "current_unit : \"100uA\";", &lib::Units::current, 1e-4},
        {"current_unit : \"1mA\";", "current_unit : \"10uA\";", &lib::Units::current, 1e-5},
        {"current_unit : \"1mA\";", "current_unit : \"1uA\";", &lib::Units::current, 1e-6},
        {"current_unit : \"1mA\";", "current_unit : \"1nA\";", &lib::Units::current, 1e-9},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"1mW\";", &lib::Units::leakagePower, 1e-3},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"1uW\";", &lib::Units::leakagePower, 1e-6},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"100nW\";", &lib::Units::leakagePower, 1e-7},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"10nW\";", &lib::Units::leakagePower, 1e-8},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"1nW\";", &lib::Units::leakagePower, 1e-9},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"100pW\";", &lib::Units::leakagePower, 1e-10},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"10pW\";", &lib::Units::leakagePower, 1e-11},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"1pW\";", &lib::Units::leakagePower, 1e-12},
        {"pulling_resistance_unit : \"1kohm\";", "pulling_resistance_unit : \"1ohm\";", &lib::Units::resistance, 1.0},
        {"pulling_resistance_unit : \"1kohm\";", "pulling_resistance_unit : \"10ohm\";", &lib::Units::resistance, 10.0},
        {"pulling_resistance_unit : \"1kohm\";", "pulling_resistance_unit : \"100ohm\";", &lib::Units::resistance,
         100.0},
        {"pulling_resistance_unit : \"1kohm\";", "pulling_resistance_unit : \"1kohm\";", &lib::Units::resistance,
         1000.0},
    };
    for (const Case& c : cases) {
        const lib::Header h = headerOfText(unitsBaseWith(c.line, c.replacement));
        expectRelative(h.units.*(c.field), c.expected, c.replacement);
    }
    // Template indices follow the units: 0.1 ns and 0.01 pF, then 0.1 ps and 0.01 fF
    const lib::Header ns = headerOfText(unitsBaseWith("", ""));
    expectRelative(ns.templates.at("t").index1[0], 0.1e-9, "ns index");
    expectRelative(ns.templates.at("t").index2[0], 0.01e-12, "pf index");
    std::string text = unitsBaseWith("time_unit : \"1ns\";", "time_unit : \"1ps\";");
    text.replace(text.find("capacitive_load_unit (1, pf);"), 29, "capacitive_load_unit (1, ff);");
    const lib::Header ps = headerOfText(text);
    expectRelative(ps.templates.at("t").index1[0], 0.1e-12, "ps index");
    expectRelative(ps.templates.at("t").index2[0], 0.01e-15, "ff index");
    // Voltages go through voltage_unit
    const lib::Header mv = headerOfText(unitsBaseWith("voltage_unit : \"1V\";", "voltage_unit : \"100mV\";"));
    expectRelative(mv.nomVoltage, 0.12, "nom_voltage in 100mV");
    expectRelative(mv.operating.voltage, 0.12, "voltage in 100mV");
}

TEST(LibertyHeader, DefaultsThatAreAllowed) {
    // pulling_resistance_unit may be absent (0), slew_derate_from_library defaults to 1,
    // and a single operating_conditions group needs no default_operating_conditions
    const lib::Header h = headerOfText(unitsBaseWith("  pulling_resistance_unit : \"1kohm\";\n", ""));
    EXPECT_EQ(h.units.resistance, 0.0);
    EXPECT_TRUE(h.pullingResistanceUnit.empty());
    EXPECT_EQ(h.slewDerate, 1.0);
    EXPECT_EQ(h.operating.name, "only");
    EXPECT_DOUBLE_EQ(h.operating.voltage, 1.2);
}

TEST(LibertyHeader, UnknownUnitFailsWithItsLine) {
    const std::string path = casePath("bad_unknown_unit.lib");
    expectError([&] { headerOf(path); }, path, lineOf(path, "time_unit"), "unknown time_unit \"1min\"");
    const std::string form = casePath("bad_unit_form.lib");
    expectError([&] { headerOf(form); }, form, lineOf(form, "time_unit"), "unknown time_unit \"1.0ns\"");

    const std::pair<const char*, const char*> unknown[] = {
        {"time_unit : \"1ns\";", "time_unit : \"5ns\";"},
        {"time_unit : \"1ns\";", "time_unit : \"1hr\";"},
        {"voltage_unit : \"1V\";", "voltage_unit : \"1kV\";"},
        {"current_unit : \"1mA\";", "current_unit : \"1kA\";"},
        {"leakage_power_unit : \"1nW\";", "leakage_power_unit : \"1kW\";"},
        {"pulling_resistance_unit : \"1kohm\";", "pulling_resistance_unit : \"1gohm\";"},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);"},
        {"capacitive_load_unit (1, pf);", "capacitive_load_unit (1);"},
    };
    for (const auto& [line, replacement] : unknown) {
        // the replaced line keeps its number in units_base.lib
        const int at = lineOf(casePath("units_base.lib"), line);
        const std::string name = std::string(line).substr(0, std::string(line).find(' '));
        expectError([&] { headerOfText(unitsBaseWith(line, replacement)); }, "text.lib", at, name);
    }
}

TEST(LibertyHeader, MissingUnitFails) {
    const std::string path = casePath("bad_missing_unit.lib");
    expectError([&] { headerOf(path); }, path, lineOf(path, "library ("), "missing voltage_unit");
    const char* units[] = {"time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                           "leakage_power_unit"};
    const std::string base = readText(casePath("units_base.lib"));
    const int libraryLine = lineOf(casePath("units_base.lib"), "library (");
    for (const char* unit : units) {
        std::string text = base;
        const std::size_t at = text.find(std::string("  ") + unit);
        text.erase(at, text.find('\n', at) + 1 - at);
        expectError([&] { headerOfText(text); }, "text.lib", libraryLine, std::string("missing ") + unit);
    }
}

TEST(LibertyHeader, MissingThresholdFails) {
    const std::string path = casePath("bad_missing_threshold.lib");
    expectError([&] { headerOf(path); }, path, lineOf(path, "library ("), "missing slew_upper_threshold_pct_fall");
    const char* names[] = {"input_threshold_pct_rise",      "input_threshold_pct_fall",
                           "output_threshold_pct_rise",     "output_threshold_pct_fall",
                           "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                           "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"};
    const std::string base = readText(casePath("units_base.lib"));
    const int libraryLine = lineOf(casePath("units_base.lib"), "library (");
    for (const char* name : names) {
        std::string text = base;
        const std::size_t at = text.find(std::string("  ") + name);
        ASSERT_NE(at, std::string::npos) << name;
        text.erase(at, text.find('\n', at) + 1 - at);
        expectError([&] { headerOfText(text); }, "text.lib", libraryLine, std::string("missing ") + name);
    }
}

TEST(LibertyHeader, UnparsableNumberFailsWithItsLine) {
    const std::string path = casePath("bad_number.lib");
    expectError([&] { headerOf(path); }, path, lineOf(path, "nom_voltage :"), "\"1.2.3\"");
    const std::string index = casePath("bad_index_number.lib");
    expectError([&] { headerOf(index); }, index, lineOf(index, "index_2 (\"0.01, abc\")"), "\"abc\"");
    const int at = lineOf(casePath("units_base.lib"), "nom_temperature");
    expectError([] { headerOfText(unitsBaseWith("nom_temperature : 25;", "nom_temperature : abc;")); }, "text.lib",
                at, "\"abc\"");
    expectError([] { headerOfText(unitsBaseWith("nom_temperature : 25;", "nom_temperature : 1e;")); }, "text.lib", at,
                "\"1e\"");
}

TEST(LibertyHeader, UnknownTemplateVariableFails) {
    const std::string path = casePath("bad_template_variable.lib");
    expectError([&] { headerOf(path); }, path, lineOf(path, "variable_2"), "unknown template variable output_net_length");
}

// ---------------------------------------------------------------- corner check

TEST(CornerName, ParsesTheKitForms) {
    const lib::CornerName typ = lib::parseCornerName("typ_1p20V_25C");
    EXPECT_EQ(typ.prefix, "typ");
    EXPECT_DOUBLE_EQ(typ.voltage, 1.20);
    EXPECT_DOUBLE_EQ(typ.temperature, 25.0);
    const lib::CornerName fast = lib::parseCornerName("fast_1p32V_m40C");
    EXPECT_EQ(fast.prefix, "fast");
    EXPECT_DOUBLE_EQ(fast.voltage, 1.32);
    EXPECT_DOUBLE_EQ(fast.temperature, -40.0);
    const lib::CornerName slow = lib::parseCornerName("slow_1p08V_125C");
    EXPECT_EQ(slow.prefix, "slow");
    EXPECT_DOUBLE_EQ(slow.voltage, 1.08);
    EXPECT_DOUBLE_EQ(slow.temperature, 125.0);
}

TEST(CornerName, RejectsOtherNames) {
    for (const char* bad : {"typ_1p20_25C", "typ_1x20V_25C", "", "typ_1p20V_25", "typ_1p20V_-40C", "1p20V_25C",
                            "typ_1p20V_25C_extra", "typ__1p20V_25C", "typ_p20V_25C"})
        EXPECT_THROW(lib::parseCornerName(bad), std::invalid_argument) << bad;
}

TEST(CornerCheck, AgreeingCornersPass) {
    // voltage_unit 1mV with voltages of 1200 agree with 1p20V
    EXPECT_NO_THROW(lib::checkCorner(headerOf(casePath("corner_mv_agrees.lib")), "typ_1p20V_25C"));
    EXPECT_NO_THROW(lib::checkCorner(headerOf(casePath("good_ps_ff_mv.lib")), "typ_1p20V_25C"));
    EXPECT_NO_THROW(lib::checkCorner(headerOf(casePath("units_base.lib")), "typ_1p20V_25C"));
}

TEST(CornerCheck, MillivoltUnitWithVoltsFailsNamingTheValue) {
    const std::string path = casePath("corner_mv_wrong.lib");
    const lib::Header h = headerOf(path);
    expectRelative(h.operating.voltage, 0.0012, "1.2 in mV");
    expectError([&] { lib::checkCorner(h, "typ_1p20V_25C"); }, path, lineOf(path, "    voltage : 1.2;"),
                "operating_conditions voltage 0.0012 V disagrees with corner typ_1p20V_25C (1.2 V)");
}

TEST(CornerCheck, NominalVoltageDisagrees) {
    const std::string path = casePath("corner_nom_wrong.lib");
    expectError([&] { lib::checkCorner(headerOf(path), "typ_1p20V_25C"); }, path, lineOf(path, "nom_voltage :"),
                "nom_voltage 0.0012 V disagrees with corner typ_1p20V_25C (1.2 V)");
}

TEST(CornerCheck, TemperatureDisagrees) {
    const std::string path = casePath("corner_temp_wrong.lib");
    expectError([&] { lib::checkCorner(headerOf(path), "typ_1p20V_25C"); }, path, lineOf(path, "temperature : 30"),
                "operating_conditions temperature 30 C disagrees with corner typ_1p20V_25C (25 C)");
}

TEST(CornerCheck, MinusFortyFromM40) {
    const std::string path = casePath("corner_fast_m40.lib");
    const lib::Header h = headerOf(path);
    EXPECT_DOUBLE_EQ(h.operating.temperature, -40.0);
    EXPECT_NO_THROW(lib::checkCorner(h, "fast_1p32V_m40C"));
    // the same file under a 40C corner disagrees on temperature
    expectError([&] { lib::checkCorner(h, "fast_1p32V_40C"); }, path, lineOf(path, "    temperature : -40;"),
                "operating_conditions temperature -40 C disagrees with corner fast_1p32V_40C (40 C)");
}

TEST(CornerCheck, WrongVoltageInTheName) {
    const std::string path = casePath("units_base.lib");
    expectError([&] { lib::checkCorner(headerOf(path), "typ_1p50V_25C"); }, path, lineOf(path, "    voltage : 1.2;"),
                "operating_conditions voltage 1.2 V disagrees with corner typ_1p50V_25C (1.5 V)");
    EXPECT_THROW(lib::checkCorner(headerOf(path), "typ_1p20_25C"), std::invalid_argument);
}

// ---------------------------------------------------------------- shipped cells

TEST(LibertyShipped, TableIndicesWinOverTheTemplate) {
    const std::string path = casePath("good_ps_ff_mv.lib");
    const lib::Group g = lib::parseFile(path);
    const lib::Header h = lib::readHeader(g, path);
    const lib::ShippedCell cell = lib::readCell(g, h, "buf_test");
    EXPECT_EQ(cell.name, "buf_test");
    EXPECT_DOUBLE_EQ(cell.area, 3.5);
    const lib::ShippedPin& y = pinOf(cell, "Y");
    ASSERT_EQ(y.timings.size(), 1u);
    const lib::ShippedTiming& t = y.timings[0];
    EXPECT_EQ(t.relatedPin, "A");
    EXPECT_EQ(t.timingSense, "positive_unate");
    EXPECT_EQ(t.timingType, "combinational");
    EXPECT_TRUE(t.when.empty());
    ASSERT_EQ(t.tables.size(), 3u);

    const lib::ShippedTable& rise = t.tables[0];
    EXPECT_EQ(rise.kind, "cell_rise");
    EXPECT_EQ(rise.templateName, "delay_2x3");
    EXPECT_EQ(rise.line, lineOf(path, "cell_rise (delay_2x3)"));
    // own indices (20, 400 ps; 2, 8, 50 fF), not the template's (10, 100 ps; 1, 5, 20 fF)
    ASSERT_EQ(rise.table.index1.size(), 2u);
    expectRelative(rise.table.index1[0], 20e-12, "own index_1");
    expectRelative(rise.table.index1[1], 400e-12, "own index_1");
    ASSERT_EQ(rise.table.index2.size(), 3u);
    expectRelative(rise.table.index2[0], 2e-15, "own index_2");
    expectRelative(rise.table.index2[2], 50e-15, "own index_2");
    ASSERT_EQ(rise.table.values.size(), 6u);
    expectRelative(rise.table.at(0, 0), 11e-12, "value");
    expectRelative(rise.table.at(0, 2), 13e-12, "value");
    expectRelative(rise.table.at(1, 1), 22e-12, "value");

    // no own indices: the template's
    const lib::ShippedTable& tr = t.tables[1];
    EXPECT_EQ(tr.kind, "rise_transition");
    expectRelative(tr.table.index1[1], 100e-12, "template index_1");
    expectRelative(tr.table.index2[2], 20e-15, "template index_2");
    expectRelative(tr.table.at(1, 2), 6e-12, "value");

    // scalar table
    const lib::ShippedTable& fall = t.tables[2];
    EXPECT_EQ(fall.kind, "cell_fall");
    EXPECT_EQ(fall.templateName, "scalar");
    EXPECT_TRUE(fall.table.index1.empty());
    EXPECT_TRUE(fall.table.index2.empty());
    ASSERT_EQ(fall.table.values.size(), 1u);
    expectRelative(fall.table.values[0], 7e-12, "scalar");
    expectRelative(lib::interpolate(fall.table, 1e-9, 1e-12).value, 7e-12, "scalar lookup");

    // interpolation on the table's own SI indices: midpoint of the first cell
    const lib::Lookup mid = lib::interpolate(rise.table, 210e-12, 5e-15);
    expectRelative(mid.value, (11 + 12 + 21 + 22) / 4.0 * 1e-12, "midpoint");
    EXPECT_FALSE(mid.outside);
}

TEST(LibertyShipped, PinsLeakageAndConstraints) {
    const std::string path = casePath("good_ps_ff_mv.lib");
    const lib::Group g = lib::parseFile(path);
    const lib::Header h = lib::readHeader(g, path);
    const lib::ShippedCell buf = lib::readCell(g, h, "buf_test");
    ASSERT_EQ(buf.leakage.size(), 2u);
    EXPECT_EQ(buf.leakage[0].when, "A");
    expectRelative(buf.leakage[0].value, 12 * 1e-8, "leakage in 10nW");
    EXPECT_EQ(buf.leakage[1].when, "!A");
    expectRelative(buf.leakage[1].value, 8.5e-8, "leakage in 10nW");
    const lib::ShippedPin& a = pinOf(buf, "A");
    EXPECT_EQ(a.direction, "input");
    expectRelative(a.capacitance, 2.5e-15, "pin capacitance in ff");
    EXPECT_TRUE(a.timings.empty());
    EXPECT_EQ(pinOf(buf, "Y").function, "A");
    EXPECT_EQ(pinOf(buf, "Y").capacitance, 0.0);

    const lib::ShippedCell dff = lib::readCell(g, h, "dff_test");
    EXPECT_DOUBLE_EQ(dff.area, 20.0);  // written without its semicolon
    EXPECT_TRUE(dff.leakage.empty());
    const lib::ShippedPin& d = pinOf(dff, "D");
    ASSERT_EQ(d.timings.size(), 1u);
    EXPECT_EQ(d.timings[0].relatedPin, "CK");
    EXPECT_EQ(d.timings[0].timingType, "setup_rising");
    EXPECT_EQ(d.timings[0].when, "EN");
    EXPECT_TRUE(d.timings[0].timingSense.empty());
    ASSERT_EQ(d.timings[0].tables.size(), 1u);
    EXPECT_EQ(d.timings[0].tables[0].kind, "rise_constraint");
    expectRelative(d.timings[0].tables[0].table.at(1, 0), 40e-12, "constraint");
    expectRelative(d.timings[0].tables[0].table.index2[1], 300e-12, "related_pin_transition");

    const lib::ShippedPin& ck = pinOf(dff, "CK");
    ASSERT_EQ(ck.timings.size(), 1u);
    EXPECT_EQ(ck.timings[0].timingType, "min_pulse_width");
    const lib::ShippedTable& mpw = ck.timings[0].tables.at(0);
    EXPECT_EQ(mpw.kind, "fall_constraint");
    ASSERT_EQ(mpw.table.index1.size(), 3u);
    EXPECT_TRUE(mpw.table.index2.empty());
    expectRelative(mpw.table.at(2, 0), 130e-12, "one-dimensional table");
    expectRelative(lib::interpolate(mpw.table, 27.5e-12, 0.0).value, 105e-12, "one-dimensional lookup");

    const lib::ShippedPin& q = pinOf(dff, "Q");
    EXPECT_EQ(q.threeState, "!EN");
    EXPECT_EQ(q.function, "IQ");

    expectError([&] { lib::readCell(g, h, "no_such_cell"); }, path, g.line, "no cell no_such_cell");
}

TEST(LibertyShipped, ValuesCountMismatchFailsWithItsLine) {
    const std::string rows = casePath("bad_values_count.lib");
    const lib::Group g = lib::parseFile(rows);
    const lib::Header h = lib::readHeader(g, rows);
    expectError([&] { lib::readCell(g, h, "c"); }, rows, lineOf(rows, "\"4, 5\""), "expected 3");

    const std::string total = casePath("bad_values_total.lib");
    const lib::Group g2 = lib::parseFile(total);
    const lib::Header h2 = lib::readHeader(g2, total);
    expectError([&] { lib::readCell(g2, h2, "c"); }, total, lineOf(total, "values (\"1, 2, 3\")"),
                "cell_fall has 3 values, expected 2 x 2 = 4");
}

// ---------------------------------------------------------------- the kit's libraries

namespace {

std::string kitLibrary(const std::string& corner) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return std::string();
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_" + corner + ".lib";
}

}  // namespace

TEST(LibertyKit, ShippedTypicalInv8) {
    const std::string path = kitLibrary("typ_1p20V_25C");
    ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set";
    const lib::Group g = lib::parseFile(path);
    const lib::Header h = lib::readHeader(g, path);
    EXPECT_DOUBLE_EQ(h.units.time, 1e-9);
    EXPECT_NO_THROW(lib::checkCorner(h, "typ_1p20V_25C"));

    const lib::ShippedCell inv = lib::readCell(g, h, "sg13g2_inv_8");
    EXPECT_DOUBLE_EQ(inv.area, 18.144);  // as written, not scaled
    const lib::ShippedPin& y = pinOf(inv, "Y");
    ASSERT_FALSE(y.timings.empty());
    const lib::ShippedTable* rise = nullptr;
    for (const lib::ShippedTable& t : y.timings[0].tables)
        if (t.kind == "cell_rise") rise = &t;
    ASSERT_NE(rise, nullptr);
    ASSERT_FALSE(rise->table.index2.empty());
    EXPECT_DOUBLE_EQ(rise->table.index2.back(), 2.4e-12);
    // the template stops at 0.3 pF: the table's own index won
    const lib::Template& tpl = h.templates.at(rise->templateName);
    EXPECT_DOUBLE_EQ(tpl.index2.back(), 0.3e-12);
}

TEST(LibertyKit, AllSixCornersParseAndAgreeWithTheirNames) {
    const char* corners[] = {"typ_1p20V_25C",   "typ_1p50V_25C",   "fast_1p32V_m40C",
                             "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C"};
    for (const char* corner : corners) {
        const std::string path = kitLibrary(corner);
        ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set";
        const lib::Group g = lib::parseFile(path);
        const lib::Header h = lib::readHeader(g, path);
        EXPECT_NO_THROW(lib::checkCorner(h, corner)) << corner;
        std::size_t tables = 0;
        for (const lib::Group* cell : g.children("cell")) {
            const lib::ShippedCell c = lib::readCell(g, h, cell->args.at(0));
            for (const lib::ShippedPin& p : c.pins)
                for (const lib::ShippedTiming& t : p.timings) tables += t.tables.size();
        }
        EXPECT_GT(tables, 1000u) << corner;
    }
}
