// Supply and temperature sweep analysis
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "expect_failure.h"
#include "cell/logic.h"
#include "scaling/floors.h"
#include "scaling/insensitive.h"
#include "scaling/picker.h"
#include "scaling/points.h"

using namespace cevtqa;
using cell::Level;
using scaling::EdgePoint;
using scaling::PointState;

namespace fs = std::filesystem;

namespace {

// NAND3 A to Y rise at 0.9 V for one pair
EdgePoint edgePoint(const std::string& models, double temperature, double delay,
                    PointState state = PointState::Ok, const std::string& message = "") {
    EdgePoint point;
    point.cell = "sg13g2_nand3_1";
    point.related = "A";
    point.kind = "combinational";
    point.edge = "rise";
    point.models = models;
    point.temperature = temperature;
    point.vdd = 0.9;
    point.state = state;
    point.delay = state == PointState::Ok ? delay : 0.0;
    point.slew = state == PointState::Ok ? 2.0 * delay : 0.0;
    point.message = message;
    return point;
}

std::string writeText(const std::string& name, const std::string& text) {
    const fs::path path = fs::temp_directory_path() / ("cevtqa_scaling_" + name);
    std::ofstream(path) << text;
    return path.string();
}

const std::string kPointsHeader =
    "cell,related,kind,edge,side,models,temperature_c,vdd_v,state,delay_s,slew_s,session,message\n";

scaling::SupplyVerdict verdict(double vdd, bool meets) {
    scaling::TableCheck check;
    check.meets = meets;
    if (!meets) check.message = "vector 0 (!A): output 0.15 V, 50% of vdd, judged unknown against high";
    return {vdd, check};
}

}  // namespace

TEST(ScalingPoints, StateNamesBothWays) {
    for (PointState state : {PointState::Ok, PointState::Failed, PointState::BelowFunctionalFloor,
                             PointState::BelowSwingFloor})
        EXPECT_EQ(scaling::stateFromName(scaling::stateName(state)), state);
    EXPECT_STREQ(scaling::stateName(PointState::BelowSwingFloor), "below_swing_floor");
    EXPECT_THROW(scaling::stateFromName("below_floor"), std::invalid_argument);
    EXPECT_THROW(scaling::stateFromName(""), std::invalid_argument);
}

TEST(ScalingPoints, ArcLabelsAndSameArc) {
    auto rise = edgePoint("mos_tt", 25.0, 1e-10);
    EXPECT_EQ(scaling::arcLabel(rise), "sg13g2_nand3_1 A rise");
    auto enable = rise;
    enable.cell = "sg13g2_ebufn_2";
    enable.related = "TE_B";
    enable.kind = "three_state_enable";
    enable.edge = "fall";
    EXPECT_EQ(scaling::arcLabel(enable), "sg13g2_ebufn_2 TE_B enable fall");

    auto hotter = edgePoint("mos_ff", 125.0, 3e-10);
    EXPECT_TRUE(scaling::sameArc(rise, hotter));
    hotter.edge = "fall";
    EXPECT_FALSE(scaling::sameArc(rise, hotter));
}

TEST(ScalingPoints, WrittenRowsReadBack) {
    auto ok = edgePoint("mos_ss", -40.0, 1.23456789e-10);
    ok.vdd = 0.875;
    ok.side = 5;
    ok.session = "cevtqa_sweep_2 point 4";
    auto floored = edgePoint("mos_tt", 125.0, 0.0, PointState::BelowSwingFloor, "output stops at 0.61 V, 81%, of vdd");
    auto failed = edgePoint("mos_ff", 25.0, 0.0, PointState::Failed, "ngspice said \"timestep too small\", twice");
    const std::string path = (fs::temp_directory_path() / "cevtqa_scaling_points.csv").string();
    scaling::writePoints(path, {ok, floored, failed});

    auto points = scaling::readPoints(path);
    ASSERT_EQ(points.size(), 3u);
    EXPECT_EQ(points[0].models, "mos_ss");
    EXPECT_DOUBLE_EQ(points[0].temperature, -40.0);
    EXPECT_DOUBLE_EQ(points[0].vdd, 0.875);
    EXPECT_EQ(points[0].side, 5u);
    EXPECT_DOUBLE_EQ(points[0].delay, 1.23456789e-10);
    EXPECT_DOUBLE_EQ(points[0].slew, 2.46913578e-10);
    EXPECT_EQ(points[0].session, "cevtqa_sweep_2 point 4");
    EXPECT_EQ(points[1].state, PointState::BelowSwingFloor);
    EXPECT_EQ(points[1].message, floored.message);
    EXPECT_EQ(points[2].state, PointState::Failed);
    EXPECT_EQ(points[2].message, failed.message);
    EXPECT_TRUE(points[2].session.empty());
}

