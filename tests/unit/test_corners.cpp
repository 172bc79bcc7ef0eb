// Shipped corners against each other
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "compare/corners.h"
#include "compare/library.h"

using namespace cevtqa::compare;
namespace liberty = cevtqa::liberty;

namespace {

const std::vector<std::string> caseCorners = {"typ_1p20V_25C", "typ_1p50V_25C"};

std::string casePath(const std::string& source, const std::string& corner) {
    return std::string(CEVTQA_CASES) + "/corners/" + source + "_" + corner + ".lib";
}

struct Libraries {
    std::vector<Library> shipped, written;
};

Libraries caseLibraries(const std::string& cell) {
    Libraries libraries;
    for (const std::string& corner : caseCorners) {
        libraries.shipped.push_back(readLibrary(casePath("shipped", corner), corner, {cell}));
        libraries.written.push_back(readLibrary(casePath("written", corner), corner, {cell}));
    }
    return libraries;
}

liberty::ShippedTiming& firstTiming(Library& library, const std::string& cell, const std::string& pin) {
    for (auto& c : library.cells)
        if (c.name == cell)
            for (auto& p : c.pins)
                if (p.name == pin) return p.timings.at(0);
    throw std::logic_error("no timing of " + cell + " " + pin + " in the case");
}

// The call must throw std::runtime_error whose message holds every one of the names
template <typename Call>
void expectFailure(Call call, const std::vector<std::string>& names) {
    try {
        call();
        ADD_FAILURE() << "no exception";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        std::cout << "corners: " << message << std::endl;
        for (const std::string& name : names) EXPECT_NE(message.find(name), std::string::npos) << name;
    }
}

const OrderFinding* findingAt(const CornerComparison& result, const std::string& table, std::size_t row,
                              std::size_t column) {
    for (const OrderFinding& finding : result.order)
        if (finding.entry.table == table && finding.entry.row == row && finding.entry.column == column) return &finding;
    return nullptr;
}

std::string kitLibrary(const std::string& corner) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return std::string();
    return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_" + corner + ".lib";
}

}  // namespace

TEST(CornerOrder, BothOrdersFound) {
    // Shipped slower at the first corner, simulation slower at the second
    EXPECT_TRUE(orderedOtherWay(120e-12, 100e-12, 100e-12, 120e-12));
    // And the reverse
    EXPECT_TRUE(orderedOtherWay(100e-12, 120e-12, 120e-12, 100e-12));
    // Same order on both sides
    EXPECT_FALSE(orderedOtherWay(120e-12, 100e-12, 130e-12, 100e-12));
    EXPECT_FALSE(orderedOtherWay(100e-12, 120e-12, 100e-12, 130e-12));
}

TEST(CornerOrder, MarginOnEachSide) {
    // Shipped ratio just inside and just past 5%, simulation clearly the other way
    EXPECT_FALSE(orderedOtherWay(104.99e-12, 100e-12, 100e-12, 120e-12));
    EXPECT_TRUE(orderedOtherWay(105.01e-12, 100e-12, 100e-12, 120e-12));
    EXPECT_FALSE(orderedOtherWay(100e-12, 104.99e-12, 120e-12, 100e-12));
    EXPECT_TRUE(orderedOtherWay(100e-12, 105.01e-12, 120e-12, 100e-12));

    // Simulated ratio just inside and just past 5%
    EXPECT_FALSE(orderedOtherWay(120e-12, 100e-12, 100e-12, 104.99e-12));
    EXPECT_TRUE(orderedOtherWay(120e-12, 100e-12, 100e-12, 105.01e-12));
    EXPECT_FALSE(orderedOtherWay(100e-12, 120e-12, 104.99e-12, 100e-12));
    EXPECT_TRUE(orderedOtherWay(100e-12, 120e-12, 105.01e-12, 100e-12));
}

TEST(CornerOrder, ValueBelowTenPicoseconds) {
    // One value of the four at 9.9 ps leaves the entry out, wherever it sits
    EXPECT_FALSE(orderedOtherWay(9.9e-12, 20e-12, 30e-12, 15e-12));
    EXPECT_FALSE(orderedOtherWay(30e-12, 9.9e-12, 15e-12, 30e-12));
    EXPECT_FALSE(orderedOtherWay(30e-12, 15e-12, 9.9e-12, 30e-12));
    EXPECT_FALSE(orderedOtherWay(15e-12, 30e-12, 30e-12, 9.9e-12));

    // Exactly 10 ps is kept
    EXPECT_TRUE(orderedOtherWay(10e-12, 20e-12, 30e-12, 15e-12));
    EXPECT_TRUE(orderedOtherWay(30e-12, 15e-12, 10e-12, 20e-12));
}

