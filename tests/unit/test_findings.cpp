// Findings on Liberty text
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "compare/findings.h"
#include "compare/library.h"
#include "expr/expr.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
using cevtqa::compare::Finding;
using cevtqa::compare::Library;
using cevtqa::compare::functionFindings;
using cevtqa::compare::headerFindings;
using cevtqa::compare::readArcFindings;
using cevtqa::compare::readLibrary;

namespace {

const std::vector<std::string> kCorners = {"typ_1p20V_25C",   "typ_1p50V_25C",   "slow_1p08V_125C",
                                           "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"};
const std::vector<std::string> kCells = {"sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1",
                                         "sg13g2_nand3_1",  "sg13g2_inv_8",  "sg13g2_ebufn_4"};
const std::vector<std::string> kThresholds = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"};
const std::vector<std::string> kUnits = {"time_unit",          "voltage_unit",           "current_unit",
                                         "leakage_power_unit", "pulling_resistance_unit", "capacitive_load_unit"};

std::string casePath(const std::string& name) { return std::string(CEVTQA_CASES) + "/findings/" + name; }

bool startsWith(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

bool startsWithAny(const std::string& text, const std::vector<std::string>& prefixes) {
    return std::any_of(prefixes.begin(), prefixes.end(), [&](const std::string& p) { return startsWith(text, p + " "); });
}

// Library-wide header findings whose shipped text begins with one of the names
std::vector<Finding> headerOf(const std::vector<Finding>& findings, const std::vector<std::string>& names,
                              const std::string& corner = "") {
    std::vector<Finding> out;
    for (const auto& f : findings)
        if (f.kind == "header" && f.cell.empty() && startsWithAny(f.shipped, names) && (corner.empty() || f.corner == corner))
            out.push_back(f);
    return out;
}

// Index grid findings: header findings of one timing group
std::vector<Finding> gridsOf(const std::vector<Finding>& findings, const std::string& corner, const std::string& cell = "") {
    std::vector<Finding> out;
    for (const auto& f : findings)
        if (f.kind == "header" && !f.cell.empty() && f.corner == corner && (cell.empty() || f.cell == cell)) out.push_back(f);
    return out;
}

std::string describe(const std::vector<Finding>& findings) {
    std::ostringstream os;
    for (const auto& f : findings)
        os << "\n  " << f.corner << " | " << f.kind << " | " << f.cell << " | " << f.pins << " | " << f.when << " | "
           << f.shipped << " | " << f.simulated;
    return os.str();
}

// Read the six shipped corners once
const std::vector<Library>& shippedCorners() {
    static const std::vector<Library> libraries = [] {
        const cevtqa::kit::Kit kit = cevtqa::kit::openKitFromEnvironment();
        std::vector<Library> out;
        for (const auto& corner : kCorners) {
            std::cout << "[findings] reading shipped " << corner << std::endl;
            out.push_back(readLibrary(kit.shippedLiberty(corner), corner, kCells));
        }
        return out;
    }();
    return libraries;
}

const Library& shippedCase() {
    static const Library library = readLibrary(casePath("function_shipped.lib"), "typ_1p20V_25C",
                                               {"nand3_one_vector", "ebuf_floating", "ebuf_enable", "ebuf_unstated",
                                                "xnor2_same"});
    return library;
}

const Library& writtenCase() {
    static const Library library = readLibrary(casePath("function_written.lib"), "typ_1p20V_25C",
                                               {"nand3_one_vector", "ebuf_floating", "ebuf_enable", "ebuf_unstated",
                                                "xnor2_same", "nand2_garbled"});
    return library;
}

// Findings of one cell in a copy of the case libraries holding only that cell
std::vector<Finding> caseFindings(const std::string& cell) {
    Library shipped = shippedCase();
    Library written = writtenCase();
    shipped.cells = {*shipped.cell(cell)};
    written.cells = {*written.cell(cell)};
    return functionFindings(shipped, written);
}

std::string readText(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    EXPECT_TRUE(in.good()) << "cannot open " << path;
    std::ostringstream os;
    os << in.rdbuf();
    return os.str();
}

void expectArcError(const std::string& path, const std::string& line, const std::string& problem) {
    try {
        readArcFindings(path, "typ_1p20V_25C");
        FAIL() << "no error for " << path;
    } catch (const std::runtime_error& e) {
        const std::string message = e.what();
        EXPECT_NE(message.find(path + ":" + line + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(problem), std::string::npos) << message;
    }
}

}  // namespace

// Header rules on the kit

TEST(Findings, ShippedCornersGiveProcessFindingsOnly) {
    const auto findings = headerFindings(shippedCorners());
    std::cout << "[findings] " << findings.size() << " header findings on six shipped corners" << std::endl;

    EXPECT_TRUE(headerOf(findings, kThresholds).empty()) << describe(findings);
    EXPECT_TRUE(headerOf(findings, kUnits).empty()) << describe(findings);
    EXPECT_TRUE(headerOf(findings, {"slew_derate_from_library", "template"}).empty()) << describe(findings);
    EXPECT_TRUE(headerOf(findings, {"nom_voltage", "nom_temperature", "operating_conditions voltage",
                                    "operating_conditions temperature"})
                    .empty())
        << describe(findings);

    // Expect both process attributes at every slow and fast corner
    for (const auto& corner : kCorners) {
        const auto process = headerOf(findings, {"nom_process", "operating_conditions process"}, corner);
        if (startsWith(corner, "typ")) {
            EXPECT_TRUE(process.empty()) << describe(process);
            continue;
        }
        ASSERT_EQ(process.size(), 2u) << corner << describe(process);
        EXPECT_EQ(process[0].shipped, "nom_process : 1");
        EXPECT_EQ(process[1].shipped, "operating_conditions process : 1");
        const std::string models = startsWith(corner, "slow") ? "mos_ss" : "mos_ff";
        const std::string prefix = startsWith(corner, "slow") ? "slow" : "fast";
        EXPECT_EQ(process[0].simulated, "process 1 at a " + prefix + " corner; the models section is " + models + " from the name");
    }

    // Expect nothing else but the index grids
    std::size_t library = 0, grids = 0;
    for (const auto& f : findings) {
        EXPECT_EQ(f.kind, "header");
        if (f.cell.empty())
            ++library;
        else
            ++grids;
    }
    EXPECT_EQ(library, 8u) << describe(findings);
    EXPECT_EQ(grids, 15u) << describe(findings);
}

TEST(Findings, ChangedSlewThresholdIsOneFinding) {
    const cevtqa::kit::Kit kit = cevtqa::kit::openKitFromEnvironment();
    std::string text = readText(kit.shippedLiberty("typ_1p50V_25C"));
    const std::string from = "slew_upper_threshold_pct_fall : 80;";
    const auto at = text.find(from);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, from.size(), "slew_upper_threshold_pct_fall : 70;");

    // Write the changed header to a folder of its own
    const fs::path folder = fs::temp_directory_path() / "cevtqa_findings_threshold";
    fs::create_directories(folder);
    const fs::path path = folder / "sg13g2_stdcell_typ_1p50V_25C.lib";
    std::ofstream(path, std::ios::binary) << text;
    std::cout << "[findings] changed slew_upper_threshold_pct_fall in " << path.string() << std::endl;

    const Library changed = readLibrary(path.string(), "typ_1p50V_25C", kCells);
    const auto findings = headerFindings({shippedCorners().front(), changed});
    const auto thresholds = headerOf(findings, kThresholds);
    ASSERT_EQ(thresholds.size(), 1u) << describe(findings);
    EXPECT_EQ(thresholds[0].corner, "typ_1p50V_25C");
    EXPECT_EQ(thresholds[0].shipped, "slew_upper_threshold_pct_fall : 70");
    EXPECT_EQ(thresholds[0].simulated, "80 at typ_1p20V_25C");
    EXPECT_EQ(headerOf(findings, kUnits).size() + headerOf(findings, {"slew_derate_from_library", "template"}).size(), 0u);
    fs::remove_all(folder);
}

// Header limits, each met in both orders

TEST(Findings, ThresholdJustPastTheShareIsAFinding) {
    const Library& first = shippedCorners().front();
    for (double share : {1.2e-6, -1.2e-6}) {
        Library past = first, inside = first;
        past.corner = inside.corner = "typ_1p50V_25C";
        past.header.thresholds.slewUpperFall *= 1.0 + share;
        inside.header.thresholds.slewUpperFall *= 1.0 + share * 0.7;
        EXPECT_EQ(headerOf(headerFindings({first, past}), kThresholds).size(), 1u) << share;
        EXPECT_EQ(headerOf(headerFindings({past, first}), kThresholds).size(), 1u) << share;
        EXPECT_TRUE(headerOf(headerFindings({first, inside}), kThresholds).empty()) << share;
        EXPECT_TRUE(headerOf(headerFindings({inside, first}), kThresholds).empty()) << share;
    }
}

TEST(Findings, UnitDerateAndTemplateDifferences) {
    const Library& first = shippedCorners().front();
    Library other = first;
    other.corner = "typ_1p50V_25C";
    other.header.timeUnit = "1ps";
    other.header.units.time = 1e-12;
    other.header.slewDerate = 0.5;
    other.header.templates.erase("CONSTRAINT_4x4");
    other.header.templates["TIMING_DELAY_7x7ds1"].index2[3] *= 1.0 + 1.2e-6;
    other.header.templates["POWER_7x7ds1"].variable2 = "input_transition_time";

    const auto findings = headerFindings({first, other});
    const auto units = headerOf(findings, kUnits);
    ASSERT_EQ(units.size(), 1u) << describe(findings);
    EXPECT_EQ(units[0].shipped, "time_unit \"1ps\"");
    EXPECT_EQ(units[0].simulated, "\"1ns\" at typ_1p20V_25C");
    EXPECT_EQ(headerOf(findings, {"slew_derate_from_library"}).size(), 1u) << describe(findings);

    const auto templates = headerOf(findings, {"template"});
    ASSERT_EQ(templates.size(), 3u) << describe(findings);
    EXPECT_EQ(templates[0].shipped, "template CONSTRAINT_4x4 none");
    EXPECT_EQ(templates[1].shipped, "template POWER_7x7ds1 variable_2 input_transition_time");
    EXPECT_TRUE(startsWith(templates[2].shipped, "template TIMING_DELAY_7x7ds1 index_2 point 4 64.80")) << templates[2].shipped;

    // Reverse the order: the template is now missing at the first corner
    const auto reversed = headerOf(headerFindings({other, first}), {"template"});
    ASSERT_EQ(reversed.size(), 3u) << describe(reversed);
    EXPECT_EQ(reversed[0].shipped, "template CONSTRAINT_4x4 defined");
}

TEST(Findings, ConditionsJustPastTheLimitAreFindings) {
    const Library& typical = shippedCorners()[1];
    const std::vector<std::string> names = {"nom_voltage", "nom_temperature", "operating_conditions voltage",
                                            "operating_conditions temperature", "nom_process",
                                            "operating_conditions process"};
    EXPECT_TRUE(headerOf(headerFindings({typical}), names).empty());

    for (double sign : {1.0, -1.0}) {
        Library past = typical, inside = typical;
        past.header.nomVoltage += sign * 1.2e-6;
        past.header.operating.temperature += sign * 1.2e-6;
        past.header.nomProcess = 1.0 + sign * 0.2;
        inside.header.nomVoltage += sign * 0.8e-6;
        inside.header.operating.temperature += sign * 0.8e-6;
        const auto findings = headerOf(headerFindings({past}), names);
        ASSERT_EQ(findings.size(), 3u) << describe(findings);
        EXPECT_TRUE(startsWith(findings[0].shipped, "nom_process : ")) << findings[0].shipped;
        EXPECT_EQ(findings[0].simulated, "process 1 at a typ corner, whose models section is mos_tt from the name");
        EXPECT_TRUE(startsWith(findings[1].shipped, "nom_voltage ")) << findings[1].shipped;
        EXPECT_EQ(findings[1].simulated, "1.5 V from the name");
        EXPECT_TRUE(startsWith(findings[2].shipped, "operating_conditions temperature ")) << findings[2].shipped;
        EXPECT_TRUE(headerOf(headerFindings({inside}), names).empty());
    }

    // Read millivolts as volts
    Library scaled = typical;
    scaled.header.nomVoltage = 0.0015;
    const auto findings = headerOf(headerFindings({scaled}), {"nom_voltage"});
    ASSERT_EQ(findings.size(), 1u);
    EXPECT_EQ(findings[0].shipped, "nom_voltage 0.0015 V");
}

TEST(Findings, EmptyListOrUnknownCornerThrows) {
    EXPECT_THROW(headerFindings({}), std::invalid_argument);
    Library named = shippedCorners().front();
    named.corner = "nokit_1p20V_25C";
    EXPECT_THROW(headerFindings({named}), std::invalid_argument);
}

// Index grids

TEST(Findings, EbufnIndexGridsDifferAtEveryLaterCorner) {
    const auto findings = headerFindings(shippedCorners());
    EXPECT_TRUE(gridsOf(findings, kCorners.front()).empty()) << describe(findings);
    for (std::size_t c = 1; c < kCorners.size(); ++c) {
        const auto grids = gridsOf(findings, kCorners[c]);
        ASSERT_EQ(grids.size(), 3u) << kCorners[c] << describe(grids);
        for (const auto& f : grids) {
            EXPECT_EQ(f.cell, "sg13g2_ebufn_4");
            EXPECT_NE(f.shipped.find("cell_rise index_2 point 1 "), std::string::npos) << f.shipped;
            EXPECT_NE(f.shipped.find("cell_fall index_2 point 1 "), std::string::npos) << f.shipped;
            EXPECT_NE(f.simulated.find(" at typ_1p20V_25C"), std::string::npos) << f.simulated;
        }
        EXPECT_EQ(grids[0].pins, "A -> Z");
        EXPECT_TRUE(startsWith(grids[0].shipped, "combinational: ")) << grids[0].shipped;
        EXPECT_TRUE(startsWith(grids[1].shipped, "three_state_disable: ")) << grids[1].shipped;
        EXPECT_TRUE(startsWith(grids[2].shipped, "three_state_enable: ")) << grids[2].shipped;
        EXPECT_EQ(grids[2].pins, "TE_B -> Z");

        // Expect agreeing grids everywhere else
        for (const auto& cell : kCells) {
            if (cell == "sg13g2_ebufn_4") continue;
            EXPECT_TRUE(gridsOf(findings, kCorners[c], cell).empty()) << cell;
        }
    }

    // 1 fF plus Z's rise capacitance at each corner
    const auto fast = gridsOf(findings, "fast_1p32V_m40C");
    ASSERT_FALSE(fast.empty());
    EXPECT_NE(fast[0].shipped.find("cell_rise index_2 point 1 10.7269 fF"), std::string::npos) << fast[0].shipped;
    EXPECT_NE(fast[0].simulated.find("cell_rise 9.84142 fF"), std::string::npos) << fast[0].simulated;
}

TEST(Findings, IndexJustPastTheShareIsAFinding) {
    const Library& first = shippedCorners().front();
    auto nand3 = [](Library& library) -> cevtqa::liberty::ShippedTable& {
        for (auto& cell : library.cells)
            if (cell.name == "sg13g2_nand3_1")
                for (auto& pin : cell.pins)
                    if (!pin.timings.empty()) return pin.timings.front().tables.front();
        throw std::runtime_error("no nand3_1 table");
    };
    for (double share : {1.2e-6, -1.2e-6}) {
        Library past = first, inside = first;
        past.corner = inside.corner = "typ_1p50V_25C";
        nand3(past).table.index1[2] *= 1.0 + share;
        nand3(inside).table.index1[2] *= 1.0 + 0.7 * share;
        EXPECT_EQ(gridsOf(headerFindings({first, past}), "typ_1p50V_25C", "sg13g2_nand3_1").size(), 1u) << share;
        EXPECT_EQ(gridsOf(headerFindings({past, first}), "typ_1p20V_25C", "sg13g2_nand3_1").size(), 1u) << share;
        EXPECT_TRUE(gridsOf(headerFindings({first, inside}), "typ_1p50V_25C").empty()) << share;
        EXPECT_TRUE(gridsOf(headerFindings({inside, first}), "typ_1p20V_25C").empty()) << share;
    }
}

// Function and three_state

TEST(Findings, FunctionDiffersAtOneDrivenVector) {
    const auto findings = caseFindings("nand3_one_vector");
    ASSERT_EQ(findings.size(), 1u) << describe(findings);
    EXPECT_EQ(findings[0].kind, "function");
    EXPECT_EQ(findings[0].pins, "Y");
    EXPECT_EQ(findings[0].shipped, "!(A*B*C)*!(!A*!B*!C)");
    EXPECT_EQ(findings[0].simulated, "!A | !B | !C; differs at !A&!B&!C (1 of 8 vectors)");
}

TEST(Findings, FunctionDifferingOnlyWhereFloatingIsNoFinding) {
    EXPECT_TRUE(caseFindings("ebuf_floating").empty());
    EXPECT_TRUE(caseFindings("xnor2_same").empty());
}

TEST(Findings, ThreeStateThatDiffersIsAFinding) {
    const auto findings = caseFindings("ebuf_enable");
    ASSERT_EQ(findings.size(), 1u) << describe(findings);
    EXPECT_EQ(findings[0].kind, "three_state");
    EXPECT_EQ(findings[0].pins, "Z");
    EXPECT_EQ(findings[0].simulated, "TE_B; differs at !A&!TE_B, A&!TE_B, !A&TE_B, A&TE_B (4 of 4 vectors)");

    const auto unstated = caseFindings("ebuf_unstated");
    ASSERT_EQ(unstated.size(), 1u) << describe(unstated);
    EXPECT_EQ(unstated[0].kind, "three_state");
    EXPECT_EQ(unstated[0].shipped, "TE_B");
    EXPECT_EQ(unstated[0].simulated, "none");
}

TEST(Findings, GarbledFunctionThrowsWithCellAndAttribute) {
    Library shipped = readLibrary(casePath("function_shipped.lib"), "typ_1p20V_25C", {"nand2_garbled"});
    Library written = writtenCase();
    try {
        functionFindings(shipped, written);
        FAIL() << "no error for a garbled function";
    } catch (const cevtqa::expr::Error& e) {
        const std::string message = e.what();
        EXPECT_NE(message.find(casePath("function_shipped.lib")), std::string::npos) << message;
        EXPECT_NE(message.find("nand2_garbled pin Y function"), std::string::npos) << message;
    }
}

TEST(Findings, CellMissingFromWrittenLibraryThrows) {
    Library written = writtenCase();
    written.cells.erase(written.cells.begin());
    EXPECT_THROW(functionFindings(shippedCase(), written), std::runtime_error);
}

TEST(Findings, CommittedLibrariesAgreeWithKit) {
    const auto& shipped = shippedCorners();
    for (std::size_t c = 0; c < kCorners.size(); ++c) {
        const std::string path =
            std::string(CEVTQA_SOURCE_DIR) + "/liberty/" + kCorners[c] + "/cevtqa_" + kCorners[c] + ".lib";
        std::cout << "[findings] comparing expressions of " << path << std::endl;
        const auto findings = functionFindings(shipped[c], readLibrary(path, kCorners[c], kCells));
        EXPECT_TRUE(findings.empty()) << kCorners[c] << describe(findings);
    }
}

// Arc findings file

TEST(Findings, ArcFindingsGoodFile) {
    const auto findings = readArcFindings(casePath("arc_findings_good.csv"), "typ_1p20V_25C");
    ASSERT_EQ(findings.size(), 3u);
    EXPECT_EQ(findings[0].corner, "typ_1p20V_25C");
    EXPECT_EQ(findings[0].kind, "unconditional group");
    EXPECT_EQ(findings[0].cell, "sg13g2_xnor2_1");
    EXPECT_EQ(findings[0].pins, "A");
    EXPECT_EQ(findings[0].when, "");
    EXPECT_EQ(findings[0].shipped, "cell_rise equals when !B");
    EXPECT_EQ(findings[1].kind, "timing_sense");
    EXPECT_EQ(findings[1].when, "(A2 * !B1 * !B2)");
    EXPECT_EQ(findings[1].shipped, "positive_unate");
    EXPECT_EQ(findings[1].simulated, "negative_unate");
    EXPECT_EQ(findings[2].kind, "load convention");
    EXPECT_EQ(findings[2].simulated, "cell_fall 157.676 ps with a 15.4988 fF capacitor, \"twice\"");
}

TEST(Findings, ArcFindingsFailWithFileAndLine) {
    expectArcError(casePath("no_such_arc_findings.csv"), "1", "cannot open");
    expectArcError(casePath("arc_findings_wrong_header.csv"), "1", "expected the header line");
    expectArcError(casePath("arc_findings_unbalanced.csv"), "3", "unbalanced quote");
}

TEST(Findings, CommittedArcFindingsRead) {
    for (const auto& corner : kCorners) {
        const std::string path = std::string(CEVTQA_SOURCE_DIR) + "/reports/arc_findings_" + corner + ".csv";
        const auto findings = readArcFindings(path, corner);
        std::cout << "[findings] " << findings.size() << " arc findings in " << path << std::endl;
    }
}