TEST(ScalingPoints, GarbledMissingAndUnknownFail) {
    const std::string good = "sg13g2_inv_1,A,combinational,fall,6,mos_tt,25,1.2,ok,2.5e-11,3e-11,cevtqa_sweep_1 point 0,\n";
    expectFailure([&] { scaling::readPoints(writeText("garbled.csv", kPointsHeader + good +
        "sg13g2_inv_1,A,combinational,rise,6,mos_tt,25,1.2,ok,2.5x-11,3e-11,cevtqa_sweep_1 point 1,\n")); },
                  "cevtqa_scaling_garbled.csv:3 (cevtqa_sweep_1 point 1): delay_s");
    expectFailure([&] { scaling::readPoints(writeText("short.csv", kPointsHeader + good +
        "sg13g2_inv_1,A,combinational,rise,6,mos_tt,25,1.2,ok,2.5e-11,cevtqa_sweep_1 point 1,\n")); },
                  "short.csv:3: 12 fields, expected 13");
    expectFailure([&] { scaling::readPoints(writeText("side.csv", kPointsHeader +
        "sg13g2_inv_1,A,combinational,rise,1.5,mos_tt,25,1.2,ok,2.5e-11,3e-11,cevtqa_sweep_1 point 1,\n")); },
                  "side.csv:2 (cevtqa_sweep_1 point 1): side '1.5' is not a vector number");
    expectFailure([&] { scaling::readPoints(writeText("state.csv", kPointsHeader +
        "sg13g2_inv_1,A,combinational,rise,6,mos_tt,25,1.2,fine,2.5e-11,3e-11,cevtqa_sweep_1 point 1,\n")); },
                  "state.csv:2 (cevtqa_sweep_1 point 1): unknown point state 'fine'");
    expectFailure([&] { scaling::readPoints(writeText("zero.csv", kPointsHeader +
        "sg13g2_inv_1,A,combinational,rise,6,mos_tt,25,1.2,ok,0,3e-11,cevtqa_sweep_1 point 1,\n")); },
                  "zero.csv:2 (cevtqa_sweep_1 point 1): an ok point needs a positive delay");
    expectFailure([&] { scaling::readPoints(writeText("header.csv", "cell,related\n" + good)); }, "header.csv:1: header");
    expectFailure([] { scaling::readPoints("/nonexistent/cevtqa_points.csv"); }, "cevtqa_points.csv: can't be read");
}

TEST(ScalingPicker, TieOrderOfModelsThenHottestFirst) {
    EXPECT_TRUE(scaling::earlierInTieOrder({"mos_ss", -40.0}, {"mos_tt", 125.0}));
    EXPECT_FALSE(scaling::earlierInTieOrder({"mos_tt", 125.0}, {"mos_ss", -40.0}));
    EXPECT_TRUE(scaling::earlierInTieOrder({"mos_ff", -40.0}, {"mos_hv", 125.0}));
    EXPECT_TRUE(scaling::earlierInTieOrder({"mos_hv", -40.0}, {"mos_lv", 125.0}));
    EXPECT_TRUE(scaling::earlierInTieOrder({"mos_tt", 25.0}, {"mos_tt", -40.0}));
    EXPECT_FALSE(scaling::earlierInTieOrder({"mos_tt", -40.0}, {"mos_tt", 25.0}));
    EXPECT_FALSE(scaling::earlierInTieOrder({"mos_tt", 25.0}, {"mos_tt", 25.0}));
}

TEST(ScalingPicker, SlowerPairInBothOrders) {
    auto slow = edgePoint("mos_ff", -40.0, 1.2e-10), fast = edgePoint("mos_ss", 125.0, 1.1e-10);
    for (const auto& points : {std::vector<EdgePoint>{slow, fast}, std::vector<EdgePoint>{fast, slow}}) {
        auto pick = scaling::pickSlowest(points);
        ASSERT_TRUE(pick.ok);
        EXPECT_EQ(pick.slowest.models, "mos_ff");
        EXPECT_DOUBLE_EQ(pick.slowest.temperature, -40.0);
        EXPECT_DOUBLE_EQ(pick.delay, 1.2e-10);
        EXPECT_TRUE(pick.slowestWorks);
    }
}