TEST(CornerSupply, MarginAndOrder) {
    EXPECT_FALSE(lowerSupplyFaster(100e-12, 104.99e-12));
    EXPECT_TRUE(lowerSupplyFaster(100e-12, 105.01e-12));

    // The higher supply faster is the expected order, never listed
    EXPECT_FALSE(lowerSupplyFaster(105.01e-12, 100e-12));
    EXPECT_FALSE(lowerSupplyFaster(150e-12, 100e-12));
    EXPECT_TRUE(lowerSupplyFaster(100e-12, 150e-12));

    // A value below 10 ps leaves the entry out
    EXPECT_FALSE(lowerSupplyFaster(9.9e-12, 20e-12));
    EXPECT_FALSE(lowerSupplyFaster(20e-12, 9.9e-12));
    EXPECT_TRUE(lowerSupplyFaster(10e-12, 20e-12));
}

TEST(CornerLibraries, PairFigureFromHandCalculation) {
    std::cout << "corners: buf_one cell_rise, typ_1p20V_25C against typ_1p50V_25C" << std::endl;
    const Libraries libraries = caseLibraries("buf_one");
    const CornerComparison result = compareCorners(libraries.shipped, libraries.written);

    // Hand calculation, shipped ratio over cevtqa ratio at each entry (values in ns):
    //   (0, 0)  (0.110 / 0.100) / (0.0972 / 0.090) = 1.1  / 1.08 -> error 1/54  = 0.0185185
    //   (0, 1)  (0.230 / 0.200) / (0.2016 / 0.180) = 1.15 / 1.12 -> error 3/112 = 0.0267857
    //   (1, 0)  (0.170 / 0.150) / (0.1596 / 0.140) = 1.1333 / 1.14 -> error 1/171 = 0.0058480
    //   (1, 1)  (0.290 / 0.250) / (0.2640 / 0.240) = 1.16 / 1.10 -> error 3/55  = 0.0545455
    // Sorted: 1/171, 1/54, 3/112, 3/55
    //   median = (1/54 + 3/112) / 2 = 0.0226521164
    //   95th percentile at position 0.95 * 3 = 2.85: 3/112 + 0.85 (3/55 - 3/112) = 0.0503814935
    ASSERT_EQ(result.pairs.size(), 1u);
    const PairFigure& pair = result.pairs.front();
    EXPECT_EQ(pair.first, "typ_1p20V_25C");
    EXPECT_EQ(pair.second, "typ_1p50V_25C");
    EXPECT_EQ(pair.entries, 4u);
    EXPECT_EQ(pair.entriesSmall, 0u);
    EXPECT_EQ(pair.entriesOutside, 0u);
    EXPECT_NEAR(pair.median, (1.0 / 54 + 3.0 / 112) / 2, 1e-9);
    EXPECT_NEAR(pair.median, 0.0226521164, 1e-9);
    EXPECT_NEAR(pair.p95, 3.0 / 112 + 0.85 * (3.0 / 55 - 3.0 / 112), 1e-9);
    EXPECT_NEAR(pair.p95, 0.0503814935, 1e-9);
    EXPECT_TRUE(result.order.empty());
    EXPECT_TRUE(result.supply.empty());
}

