// Histograms, sign-off's pairs and the three-state readings
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <string>
#include <vector>

#include "expect_failure.h"
#include "compare/capacitance.h"
#include "compare/csv.h"
#include "compare/errors.h"
#include "compare/histogram.h"
#include "compare/library.h"
#include "compare/reference.h"
#include "compare/stats.h"
#include "kit/kit.h"
#include "report/comparison.h"

using namespace cevtqa;
using compare::Entry;

namespace {

const std::string kCases = std::string(CEVTQA_CASES) + "/compare/";

// Entry with shipped over cevtqa less one equal to error
Entry withError(double own, double error, double slew = 1e-10, double load = 1e-14) {
    return {slew, load, own * (1.0 + error), own};
}

compare::Library written() { return compare::readLibrary(kCases + "written.lib", "typ_1p20V_25C", {}); }

}  // namespace

TEST(CompareHistogram, BinEdgesOnBothSides) {
    // Bin 11 holds 0 to 5%, bin 12 holds 5 to 10%
    EXPECT_EQ(compare::binOf(0.0499), 11u);
    EXPECT_EQ(compare::binOf(0.0501), 12u);
    EXPECT_EQ(compare::binOf(0.05), 12u);
    EXPECT_EQ(compare::binOf(-0.0501), 9u);
    EXPECT_EQ(compare::binOf(-0.0499), 10u);
    EXPECT_EQ(compare::binOf(-0.5), 1u);
    EXPECT_EQ(compare::binOf(-0.5001), 0u);
    EXPECT_EQ(compare::binOf(0.4999), 20u);
    EXPECT_EQ(compare::binOf(0.5001), 21u);
    EXPECT_EQ(compare::binLabel(0), "under");
    EXPECT_EQ(compare::binLabel(1), "-50");
    EXPECT_EQ(compare::binLabel(12), "5");
    EXPECT_EQ(compare::binLabel(21), "over");
    EXPECT_THROW(compare::binOf(std::nan("")), std::invalid_argument);
}

TEST(CompareHistogram, EntriesJustPastTheOverflowEdges) {
    auto figures = compare::figuresOf({withError(100e-12, -0.5001), withError(100e-12, 0.5001),
                                       withError(100e-12, 0.0499), withError(100e-12, 0.0501)});
    EXPECT_EQ(figures.bins[0], 1u);
    EXPECT_EQ(figures.bins[21], 1u);
    EXPECT_EQ(figures.bins[11], 1u);
    EXPECT_EQ(figures.bins[12], 1u);
    EXPECT_EQ(figures.entries, 4u);
}

TEST(CompareHistogram, MedianOfOddAndEvenCounts) {
    EXPECT_DOUBLE_EQ(compare::median({0.03, -0.01, 0.02}), 0.02);
    EXPECT_DOUBLE_EQ(compare::median({0.03, -0.01, 0.02, 0.10}), 0.025);
    EXPECT_THROW(compare::median({}), std::invalid_argument);
    EXPECT_THROW(compare::percentile({1.0}, 1.01), std::invalid_argument);
}

TEST(CompareHistogram, NegativeAndSmallEntriesCountInPicoseconds) {
    // -467.2 ps against +40.1 ps would read -108% as a ratio; 9.9 ps is below the ratio's floor
    std::vector<Entry> entries = {{2.507e-9, 11.85e-15, 40.1e-12, -467.2e-12}, {1e-10, 1e-15, 12e-12, 9.9e-12},
                                  withError(100e-12, 0.02)};
    auto figures = compare::figuresOf(entries);
    EXPECT_EQ(figures.entries, 1u);
    EXPECT_EQ(figures.entriesPs, 2u);
    EXPECT_NEAR(figures.median, 0.02, 1e-12);
    EXPECT_NEAR(figures.worstPs.difference(), 507.3e-12, 1e-15);
    EXPECT_EQ(figures.bins[0] + figures.bins[21], 0u);

    // Keep exactly 10 ps as a ratio
    EXPECT_TRUE((Entry{0, 0, 10e-12, 10e-12}).ratio());
    EXPECT_FALSE((Entry{0, 0, 10e-12, 9.99e-12}).ratio());
}