TEST(ScalingPicker, ExactTieGoesToTheTieOrderInBothOrders) {
    auto typical = edgePoint("mos_tt", 25.0, 1e-10), slowHot = edgePoint("mos_ss", 85.0, 1e-10);
    auto slowCold = edgePoint("mos_ss", -40.0, 1e-10);
    for (const auto& points : {std::vector<EdgePoint>{typical, slowCold, slowHot},
                               std::vector<EdgePoint>{slowHot, slowCold, typical}}) {
        auto pick = scaling::pickSlowest(points);
        EXPECT_EQ(pick.slowest.models, "mos_ss");
        EXPECT_DOUBLE_EQ(pick.slowest.temperature, 85.0);
    }
}

TEST(ScalingPicker, PairBelowAFloorIsSlowerThanAnyThatWorks) {
    auto working = edgePoint("mos_ss", 125.0, 9e-9);
    auto functional = edgePoint("mos_ff", -40.0, 0.0, PointState::BelowFunctionalFloor, "vector 0 misses");
    auto swing = edgePoint("mos_tt", -40.0, 0.0, PointState::BelowSwingFloor, "output stops at 81% of vdd");
    for (const auto& points : {std::vector<EdgePoint>{working, functional}, std::vector<EdgePoint>{functional, working}}) {
        auto pick = scaling::pickSlowest(points);
        ASSERT_TRUE(pick.ok);
        EXPECT_EQ(pick.slowest.models, "mos_ff");
        EXPECT_FALSE(pick.slowestWorks);
        EXPECT_EQ(pick.floorNote, "below its functional floor");
        EXPECT_TRUE(pick.flagged);
        EXPECT_DOUBLE_EQ(pick.margin, 0.0);
    }

    // Two pairs below their functional floor go by the tie order
    auto hot = edgePoint("mos_ff", 125.0, 0.0, PointState::BelowFunctionalFloor, "vector 7 misses");
    for (const auto& points : {std::vector<EdgePoint>{functional, hot, working},
                               std::vector<EdgePoint>{working, hot, functional}}) {
        auto pick = scaling::pickSlowest(points);
        EXPECT_DOUBLE_EQ(pick.slowest.temperature, 125.0);
        EXPECT_EQ(pick.floorNote, "below its functional floor");
    }

    // A pair below its swing floor is left out and named, never picked
    for (const auto& points : {std::vector<EdgePoint>{swing, working}, std::vector<EdgePoint>{working, swing}}) {
        auto pick = scaling::pickSlowest(points);
        ASSERT_TRUE(pick.ok);
        EXPECT_EQ(pick.slowest.models, "mos_ss");
        EXPECT_TRUE(pick.slowestWorks);
        ASSERT_EQ(pick.leftOut.size(), 1u);
        EXPECT_EQ(pick.leftOut[0].models, "mos_tt");
    }
    EXPECT_FALSE(scaling::pickSlowest({swing}).ok);
}

// nand3_1 A to Y at 0.25 V (figures of the step 6 review's own runs): mos_ss at 125 C sits 2.96% off its
// rail and mos_ss at -40 C takes 2.30 ms against 2.89 us, so the supply must be flagged
TEST(ScalingPicker, ShippedSlowBelowItsSwingFloorIsFlagged) {
    auto shipped = edgePoint("mos_ss", 125.0, 0.0, PointState::BelowSwingFloor, "output 2.96% of vdd off its rail");
    auto cold = edgePoint("mos_ss", -40.0, 2.30e-3), typical = edgePoint("mos_tt", 125.0, 2.89e-6);
    for (const auto& points : {std::vector<EdgePoint>{shipped, cold, typical}, std::vector<EdgePoint>{typical, cold, shipped}}) {
        auto pick = scaling::pickSlowest(points);
        ASSERT_TRUE(pick.ok);
        EXPECT_EQ(pick.slowest.models, "mos_ss");
        EXPECT_DOUBLE_EQ(pick.slowest.temperature, -40.0);
        EXPECT_TRUE(pick.flagged);
        EXPECT_DOUBLE_EQ(pick.margin, 0.0);
    }
}

