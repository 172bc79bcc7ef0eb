// Supply and temperature report
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "report/sweep.h"

using namespace cevtqa;
using scaling::PickRow;
using scaling::SweepResult;

namespace fs = std::filesystem;

namespace {

const char* kCell = "sg13g2_nand3_1";

PickRow pickRow(const std::string& edge, double vdd, const std::string& models, double temperature, double margin,
                bool flagged = true, bool works = true) {
    PickRow row{kCell, "A", "combinational", edge, vdd, {}};
    row.pick.ok = true;
    row.pick.slowest = {models, temperature};
    row.pick.slowestWorks = works;
    row.pick.shippedSlowSwept = true;
    row.pick.flagged = flagged;
    row.pick.margin = works && flagged ? margin : 0.0;
    row.pick.hasMargin = works && flagged;
    return row;
}

PickRow failedPick(const std::string& edge, double vdd, const std::string& message) {
    PickRow row{kCell, "A", "combinational", edge, vdd, {}};
    row.pick.shippedSlowSwept = true;
    row.pick.message = message;
    return row;
}

scaling::CrossingRow crossingRow(const std::string& edge, const std::string& models) {
    scaling::CrossingRow row;
    row.cell = kCell;
    row.related = "A";
    row.kind = "combinational";
    row.edge = edge;
    row.models = models;
    row.swept = true;
    return row;
}

scaling::Crossing crossingAt(double vdd) {
    scaling::Crossing crossing;
    crossing.vdd = vdd;
    crossing.upper = 0.625;
    crossing.lower = 0.6;
    crossing.band = true;
    crossing.bandHigh = 0.65;
    crossing.bandLow = 0.575;
    return crossing;
}

// Two models sections, three temperatures, one arc at a few supplies
SweepResult sampleResult() {
    SweepResult result;
    result.options.cells = {kCell};
    result.options.models = {"mos_ss", "mos_tt"};
    result.options.temperatures = {125, -40, 25};
    result.options.top = 1.2;
    result.options.commandLine = "cevtqa sweep --cells sg13g2_nand3_1 --top 1.2";
    result.transients = 1234;
    result.cachedTransients = 200;
    result.sessions = 56;
    result.cachedSessions = 9;
    result.sessionSeconds = 812.4;
    result.cachedSeconds = 96.5;
    result.floorSessions = 26;
    result.reruns = {"3 finer step"};

    // Functional floors
    for (const std::string models : {"mos_ss", "mos_tt"})
        for (double temperature : {-40.0, 25.0, 125.0}) {
            scaling::FloorRow row{kCell, models, temperature, {}};
            row.floor.found = true;
            row.floor.vdd = 0.2;
            if (models == "mos_ss" && temperature < 0) row.floor = {true, 0.1, true, ""};
            if (models == "mos_tt" && temperature > 100) row.floor = {false, 0.0, false, "misses at 0.4 V"};
            result.floors.push_back(row);
        }

    // Swing floors
    result.swings.push_back({kCell, "A", "combinational", "rise", "mos_ss", -40, true, 0.225, "short of vdd"});
    result.swings.push_back({kCell, "A", "combinational", "rise", "mos_tt", 25, false, 0.2, ""});

    // Rise: two flagged ranges split at 1.150 V
    result.picks.push_back(pickRow("rise", 1.2, "mos_ss", -40, 0.02));
    result.picks.push_back(pickRow("rise", 1.175, "mos_ss", -40, 0.05));
    result.picks.push_back(pickRow("rise", 1.15, "mos_ss", 125, 0.0, false));
    result.picks.push_back(pickRow("rise", 1.125, "mos_tt", -40, 0.08));
    result.picks.push_back(pickRow("rise", 1.1, "mos_ss", -40, 0.03));
    result.picks.push_back(pickRow("rise", 1.075, "mos_tt", -40, 0.0, true, false));

    // Fall: a failed pick between two flagged supplies
    result.picks.push_back(pickRow("fall", 1.2, "mos_ss", 25, 0.01));
    result.picks.push_back(failedPick("fall", 1.175, "mos_tt at -40 C failed: no crossing in 2 ns"));
    result.picks.push_back(pickRow("fall", 1.15, "mos_ss", 25, 0.015));

    // Crossings, and rows without one
    auto rise = crossingRow("rise", "mos_ss");
    rise.ratios = {{0.65, 1.015}, {0.625, 1.004}, {0.6, 0.996}, {0.575, 0.985}};
    rise.crossings = {crossingAt(0.6125)};
    rise.confirmation = {1.011};
    rise.messages = {""};
    auto riseTypical = crossingRow("rise", "mos_tt");
    riseTypical.ratios = rise.ratios;
    riseTypical.crossings = {crossingAt(0.6125), crossingAt(0.3)};
    riseTypical.confirmation = {1.009, NAN};
    riseTypical.messages = {"", "ngspice stopped, timestep too small"};
    auto fall = crossingRow("fall", "mos_ss");
    fall.ratios = {{1.2, 1.3}, {1.175, 1.25}};
    auto fallTypical = crossingRow("fall", "mos_tt");
    fallTypical.ratios = {{1.2, 0.8}, {1.175, 0.9}};
    result.crossings = {rise, riseTypical, fall, fallTypical};

    // A failed point that was run, and one that was not
    scaling::EdgePoint point;
    point.cell = kCell;
    point.related = "A";
    point.kind = "combinational";
    point.edge = "fall";
    point.models = "mos_tt";
    point.temperature = -40;
    point.vdd = 1.175;
    point.state = scaling::PointState::Failed;
    point.session = "sweep_1p1750V_3:2";
    point.message = "no crossing in 2 ns";
    result.points.push_back(point);
    point.vdd = 1.15;
    point.session.clear();
    point.message = "not run: the point at 1.175 V failed";
    result.points.push_back(point);
    return result;
}

std::string section(const std::string& markdown, const std::string& heading) {
    auto start = markdown.find("\n## " + heading + "\n");
    EXPECT_NE(start, std::string::npos) << heading;
    if (start == std::string::npos) return "";
    auto end = markdown.find("\n## ", start + 1);
    return markdown.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<std::string> csvRows(const std::string& csv, const std::string& kind) {
    std::vector<std::string> rows;
    std::istringstream in(csv);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(kind + ",", 0) == 0) rows.push_back(line);
    return rows;
}

}  // namespace