TEST(CompareHistogram, WorstEntryInBothOrders) {
    auto small = withError(100e-12, -0.04, 1e-10), large = withError(100e-12, 0.06, 2e-10);
    EXPECT_DOUBLE_EQ(compare::figuresOf({small, large}).worst.slew, 2e-10);
    EXPECT_DOUBLE_EQ(compare::figuresOf({large, small}).worst.slew, 2e-10);
    auto negative = withError(100e-12, -0.09, 3e-10);
    EXPECT_DOUBLE_EQ(compare::figuresOf({large, negative}).worst.slew, 3e-10);
    EXPECT_DOUBLE_EQ(compare::figuresOf({negative, large}).worst.slew, 3e-10);
}

TEST(CompareReference, ReadsRowsInSeconds) {
    auto rows = compare::readReference(kCases + "reference.csv");
    ASSERT_EQ(rows.size(), 18u);
    EXPECT_EQ(rows[0].arc, "A-Y");
    EXPECT_EQ(rows[0].index, (std::vector<std::size_t>{0, 0}));
    EXPECT_NEAR(rows[0].kit, 101e-12, 1e-18);
    EXPECT_EQ(rows[0].line, 2);
}

TEST(CompareReference, MissingGarbledAndWrongHeaderFail) {
    expectFailure([] { compare::readReference(kCases + "no_such_reference.csv"); }, "can't be read");
    expectFailure([] { compare::readReference(kCases + "reference_garbled.csv"); }, "reference_garbled.csv:6: unbalanced");
    expectFailure([] { compare::readReference(kCases + "pin_capacitance.csv"); }, ":1: header");
}

// Median and percentiles of one arc, from a small reference file.
// A to Y cell_rise errors are +1, +2, -3, +4, +10 and -1%; sorted -3, -1, 1, 2, 4, 10.
// Median (6 entries) is (1 + 2) / 2 = 1.5%. The 5th percentile sits at 0.05 * 5 = 0.25 of the way from -3
// to -1, so -2.5%; the 95th at 4.75, three quarters from 4 to 10, so 8.5%. Worst is +10% at 1 ns, 0.1 pF.
TEST(CompareErrors, ArcFiguresFromAHandCalculation) {
    auto library = written();
    auto errors = compare::cornerErrors(library, library, compare::readReference(kCases + "reference.csv"), "reference.csv");
    ASSERT_EQ(errors.tables.size(), 3u);
    const auto& rise = errors.tables[0];
    EXPECT_EQ(rise.table, "cell_rise");
    auto figures = compare::figuresOf(rise.entries);
    EXPECT_EQ(figures.entries, 6u);
    EXPECT_NEAR(figures.median, 0.015, 1e-9);
    EXPECT_NEAR(figures.p5, -0.025, 1e-9);
    EXPECT_NEAR(figures.p95, 0.085, 1e-9);
    EXPECT_NEAR(figures.worst.error(), 0.10, 1e-9);
    EXPECT_DOUBLE_EQ(figures.worst.slew, 1e-9);
    EXPECT_DOUBLE_EQ(figures.worst.load, 1e-13);

    // Count the 9.9 ps and -5 ps entries of cell_fall apart; the worst is +45 ps at 1 ns and 0.01 pF
    auto fall = compare::figuresOf(errors.tables[1].entries);
    EXPECT_EQ(fall.entries, 4u);
    EXPECT_EQ(fall.entriesPs, 2u);
    EXPECT_NEAR(fall.worstPs.difference(), 45e-12, 1e-16);
    EXPECT_DOUBLE_EQ(fall.worstPs.load, 1e-14);

    // Pool the arc's tables: ten ratios, the worst from cell_rise or cell_fall (both +10%)
    auto arcs = report::arcFigures(errors.tables);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].figures.entries, 10u);
    EXPECT_EQ(arcs[1].arc.when, "A");
}

TEST(CompareErrors, ArcWithNoRowsFails) {
    auto library = written();
    expectFailure(
        [&] {
            compare::cornerErrors(library, library, compare::readReference(kCases + "reference_no_b.csv"), "reference_no_b.csv");
        },
        "no row for the written group and_two B -> Y when A");
}

TEST(CompareErrors, RowThatDiffersFromTheWrittenTableFails) {
    auto library = written();
    expectFailure(
        [&] {
            compare::cornerErrors(library, library, compare::readReference(kCases + "reference_other_value.csv"),
                                  "reference_other_value.csv");
        },
        "reference_other_value.csv:4: own value");
}