TEST(ScalingPicker, FailedPointFailsThePick) {
    auto slowest = edgePoint("mos_ss", 125.0, 5e-9);
    auto failedTypical = edgePoint("mos_tt", 25.0, 0.0, PointState::Failed, "timestep too small");
    auto failedFast = edgePoint("mos_ff", 125.0, 0.0, PointState::Failed, "no crossing");
    for (const auto& points : {std::vector<EdgePoint>{slowest, failedFast, failedTypical},
                               std::vector<EdgePoint>{failedTypical, failedFast, slowest}}) {
        auto pick = scaling::pickSlowest(points);
        EXPECT_FALSE(pick.ok);
        EXPECT_EQ(pick.message, "mos_tt at 25 C failed: timestep too small");
    }
}

TEST(ScalingPicker, ShippedSlowFlaggedWithItsMargin) {
    // 1.06 ns over 1.00 ns less one is 0.06
    auto cold = edgePoint("mos_ss", -40.0, 1.06e-9), shipped = edgePoint("mos_ss", 125.0, 1.00e-9);
    for (const auto& points : {std::vector<EdgePoint>{cold, shipped}, std::vector<EdgePoint>{shipped, cold}}) {
        auto pick = scaling::pickSlowest(points);
        EXPECT_TRUE(pick.shippedSlowSwept);
        EXPECT_TRUE(pick.flagged);
        EXPECT_NEAR(pick.margin, 0.06, 1e-12);
    }
}

TEST(ScalingPicker, ShippedSlowSlowestOrAbsentIsNotFlagged) {
    auto cold = edgePoint("mos_ss", -40.0, 0.98e-9), shipped = edgePoint("mos_ss", 125.0, 1.00e-9);
    auto pick = scaling::pickSlowest({cold, shipped});
    EXPECT_TRUE(pick.shippedSlowSwept);
    EXPECT_FALSE(pick.flagged);
    EXPECT_DOUBLE_EQ(pick.margin, 0.0);

    auto absent = scaling::pickSlowest({cold, edgePoint("mos_tt", 125.0, 0.9e-9)});
    EXPECT_FALSE(absent.shippedSlowSwept);
    EXPECT_FALSE(absent.flagged);
    EXPECT_EQ(absent.slowest.models, "mos_ss");
}

TEST(ScalingPicker, EmptyRepeatedAndMixedPointsThrow) {
    EXPECT_THROW(scaling::pickSlowest({}), std::invalid_argument);
    EXPECT_THROW(scaling::pickSlowest({edgePoint("mos_tt", 25.0, 1e-10), edgePoint("mos_tt", 25.0, 2e-10)}),
                 std::invalid_argument);
    auto lower = edgePoint("mos_tt", 125.0, 1e-10);
    lower.vdd = 0.875;
    EXPECT_THROW(scaling::pickSlowest({edgePoint("mos_tt", 25.0, 1e-10), lower}), std::invalid_argument);
}

// 1.030 at 1.100 V and 0.990 at 1.075 V: 1.100 - 0.025 * 0.030 / (0.030 + 0.010) = 1.08125 V
TEST(ScalingCrossing, BetweenTwoSuppliesFromAHandInterpolation) {
    auto crossings = scaling::findCrossings({{1.100, 1.030}, {1.075, 0.990}, {1.050, 0.970}});
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_NEAR(crossings[0].vdd, 1.08125, 1e-12);
    EXPECT_DOUBLE_EQ(crossings[0].upper, 1.100);
    EXPECT_DOUBLE_EQ(crossings[0].lower, 1.075);
    EXPECT_TRUE(crossings[0].band);
    EXPECT_DOUBLE_EQ(crossings[0].bandHigh, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].bandLow, 1.075);
}

TEST(ScalingCrossing, RatioKeepingItsSignHasNone) {
    EXPECT_TRUE(scaling::findCrossings({{1.100, 1.030}, {1.075, 1.001}, {1.050, 1.020}}).empty());
    EXPECT_TRUE(scaling::findCrossings({{1.100, 0.970}, {1.075, 0.999}}).empty());
    EXPECT_TRUE(scaling::findCrossings({}).empty());
}