TEST(SweepReportText, FirstLineHoldsTheCommandAndTheRun) {
    const auto markdown = report::sweepMarkdown(sampleResult());
    const std::string first = markdown.substr(0, markdown.find('\n'));
    std::cout << "first line: " << first << std::endl;
    EXPECT_EQ(first.rfind("Generated by cevtqa sweep (src/report/sweep.cpp): cevtqa sweep --cells sg13g2_nand3_1 --top 1.2; ", 0),
              0u);
    EXPECT_TRUE(holds(first, "1234 transients in 56 sessions (200 transients replayed from the cache), 812.4 s of ngspice "
                             "run now and 96.5 s stored with the replayed sessions"));
    EXPECT_TRUE(holds(markdown, "\n\n# Supply and temperature sweep\n"));
}

TEST(SweepReportFloors, BottomAndTopCells) {
    const auto floors = section(report::sweepMarkdown(sampleResult()), "Functional floors");
    EXPECT_TRUE(holds(floors, "| temperature | mos_ss | mos_tt |")) << floors;
    EXPECT_TRUE(holds(floors, "| -40 C | 0.100 or lower | 0.200 |")) << floors;
    EXPECT_TRUE(holds(floors, "| 125 C | 0.200 | above 0.400 |")) << floors;
    EXPECT_LT(floors.find("| -40 C"), floors.find("| 25 C"));
    EXPECT_LT(floors.find("| 25 C"), floors.find("| 125 C"));

    const auto csv = report::sweepSummaryCsv(sampleResult());
    EXPECT_TRUE(holds(csv, "floor,sg13g2_nand3_1,,,mos_ss,-40,0.1,,,at_bottom\n")) << csv;
    EXPECT_TRUE(holds(csv, "floor,sg13g2_nand3_1,,,mos_tt,125,,,,above_top\n")) << csv;
}