// Table whose corners all differ: rows at 0.1 and 1 ns, columns at 10, 20 and 40 fF
TEST(CompareThreeState, InterpolatedOffTheGridAndFlaggedOutside) {
    liberty::Table shipped{{1e-10, 1e-9}, {10e-15, 20e-15, 40e-15}, {100e-12, 150e-12, 260e-12, 130e-12, 190e-12, 310e-12}};
    liberty::Table own{{1e-10, 1e-9}, {12e-15, 22e-15, 42e-15}, {95e-12, 140e-12, 250e-12, 125e-12, 180e-12, 300e-12}};

    // Slew 0.55 ns is half way; C = 30 fF lies in the last interval of both tables.
    // cevtqa at 30 + 4 = 34 fF: t = 12 / 20 = 0.6, rows 140 + 0.6 * 110 = 206 and 180 + 0.6 * 120 = 252, so 229 ps.
    // Kit at 30 + 6 = 36 fF: t = 16 / 20 = 0.8, rows 150 + 0.8 * 110 = 238 and 190 + 0.8 * 120 = 286, so 262 ps.
    auto entry = compare::threeStateEntry(shipped, 6e-15, own, 4e-15, 0.55e-9, 30e-15, 200e-12);
    EXPECT_NEAR(entry.table.own, 229e-12, 1e-16);
    EXPECT_NEAR(entry.table.shipped, 200e-12, 1e-18);
    EXPECT_NEAR(entry.sta.shipped, 262e-12, 1e-16);
    EXPECT_NEAR(entry.sta.own, 229e-12, 1e-16);
    EXPECT_FALSE(entry.table.outside);
    EXPECT_FALSE(entry.sta.outside);

    // Read past the kit's last index: 37 + 6 fF lies past 40 fF, so 190 + 23 / 20 * 120 = 328 ps, flagged,
    // while cevtqa at 37 + 4 fF is still inside its 42 fF
    auto past = compare::threeStateEntry(shipped, 6e-15, own, 4e-15, 1e-9, 37e-15, 300e-12);
    EXPECT_TRUE(past.sta.outside);
    EXPECT_NEAR(past.sta.shipped, 328e-12, 1e-16);
    EXPECT_FALSE(past.table.outside);
}

// ebufn_4 A to Z cell_fall at typ_1p20V_25C, 329.4 ps and the kit's second index point C = 108.099 fF:
// kit at C 314.266 ps. View from STA: kit at C + 14.4988 fF, between 108.099 (314.266) and 170.499 fF (378.95),
// 314.266 + 14.4988 / 62.4 * 64.684 = 329.296 ps. cevtqa at C + its Z fall capacitance (9.80067 fF), 117.900 fF,
// between 103.4 (289.631) and 165.8 fF (353.39), 289.631 + 14.4997 / 62.4 * 63.759 = 304.446 ps.
// Table error 314.266 / 304.446 - 1 = +3.23%; view from STA 329.296 / 304.446 - 1 = +8.16%.
TEST(CompareThreeState, EbufnEntryAgainstAHandCalculation) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_TRUE(root && *root) << "PDK_ROOT must name the kit's folder";
    auto kit = kit::openKitFromEnvironment();
    auto shipped = compare::readLibrary(kit.shippedLiberty("typ_1p20V_25C"), "typ_1p20V_25C", {"sg13g2_ebufn_4"});
    auto own = compare::readLibrary(std::string(CEVTQA_SOURCE_DIR) + "/liberty/typ_1p20V_25C/cevtqa_typ_1p20V_25C.lib",
                                    "typ_1p20V_25C", {"sg13g2_ebufn_4"});
    auto fallTable = [](const compare::Library& library) -> const liberty::ShippedTable* {
        const auto* pin = compare::findPin(library.cells.front(), "Z");
        for (const auto& timing : pin->timings)
            if (timing.relatedPin == "A" && timing.timingType == "combinational") return compare::findTable(timing, "cell_fall");
        return nullptr;
    };
    const auto* kitTable = fallTable(shipped);
    const auto* ownTable = fallTable(own);
    ASSERT_TRUE(kitTable && ownTable);
    const auto* kitZ = compare::findPin(shipped.cells.front(), "Z");
    const auto* ownZ = compare::findPin(own.cells.front(), "Z");
    EXPECT_NEAR(compare::ownCapacitance(*kitZ, "cell_fall"), 14.4988e-15, 1e-19);
    EXPECT_NEAR(compare::ownCapacitance(*ownZ, "cell_fall"), 9.80067e-15, 1e-19);

    const double capacitor = kitTable->table.index2.at(1);
    ASSERT_NEAR(capacitor, 108.099e-15, 1e-19);
    auto entry = compare::threeStateEntry(kitTable->table, compare::ownCapacitance(*kitZ, "cell_fall"), ownTable->table,
                                          compare::ownCapacitance(*ownZ, "cell_fall"), 0.3294e-9, capacitor,
                                          kitTable->table.at(3, 1));
    EXPECT_NEAR(entry.table.shipped, 314.266e-12, 314.266e-12 * 1e-3);
    EXPECT_NEAR(entry.sta.shipped, 329.296e-12, 329.296e-12 * 1e-3);
    EXPECT_NEAR(entry.table.own, 304.446e-12, 304.446e-12 * 1e-3);
    EXPECT_NEAR(entry.table.error(), 0.0323, 0.001);
    EXPECT_NEAR(entry.sta.error(), 0.0816, 0.001);
}