TEST(ScalingCrossing, BandEdgesJustInsideAndPast) {
    auto crossings = scaling::findCrossings({{1.125, 1.0201}, {1.100, 1.0199}, {1.075, 0.9801}, {1.050, 0.9799}});
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_TRUE(crossings[0].band);
    EXPECT_DOUBLE_EQ(crossings[0].bandHigh, 1.100);
    EXPECT_DOUBLE_EQ(crossings[0].bandLow, 1.075);

    // Only the lower supply lies within the share
    crossings = scaling::findCrossings({{1.100, 1.0201}, {1.075, 0.9801}, {1.050, 0.985}, {1.025, 0.9799}});
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_DOUBLE_EQ(crossings[0].bandHigh, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].bandLow, 1.050);

    crossings = scaling::findCrossings({{1.100, 1.0201}, {1.075, 0.9799}});
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_FALSE(crossings[0].band);
}

TEST(ScalingCrossing, ExactOneCountedOnce) {
    auto crossings = scaling::findCrossings({{1.100, 1.030}, {1.075, 1.0}, {1.050, 0.990}});
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_DOUBLE_EQ(crossings[0].vdd, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].upper, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].lower, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].bandHigh, 1.075);
    EXPECT_DOUBLE_EQ(crossings[0].bandLow, 1.050);
}

TEST(ScalingCrossing, UnsortedPointsGiveCrossingsTopDown) {
    auto crossings = scaling::findCrossings({{0.900, 1.010}, {1.100, 1.030}, {0.925, 0.995}, {1.075, 0.990},
                                             {0.950, 0.985}, {1.050, 0.970}, {1.025, 0.975}, {1.000, 0.985},
                                             {0.975, 0.985}});
    ASSERT_EQ(crossings.size(), 2u);
    EXPECT_NEAR(crossings[0].vdd, 1.08125, 1e-12);

    // 0.995 at 0.925 V and 1.010 at 0.900 V: 0.925 - 0.025 * 0.005 / 0.015 = 0.916667 V
    EXPECT_NEAR(crossings[1].vdd, 0.925 - 0.025 / 3.0, 1e-12);
    EXPECT_DOUBLE_EQ(crossings[1].bandHigh, 1.000);
    EXPECT_DOUBLE_EQ(crossings[1].bandLow, 0.900);
}

TEST(ScalingCrossing, GarbledRatiosAndRepeatedSuppliesThrow) {
    EXPECT_THROW(scaling::findCrossings({{1.100, 1.030}, {1.075, 0.0}}), std::invalid_argument);
    EXPECT_THROW(scaling::findCrossings({{1.100, -0.5}}), std::invalid_argument);
    EXPECT_THROW(scaling::findCrossings({{1.100, std::nan("")}}), std::invalid_argument);
    EXPECT_THROW(scaling::findCrossings({{1.100, HUGE_VAL}}), std::invalid_argument);
    EXPECT_THROW(scaling::findCrossings({{1.100, 1.030}, {1.075, 0.990}, {1.100, 1.020}}), std::invalid_argument);
}

TEST(ScalingCrossing, ConfirmedWithinOnePercent) {
    EXPECT_FALSE(scaling::confirmed(1.011));
    EXPECT_TRUE(scaling::confirmed(1.009));
    EXPECT_TRUE(scaling::confirmed(0.991));
    EXPECT_FALSE(scaling::confirmed(0.989));
    EXPECT_FALSE(scaling::confirmed(std::nan("")));
    EXPECT_FALSE(scaling::confirmed(-1.0));
}

TEST(ScalingFloor, SuppliesByIndex) {
    auto supplies = scaling::floorSupplies();
    ASSERT_EQ(supplies.size(), 13u);
    EXPECT_DOUBLE_EQ(supplies.front(), 0.400);
    EXPECT_DOUBLE_EQ(supplies[1], 0.375);
    EXPECT_DOUBLE_EQ(supplies[5], 0.275);
    EXPECT_DOUBLE_EQ(supplies.back(), 0.100);
}

TEST(ScalingFloor, DrivenVectorJustInsideAndPastItsRail) {
    // Inverter at 0.3 V: 90% is 0.27 V and 10% is 0.03 V
    const cell::TruthTable inverter{{"A"}, {Level::High, Level::Low}};
    const std::vector<double> held{1e-4, 1e-4};
    EXPECT_TRUE(scaling::meetsTable(inverter, {0.2703, 0.0297}, held, 0.3).meets);

    auto high = scaling::meetsTable(inverter, {0.2697, 0.0297}, held, 0.3);
    EXPECT_FALSE(high.meets);
    EXPECT_EQ(high.message, "vector 0 (!A): output 0.2697 V, 89.9% of vdd, judged unknown against high");

    auto low = scaling::meetsTable(inverter, {0.2703, 0.0303}, held, 0.3);
    EXPECT_FALSE(low.meets);
    EXPECT_EQ(low.message, "vector 1 (A): output 0.0303 V, 10.1% of vdd, judged unknown against low");
}