TEST(SweepReportRanges, BreakAtAnUnflaggedSupplyInEitherOrder) {
    auto given = sampleResult();
    auto reversed = given;
    std::reverse(reversed.picks.begin(), reversed.picks.end());

    const auto slowest = section(report::sweepMarkdown(given), "Slowest corner");
    std::cout << slowest << std::endl;
    EXPECT_TRUE(holds(slowest, "| 1.200 to 1.175 | mos_ss -40 C | 5.0% at 1.175 V | none |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.125 | mos_tt -40 C | 8.0% at 1.125 V | none |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.100 | mos_ss -40 C | 3.0% at 1.100 V | none |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.075 | mos_tt -40 C (below functional floor) | n/a | none |")) << slowest;
    EXPECT_EQ(slowest, section(report::sweepMarkdown(reversed), "Slowest corner"));

    // A range also breaks where the slowest pair changes
    const auto ranges = csvRows(report::sweepSummaryCsv(given), "slow_range");
    ASSERT_EQ(ranges.size(), 6u);
    EXPECT_EQ(ranges[0], "slow_range,sg13g2_nand3_1,A,rise,mos_ss,-40,1.2,1.175,0.05,mos_ss -40 C");
    EXPECT_EQ(ranges[1], "slow_range,sg13g2_nand3_1,A,rise,mos_tt,-40,1.125,1.125,0.08,mos_tt -40 C");
    EXPECT_EQ(ranges[3], "slow_range,sg13g2_nand3_1,A,rise,,,1.075,1.075,,mos_tt -40 C (below functional floor)");
    EXPECT_EQ(ranges, csvRows(report::sweepSummaryCsv(reversed), "slow_range"));
}

TEST(SweepReportRanges, NothingFlaggedWithoutTheShippedSlowPair) {
    auto result = sampleResult();
    for (auto& row : result.picks) row.pick.shippedSlowSwept = row.pick.flagged = false;
    const auto slowest = section(report::sweepMarkdown(result), "Slowest corner");
    EXPECT_TRUE(holds(slowest, "(mos_ss, 125 C) is not in this sweep, so no supply is flagged.")) << slowest;
    EXPECT_TRUE(holds(slowest, "- sg13g2_nand3_1 A rise: mos_ss -40 C at 1.200 V, mos_tt -40 C (below functional floor) at 1.075 V."))
        << slowest;
    EXPECT_TRUE(csvRows(report::sweepSummaryCsv(result), "slow_range").empty());
}

TEST(SweepReportRanges, FailedPickIsListedAndBreaksTheRange) {
    const auto slowest = section(report::sweepMarkdown(sampleResult()), "Slowest corner");
    EXPECT_TRUE(holds(slowest, "| 1.200 | mos_ss 25 C | 1.0% at 1.200 V | none |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.150 | mos_ss 25 C | 1.5% at 1.150 V | none |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| sg13g2_nand3_1 A fall | 1.175 | mos_tt at -40 C failed: no crossing in 2 ns |"))
        << slowest;

    const auto points = section(report::sweepMarkdown(sampleResult()), "Failed points");
    EXPECT_TRUE(holds(points, "| sg13g2_nand3_1 A fall | mos_tt | -40 C | 1.175 | sweep_1p1750V_3:2 | no crossing in 2 ns |"));
    EXPECT_FALSE(holds(points, "not run"));
}

TEST(SweepReportCrossings, NoCrossingNamesTheSlowerTemperature) {
    const auto table = section(report::sweepMarkdown(sampleResult()), "Temperature-insensitive supply");
    EXPECT_TRUE(holds(table, "| sg13g2_nand3_1 A | fall | mos_ss | none between the floor and 1.20 V |  |  |  | -40 C slower |"))
        << table;
    EXPECT_TRUE(holds(table, "| sg13g2_nand3_1 A | fall | mos_tt | none between the floor and 1.20 V |  |  |  | 125 C slower |"))
        << table;

    auto empty = sampleResult();
    empty.crossings[2].ratios.clear();
    EXPECT_TRUE(holds(report::sweepMarkdown(empty), "| no usable ratio |"));
}

TEST(SweepReportCrossings, DirectRatioWithinOnePercentConfirms) {
    const auto result = sampleResult();
    const auto table = section(report::sweepMarkdown(result), "Temperature-insensitive supply");
    // Offset by hand: the grid's slope is (1.004 - 0.996) / 25 mV, so 1.011 lies 0.011 / 0.32 V = 34.4 mV low
    EXPECT_TRUE(holds(table, "| sg13g2_nand3_1 A | rise | mos_ss | 0.6125 | 0.650 to 0.575 | 1.0110 | -34.4 | not confirmed |"))
        << table;
    EXPECT_TRUE(holds(table, "| sg13g2_nand3_1 A | rise | mos_tt | 0.6125 | 0.650 to 0.575 | 1.0090 | -28.1 | confirmed |"))
        << table;

    const auto rows = csvRows(report::sweepSummaryCsv(result), "crossing");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0], "crossing,sg13g2_nand3_1,A,rise,mos_ss,,0.6125,,1.011,not confirmed");
    EXPECT_EQ(rows[1], "crossing,sg13g2_nand3_1,A,rise,mos_tt,,0.6125,,1.009,confirmed");
}