TEST(ComparePinCapacitance, SpreadOverStatesFromTheFirstFile) {
    auto spreads = compare::pinSpreads(written(), compare::readPinCapacitance(kCases + "pin_capacitance.csv"));
    ASSERT_EQ(spreads.size(), 2u);
    EXPECT_EQ(spreads[1].pin, "B");
    EXPECT_EQ(spreads[1].states, 1u);
    EXPECT_NEAR(spreads[1].mostRise, 1.9e-15, 1e-21);
    EXPECT_NEAR(spreads[0].writtenFall, 2.3e-15, 1e-21);
}

TEST(ComparePinCapacitance, FailedMissingAndUncoveredFail) {
    expectFailure([] { compare::readPinCapacitance(kCases + "pin_capacitance_failed.csv"); }, ":2: state failed");
    expectFailure([] { compare::readPinCapacitance(kCases + "no_such_file.csv"); }, "can't be read");
    auto states = compare::readPinCapacitance(kCases + "pin_capacitance.csv");
    states.pop_back();
    states.pop_back();
    expectFailure([&] { compare::pinSpreads(written(), states); }, "no measured state for and_two pin B");
}

TEST(CompareErrors, RepeatedAndMissingEntriesFail) {
    auto library = written();
    expectFailure(
        [&] {
            compare::cornerErrors(library, library, compare::readReference(kCases + "reference_duplicate.csv"),
                                  "reference_duplicate.csv");
        },
        "reference_duplicate.csv:14: entry 0 0 of A-Y cell_rise is paired again (first at line 2)");
    expectFailure(
        [&] {
            compare::cornerErrors(library, library, compare::readReference(kCases + "reference_missing_entry.csv"),
                                  "reference_missing_entry.csv");
        },
        "no row for the written group and_two A -> Y (combinational) cell_fall entry 0 0");
}