TEST(ScalingFloor, ThreeStateVectorAroundTheFloatingBound) {
    // Bit 0 is A, bit 1 is EN; the weakest enabled driver holds 1e-4 A, so the bound is 1e-6 A
    const cell::TruthTable buffer{{"A", "EN"}, {Level::Float, Level::Float, Level::Low, Level::High}};
    const std::vector<double> volts{0.15, 0.15, 0.01, 0.29};
    EXPECT_TRUE(scaling::meetsTable(buffer, volts, {1e-9, 0.99e-6, 2e-4, 1e-4}, 0.3).meets);

    auto driven = scaling::meetsTable(buffer, volts, {1e-9, 1.01e-6, 2e-4, 1e-4}, 0.3);
    EXPECT_FALSE(driven.meets);
    EXPECT_EQ(driven.message, "vector 1 (A&!EN): held current 1.01e-06 A, judged driven against float");

    // An enabled vector that floats
    const cell::TruthTable driver{{"A", "EN"}, {Level::Low, Level::High, Level::Low, Level::High}};
    auto floating = scaling::meetsTable(driver, {0.01, 0.15, 0.01, 0.29}, {2e-4, 0.99e-6, 2e-4, 1e-4}, 0.3);
    EXPECT_EQ(floating.message, "vector 1 (A&!EN): held current 9.9e-07 A, judged floating against high");
}

TEST(ScalingFloor, MissizedOrUnknownReferenceThrows) {
    const cell::TruthTable inverter{{"A"}, {Level::High, Level::Low}};
    EXPECT_THROW(scaling::meetsTable(inverter, {0.29}, {1e-4}, 0.3), std::invalid_argument);
    EXPECT_THROW(scaling::meetsTable(inverter, {0.29, 0.01}, {1e-4}, 0.3), std::invalid_argument);
    const cell::TruthTable unknown{{"A"}, {Level::High, Level::Unknown}};
    EXPECT_THROW(scaling::meetsTable(unknown, {0.29, 0.01}, {1e-4, 1e-4}, 0.3), std::invalid_argument);
}

TEST(ScalingFloor, FloorEndsTheFirstRunOfPasses) {
    auto floor = scaling::functionalFloor({verdict(0.400, true), verdict(0.375, true), verdict(0.350, false),
                                           verdict(0.325, true)});
    EXPECT_TRUE(floor.found);
    EXPECT_DOUBLE_EQ(floor.vdd, 0.375);
    EXPECT_FALSE(floor.atBottom);
    EXPECT_EQ(floor.message.rfind("misses at 0.35 V: vector 0 (!A)", 0), 0u) << floor.message;
}

TEST(ScalingFloor, EverySupplyPassingReachesTheBottom) {
    auto floor = scaling::functionalFloor({verdict(0.400, true), verdict(0.375, true), verdict(0.350, true)});
    EXPECT_TRUE(floor.found);
    EXPECT_TRUE(floor.atBottom);
    EXPECT_DOUBLE_EQ(floor.vdd, 0.350);
    EXPECT_TRUE(floor.message.empty());

    // One supply below the top misses
    floor = scaling::functionalFloor({verdict(0.400, true), verdict(0.375, false)});
    EXPECT_FALSE(floor.atBottom);
    EXPECT_DOUBLE_EQ(floor.vdd, 0.400);
}

TEST(ScalingFloor, TopMissIsNotFound) {
    auto floor = scaling::functionalFloor({verdict(0.400, false), verdict(0.375, true)});
    EXPECT_FALSE(floor.found);
    EXPECT_FALSE(floor.atBottom);
    EXPECT_EQ(floor.message.rfind("misses at 0.4 V: ", 0), 0u) << floor.message;
}

TEST(ScalingFloor, UnsortedOrEmptySuppliesThrow) {
    EXPECT_THROW(scaling::functionalFloor({}), std::invalid_argument);
    EXPECT_THROW(scaling::functionalFloor({verdict(0.375, true), verdict(0.400, true)}), std::invalid_argument);
    EXPECT_THROW(scaling::functionalFloor({verdict(0.400, true), verdict(0.400, true)}), std::invalid_argument);
}