TEST(SweepReportCsv, MessageWithACommaIsQuoted) {
    const auto rows = csvRows(report::sweepSummaryCsv(sampleResult()), "crossing");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[2], "crossing,sg13g2_nand3_1,A,rise,mos_tt,,0.3,,,\"run failed: ngspice stopped, timestep too small\"");
}

TEST(SweepReportFiles, WritesBothAndThrowsForAMissingFolder) {
    const auto result = sampleResult();
    const fs::path folder = fs::temp_directory_path() / "cevtqa_sweep_report";
    fs::create_directories(folder);
    const auto markdownPath = (folder / "supply_temperature.md").string();
    const auto csvPath = (folder / "supply_temperature.csv").string();
    report::writeSweepReport(result, markdownPath, csvPath);
    std::stringstream markdown, csv;
    markdown << std::ifstream(markdownPath).rdbuf();
    csv << std::ifstream(csvPath).rdbuf();
    EXPECT_EQ(markdown.str(), report::sweepMarkdown(result));
    EXPECT_EQ(csv.str(), report::sweepSummaryCsv(result));

    const auto missing = (folder / "no_such_folder" / "supply_temperature.md").string();
    std::cout << "writing to " << missing << std::endl;
    try {
        report::writeSweepReport(result, missing, csvPath);
        FAIL() << "expected a failure naming " << missing;
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(holds(error.what(), missing)) << error.what();
    }
}

TEST(SweepReportRanges, PairsBelowTheSwingFloorAreNamed) {
    auto result = sampleResult();
    for (auto& row : result.picks)
        if (row.edge == "rise" && row.vdd > 1.15) row.pick.leftOut = {{"mos_ss", 125.0}};
    const auto slowest = section(report::sweepMarkdown(result), "Slowest corner");
    EXPECT_TRUE(holds(slowest, "| 1.200 to 1.175 | mos_ss -40 C | 5.0% at 1.175 V | mos_ss 125 C |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.125 | mos_tt -40 C | 8.0% at 1.125 V | none |")) << slowest;

    // Four or more are counted
    result.picks[0].pick.leftOut = {{"mos_ss", 125.0}, {"mos_tt", 125.0}, {"mos_ff", 125.0}, {"mos_ff", 105.0}};
    EXPECT_TRUE(holds(section(report::sweepMarkdown(result), "Slowest corner"), "| 5.0% at 1.175 V | 4 pairs |"));
}

// A margin of 882.57 is 883.57 times, written 884; 1.5 is 2.50 times and 0.999 stays a percentage
TEST(SweepReportRanges, LargeMarginsReadAsFactors) {
    auto result = sampleResult();
    result.picks[1].pick.margin = 882.57;
    result.picks[3].pick.margin = 1.5;
    result.picks[4].pick.margin = 0.999;
    const auto slowest = section(report::sweepMarkdown(result), "Slowest corner");
    EXPECT_TRUE(holds(slowest, "| 1.200 to 1.175 | mos_ss -40 C | 884 times at 1.175 V |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.125 | mos_tt -40 C | 2.50 times at 1.125 V |")) << slowest;
    EXPECT_TRUE(holds(slowest, "| 1.100 | mos_ss -40 C | 99.9% at 1.100 V |")) << slowest;
}

TEST(SweepReportFloors, SwingFloorsOneTablePerArc) {
    const auto swing = section(report::sweepMarkdown(sampleResult()), "Swing floors");
    EXPECT_TRUE(holds(swing, "### sg13g2_nand3_1 A\n")) << swing;
    EXPECT_TRUE(holds(swing, "| temperature | mos_ss rise | mos_tt rise |")) << swing;
    EXPECT_TRUE(holds(swing, "| -40 C | 0.225 (floor) | n/a |")) << swing;
    EXPECT_TRUE(holds(swing, "| 25 C | n/a | 0.200 |")) << swing;
}