// A small three-state cell: the kit's Z holds 5 fF rise and 4.5 fF fall, cevtqa's 4 fF rise and 6 fF fall.
// A to Z cell_rise, C = 10 fF at 0.1 ns: kit 100 ps; cevtqa at 14 fF, its first index, 90 ps; the kit at
// 15 fF, 100 + 5 / 100 * 200 = 110 ps. At C = 110 fF and 1 ns: cevtqa at 114 fF 460 ps; the kit at 115 fF
// lies past its 110 fF, 500 + 5 / 100 * 300 = 515 ps, extrapolated. cell_fall at C = 10 fF and 0.1 ns: kit
// 80 ps; cevtqa at 16 fF, its first index, 70 ps; the kit at 14.5 fF, 80 + 4.5 / 100 * 170 = 87.65 ps.
TEST(CompareErrors, ThreeStateOutputOnTheKitsGrid) {
    auto shipped = compare::readLibrary(kCases + "three_state_shipped.lib", "typ_1p20V_25C", {});
    auto own = compare::readLibrary(kCases + "three_state_written.lib", "typ_1p20V_25C", {});
    auto errors = compare::cornerErrors(own, shipped, compare::readReference(kCases + "three_state_reference.csv"),
                                        "three_state_reference.csv");

    // Keep sign-off's Z pairs apart, and list the disable transitions
    ASSERT_EQ(errors.signoffThreeState.size(), 2u);
    EXPECT_NEAR(errors.signoffThreeState[1].shipped, 508e-12, 1e-18);
    ASSERT_EQ(errors.disableTransitions.size(), 1u);
    EXPECT_EQ(errors.disableTransitions[0].related, "EN_B");

    // Compare cell_rise, cell_fall and the disable cell_rise on the kit's grid
    ASSERT_EQ(errors.tables.size(), 3u);
    ASSERT_EQ(errors.staView.size(), 3u);
    const auto& rise = errors.tables[0].entries;
    const auto& riseSta = errors.staView[0].entries;
    ASSERT_EQ(rise.size(), 4u);
    EXPECT_EQ(errors.tables[0].table, "cell_rise");
    EXPECT_NEAR(rise[0].shipped, 100e-12, 1e-18);
    EXPECT_NEAR(rise[0].own, 90e-12, 1e-18);
    EXPECT_NEAR(riseSta[0].shipped, 110e-12, 1e-17);
    EXPECT_NEAR(rise[1].shipped, 300e-12, 1e-18);
    EXPECT_NEAR(rise[1].own, 290e-12, 1e-18);
    EXPECT_NEAR(rise[3].own, 460e-12, 1e-18);
    EXPECT_NEAR(riseSta[3].shipped, 515e-12, 1e-17);
    EXPECT_TRUE(riseSta[3].outside);
    EXPECT_FALSE(rise[3].outside);
    EXPECT_DOUBLE_EQ(rise[3].load, 110e-15);

    const auto& fall = errors.tables[1].entries;
    EXPECT_EQ(errors.tables[1].table, "cell_fall");
    EXPECT_NEAR(fall[0].own, 70e-12, 1e-18);
    EXPECT_NEAR(errors.staView[1].entries[0].shipped, 87.65e-12, 1e-17);
    EXPECT_EQ(errors.tables[2].arc.timingType, "three_state_disable");
}

TEST(CompareReport, WorstEntryNamesItsSignAndExtrapolation) {
    compare::TableErrors table{{"buf_z", "Z", "A", "", "combinational"}, "cell_rise", {}};
    table.entries.push_back({1e-9, 110e-15, 515e-12, 460e-12, true});
    table.entries.push_back({1e-10, 10e-15, 40e-12, 5e-12, false});
    compare::CornerErrors errors;
    errors.corner = "typ_1p20V_25C";
    errors.tables.push_back(table);
    auto md = report::comparisonMarkdown(errors, {});
    EXPECT_NE(md.find("+11.96% cell_rise at 1000 ps, 110 fF (kit 515 ps, cevtqa 460 ps, extrapolated)"), std::string::npos) << md;
    EXPECT_NE(md.find("| +35 ps cell_rise at 100 ps, 10 fF |"), std::string::npos) << md;
    EXPECT_NE(md.find("| 1 | 1 | 1 |"), std::string::npos) << md;
}

// Sizes of the sixteen ratio entries of the small case: six zeros, then 1, 1, 1.96 (520 / 510), 2, 3, 4, 5,
// 10, 10 and 10%. The median of sixteen is the mean of the 8th and 9th, (1 + 1.96) / 2 = 1.48%.
TEST(CompareReport, CornerMedianSizeFromAHandCalculation) {
    auto library = written();
    auto errors = compare::cornerErrors(library, library, compare::readReference(kCases + "reference.csv"), "reference.csv");
    auto md = report::comparisonMarkdown(errors, {});
    EXPECT_NE(md.find("| entries taken as a ratio | 16 |"), std::string::npos) << md;
    EXPECT_NE(md.find("| median of its size | 1.48% |"), std::string::npos) << md;
}

TEST(CompareCsv, FieldsAreQuotedOnlyWhenTheyMustBe) {
    EXPECT_EQ(compare::csvField("plain"), "plain");
    EXPECT_EQ(compare::csvField("a,b"), "\"a,b\"");
    EXPECT_EQ(compare::csvField("say \"x\""), "\"say \"\"x\"\"\"");
    EXPECT_EQ(compare::csvField("two\nlines"), "two lines");

    // Read back through the reader
    auto fields = compare::splitCsvRow(compare::csvField("a,\"b\"") + "," + compare::csvField("c"), "test");
    ASSERT_EQ(fields.size(), 2u);
    EXPECT_EQ(fields[0], "a,\"b\"");
    EXPECT_EQ(fields[1], "c");
}