TEST(CornerLibraries, SmallEntriesOrderAndSupply) {
    std::cout << "corners: nor_small cell_fall on cevtqa's 2 by 3 grid" << std::endl;
    const Libraries libraries = caseLibraries("nor_small");
    const CornerComparison result = compareCorners(libraries.shipped, libraries.written);

    // (0, 0) holds 9 ps at typ_1p20V_25C and is counted apart
    ASSERT_EQ(result.pairs.size(), 1u);
    EXPECT_EQ(result.pairs.front().entries, 3u);
    EXPECT_EQ(result.pairs.front().entriesSmall, 1u);

    // (0, 1): shipped 120 over 100 ps, cevtqa 95 over 105 ps
    ASSERT_EQ(result.order.size(), 1u);
    const OrderFinding& finding = result.order.front();
    EXPECT_EQ(finding.entry.cell, "nor_small");
    EXPECT_EQ(finding.entry.output, "Y");
    EXPECT_EQ(finding.entry.related, "A");
    EXPECT_EQ(finding.entry.table, "cell_fall");
    EXPECT_DOUBLE_EQ(finding.entry.slew, 0.1e-9);
    EXPECT_DOUBLE_EQ(finding.entry.load, 0.1e-12);
    EXPECT_NEAR(finding.shippedRatio(), 1.2, 1e-9);
    EXPECT_NEAR(finding.cevtqaRatio(), 0.095 / 0.105, 1e-9);

    // Each source alone: shipped 150 to 180 ps at (1, 0); cevtqa 12 to 13 ps at (0, 0), where the shipped
    // 9 ps leaves out only the shipped side, and 95 to 105 ps at (0, 1)
    std::vector<std::string> seen;
    for (const SupplyOrder& s : result.supply) {
        EXPECT_EQ(s.lower, "typ_1p20V_25C");
        EXPECT_EQ(s.higher, "typ_1p50V_25C");
        seen.push_back(s.source + " " + std::to_string(s.entry.row) + std::to_string(s.entry.column));
    }
    EXPECT_EQ(seen, (std::vector<std::string>{"cevtqa 00", "cevtqa 01", "shipped 10"}));
}

TEST(CornerLibraries, ThreeStateReadAtIndexPlusOwnCapacitance) {
    std::cout << "corners: ebuf_one Z, cevtqa read at C plus its own Z capacitance" << std::endl;
    const Libraries libraries = caseLibraries("ebuf_one");
    const CornerComparison result = compareCorners(libraries.shipped, libraries.written);

    // Hand calculation at slew 0.1 ns and the first shipped C, cevtqa's tables being linear in load:
    //   cell_rise typ_1p20V_25C: C 0.020 pF + rise 0.005 pF = 0.025 pF, 0.05 + 2 (0.025 - 0.010) = 0.080 ns
    //   cell_rise typ_1p50V_25C: C 0.021 pF + rise 0.006 pF = 0.027 pF, 0.06 + 3 (0.027 - 0.012) = 0.105 ns
    //   cell_fall typ_1p20V_25C: C 0.030 pF + fall 0.009 pF = 0.039 pF, 0.04 + 1 (0.039 - 0.015) = 0.064 ns
    //   cell_fall typ_1p50V_25C: C 0.031 pF + fall 0.011 pF = 0.042 pF, 0.052 + 1.5 (0.042 - 0.016) = 0.091 ns
    // Read at C alone, cell_rise would give 0.070 and 0.087 ns; with rise and fall swapped, 0.088 and 0.120 ns.
    // The shipped values (0.090 over 0.070 ns, 0.085 over 0.066 ns) order both the other way.
    const OrderFinding* rise = findingAt(result, "cell_rise", 0, 0);
    const OrderFinding* fall = findingAt(result, "cell_fall", 0, 0);
    ASSERT_NE(rise, nullptr);
    ASSERT_NE(fall, nullptr);
    EXPECT_DOUBLE_EQ(rise->entry.load, 0.020e-12);
    EXPECT_NEAR(rise->cevtqaFirst, 0.080e-9, 1e-9 * 0.080e-9);
    EXPECT_NEAR(rise->cevtqaSecond, 0.105e-9, 1e-9 * 0.105e-9);
    EXPECT_DOUBLE_EQ(fall->entry.load, 0.030e-12);
    EXPECT_NEAR(fall->cevtqaFirst, 0.064e-9, 1e-9 * 0.064e-9);
    EXPECT_NEAR(fall->cevtqaSecond, 0.091e-9, 1e-9 * 0.091e-9);
    EXPECT_DOUBLE_EQ(rise->shippedFirst, 0.090e-9);
    EXPECT_DOUBLE_EQ(rise->shippedSecond, 0.070e-9);
    EXPECT_EQ(result.pairs.front().entriesOutside, 0u);
}

TEST(CornerLibraries, MissingTableNamed) {
    std::cout << "corners: cell_rise taken out of cevtqa's buf_one at typ_1p50V_25C" << std::endl;
    Libraries libraries = caseLibraries("buf_one");
    firstTiming(libraries.written[1], "buf_one", "Y").tables.clear();
    expectFailure([&] { compareCorners(libraries.shipped, libraries.written); },
                  {"typ_1p50V_25C", "written_typ_1p50V_25C.lib", "buf_one", "pin Y", "related_pin A", "cell_rise",
                   "table is missing"});

    std::cout << "corners: cell_rise taken out of the shipped buf_one at typ_1p50V_25C" << std::endl;
    libraries = caseLibraries("buf_one");
    firstTiming(libraries.shipped[1], "buf_one", "Y").tables.clear();
    expectFailure([&] { compareCorners(libraries.shipped, libraries.written); },
                  {"typ_1p50V_25C", "shipped_typ_1p50V_25C.lib", "buf_one", "pin Y", "related_pin A", "cell_rise",
                   "table is missing"});
}

TEST(CornerLibraries, MissingWrittenGroupNamed) {
    std::cout << "corners: cevtqa's buf_one Y without its group at typ_1p20V_25C" << std::endl;
    Libraries libraries = caseLibraries("buf_one");
    libraries.written[0].cells.at(0).pins.at(1).timings.clear();
    expectFailure([&] { compareCorners(libraries.shipped, libraries.written); },
                  {"typ_1p20V_25C", "written_typ_1p20V_25C.lib", "buf_one", "pin Y", "related_pin A",
                   "timing_type combinational", "group is missing"});
}

TEST(CornerLibraries, MissingWrittenCellNamed) {
    std::cout << "corners: cevtqa's library at typ_1p50V_25C without buf_one" << std::endl;
    Libraries libraries = caseLibraries("buf_one");
    libraries.written[1].cells.clear();
    expectFailure([&] { compareCorners(libraries.shipped, libraries.written); },
                  {"typ_1p50V_25C", "written_typ_1p50V_25C.lib", "buf_one", "cell is missing"});
}

TEST(CornerLibraries, DifferentDimensionsNamed) {
    std::cout << "corners: shipped buf_one cell_rise at typ_1p50V_25C cut to 2 by 1" << std::endl;
    Libraries libraries = caseLibraries("buf_one");
    liberty::Table& table = firstTiming(libraries.shipped[1], "buf_one", "Y").tables.at(0).table;
    table.index2 = {0.01e-12};
    table.values = {0.100e-9, 0.150e-9};
    expectFailure([&] { compareCorners(libraries.shipped, libraries.written); },
                  {"typ_1p50V_25C", "shipped_typ_1p50V_25C.lib", "buf_one", "pin Y", "related_pin A", "cell_rise",
                   "2 by 1", "2 by 2", "typ_1p20V_25C"});
}

TEST(CornerKit, Mux4SelectFallTransitionOrderedOtherWay) {
    const std::string slow = "slow_1p08V_125C";
    const std::string slowHigh = "slow_1p35V_125C";
    ASSERT_FALSE(kitLibrary(slow).empty()) << "PDK_ROOT is not set";
    std::cout << "corners: sg13g2_mux4_1, kit and committed libraries at " << slow << " and " << slowHigh
              << std::endl;
    std::vector<Library> shipped, written;
    for (const std::string& corner : {slow, slowHigh}) {
        shipped.push_back(readLibrary(kitLibrary(corner), corner, {"sg13g2_mux4_1"}));
        written.push_back(readLibrary(std::string(CEVTQA_SOURCE_DIR) + "/liberty/" + corner + "/cevtqa_" + corner +
                                          ".lib",
                                      corner, {"sg13g2_mux4_1"}));
    }
    const CornerComparison result = compareCorners(shipped, written);
    std::cout << "corners: " << result.order.size() << " corner order findings on sg13g2_mux4_1" << std::endl;

    // The unconditional S1 group (no when) at 2.5074 ns and 1 fF
    const OrderFinding* found = nullptr;
    for (const OrderFinding& finding : result.order) {
        const EntryKey& e = finding.entry;
        if (e.output == "X" && e.related == "S1" && e.when.empty() && e.timingType == "combinational" &&
            e.table == "fall_transition" && std::fabs(e.slew - 2.5074e-9) < 1e-15 && std::fabs(e.load - 1e-15) < 1e-20)
            found = &finding;
    }
    ASSERT_NE(found, nullptr);
    std::cout << "corners: shipped " << found->shippedRatio() << ", cevtqa " << found->cevtqaRatio() << std::endl;
    EXPECT_NEAR(found->shippedRatio(), 0.577, 0.005 * 0.577);
    EXPECT_NEAR(found->cevtqaRatio(), 1.340, 0.005 * 1.340);
}
