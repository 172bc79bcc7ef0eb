// Grid refinement
#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "char/refine.h"

using namespace cevtqa::characterise;
using cevtqa::liberty::Table;

namespace {

// A table sampled from f on a 3 by 3 grid, with its simulated values from f too
Table sampled(const std::function<double(double, double)>& f) {
    Table table{{1.0, 2.0, 3.0}, {10.0, 20.0, 30.0}, {}};
    for (double x1 : table.index1)
        for (double x2 : table.index2) table.values.push_back(f(x1, x2));
    return table;
}

Simulated from(const std::function<double(double, double)>& f) {
    return [f](std::size_t, double x1, double x2) { return f(x1, x2); };
}

}  // namespace

TEST(Refine, MissBound) {
    // 2.5% of 100 ps is 2.5 ps; below 40 ps the 1 ps floor holds
    EXPECT_FALSE(missesMidpoint(102.4e-12, 100e-12));
    EXPECT_TRUE(missesMidpoint(102.6e-12, 100e-12));
    EXPECT_TRUE(missesMidpoint(97.4e-12, 100e-12));
    EXPECT_FALSE(missesMidpoint(20.9e-12, 20e-12));
    EXPECT_TRUE(missesMidpoint(21.1e-12, 20e-12));
}

TEST(Refine, BilinearSurfaceNeedsNothing) {
    auto f = [](double x1, double x2) { return 1e-10 * (1 + x1 + 0.1 * x2 + 0.05 * x1 * x2); };
    std::vector<Table> tables{sampled(f)};
    EXPECT_TRUE(centreMisses(tables, {"cell_rise"}, from(f)).empty());
}

TEST(Refine, BendAlongLoadAddsLoadOnly) {
    auto f = [](double x1, double x2) { return 1e-10 * (x1 + 0.02 * x2 * x2); };
    std::vector<Table> tables{sampled(f)};
    auto misses = centreMisses(tables, {"cell_rise"}, from(f));
    ASSERT_FALSE(misses.empty());
    auto refinement = refine(tables, misses, from(f));
    EXPECT_TRUE(refinement.add1.empty());
    EXPECT_EQ(refinement.add2, (std::vector<double>{15.0, 25.0}));
}

TEST(Refine, BendAlongSlewAddsSlewOnly) {
    auto f = [](double x1, double x2) { return 1e-10 * (x1 * x1 * x1 + 0.01 * x2); };
    std::vector<Table> tables{sampled(f)};
    auto misses = centreMisses(tables, {"cell_rise"}, from(f));
    ASSERT_FALSE(misses.empty());
    auto refinement = refine(tables, misses, from(f));
    // [1, 2] misses by 33% and [2, 3] by 12% of the simulated value: 4 and 3 pieces
    ASSERT_EQ(refinement.add1.size(), 5u);
    EXPECT_DOUBLE_EQ(refinement.add1[0], 1.25);
    EXPECT_DOUBLE_EQ(refinement.add1[2], 1.75);
    EXPECT_DOUBLE_EQ(refinement.add1[3], 7.0 / 3.0);
    EXPECT_DOUBLE_EQ(refinement.add1[4], 8.0 / 3.0);
    EXPECT_TRUE(refinement.add2.empty());
}

TEST(Refine, SplitPointsEqualInRatioPastFourTimes) {
    EXPECT_NEAR(splitPoints(1, 100, 1).at(0), 10.0, 1e-12);
    auto two = splitPoints(1, 1000, 2);
    EXPECT_NEAR(two.at(0), 10.0, 1e-9);
    EXPECT_NEAR(two.at(1), 100.0, 1e-9);
    EXPECT_DOUBLE_EQ(splitPoints(1, 4, 1).at(0), 2.5);
    EXPECT_NEAR(splitPoints(1, 4.01, 1).at(0), std::sqrt(4.01), 1e-12);
    EXPECT_EQ(splitPoints(0, 8, 3), (std::vector<double>{2, 4, 6}));
    EXPECT_TRUE(splitPoints(1, 2, 0).empty());
}

TEST(Refine, WideIntervalCutAtItsWorstCheckPoint) {
    // On 1 to 100 the middle in ratio (10) misses 8% and the middle (50.5) 6.2%: one cut, at 10
    auto f = [](double x1, double x2) { return 1e-12 * (100 * x1 + x2 + 8 * std::sqrt(x2)); };
    Table table{{1.0, 2.0}, {1.0, 100.0}, {}};
    for (double x1 : table.index1)
        for (double x2 : table.index2) table.values.push_back(f(x1, x2));
    std::vector<Table> tables{table};
    auto misses = centreMisses(tables, {"cell_rise"}, from(f));
    ASSERT_FALSE(misses.empty());
    auto refinement = refine(tables, misses, from(f));
    EXPECT_TRUE(refinement.add1.empty());
    ASSERT_EQ(refinement.add2.size(), 1u);
    EXPECT_NEAR(refinement.add2[0], 10.0, 1e-12);
}

TEST(Refine, TwistAtTheCentreAddsBoth) {
    // Bilinear on every edge, but the centre alone is off
    auto f = [](double x1, double x2) {
        double base = 1e-10 * (1 + x1 + 0.1 * x2);
        bool centre = std::fabs(x1 - 1.5) < 1e-9 && std::fabs(x2 - 15.0) < 1e-9;
        return centre ? base * 1.1 : base;
    };
    std::vector<Table> tables{sampled(f)};
    auto misses = centreMisses(tables, {"cell_rise"}, from(f));
    ASSERT_EQ(misses.size(), 1u);
    auto refinement = refine(tables, misses, from(f));
    EXPECT_EQ(refinement.add1, std::vector<double>{1.5});
    EXPECT_EQ(refinement.add2, std::vector<double>{15.0});
}

TEST(Refine, WorstIntervalFirstWhenRoomIsShort) {
    // Load bends more in the upper interval, then in the lower one (slope continuous at 20)
    auto bend = [](double lower, double upper) {
        return [lower, upper](double x1, double x2) {
            double g = x2 <= 20 ? lower * (x2 - 10) * (x2 - 10)
                                : lower * 100 + 20 * lower * (x2 - 20) + upper * (x2 - 20) * (x2 - 20);
            return 1e-10 * (x1 + g);
        };
    };
    auto upper = bend(0.01, 0.03);
    auto lower = bend(0.03, 0.005);
    std::vector<std::pair<std::function<double(double, double)>, double>> cases{{upper, 25.0}, {lower, 15.0}};
    for (const auto& [f, expected] : cases) {
        std::vector<Table> tables{sampled(f)};
        auto misses = centreMisses(tables, {"cell_rise"}, from(f));
        auto refinement = refine(tables, misses, from(f), 12, 1);
        EXPECT_EQ(refinement.add2, std::vector<double>(1, expected));
    }
}

TEST(Refine, FullIndexLeavesMissesUnresolved) {
    auto f = [](double x1, double x2) { return 1e-10 * (x1 + 0.02 * x2 * x2); };
    std::vector<Table> tables{sampled(f)};
    auto misses = centreMisses(tables, {"cell_rise"}, from(f));
    auto refinement = refine(tables, misses, from(f), 0, 0);
    EXPECT_TRUE(refinement.add2.empty());
    EXPECT_EQ(refinement.unresolved.size(), misses.size());
}

TEST(Refine, RoomPerRound) {
    ASSERT_EQ(kMostIndexPoints, 12u);
    EXPECT_EQ(roundRoom(7, 1, 2), 3u);
    EXPECT_EQ(roundRoom(7, 2, 2), 5u);
    EXPECT_EQ(roundRoom(11, 1, 2), 1u);
    EXPECT_EQ(roundRoom(12, 1, 2), 0u);
    EXPECT_EQ(roundRoom(13, 2, 2), 0u);
}

TEST(Refine, RescueRoomPerRound) {
    ASSERT_EQ(kRescuePoints, 24u);
    ASSERT_EQ(kRescueRounds, 3);
    EXPECT_EQ(roundRoom(12, 1, 3, kRescuePoints), 6u);
    EXPECT_EQ(roundRoom(18, 2, 3, kRescuePoints), 3u);
    EXPECT_EQ(roundRoom(21, 3, 3, kRescuePoints), 3u);
    EXPECT_EQ(roundRoom(23, 1, 3, kRescuePoints), 1u);
    EXPECT_EQ(roundRoom(24, 1, 3, kRescuePoints), 0u);
    EXPECT_EQ(roundRoom(25, 3, 3, kRescuePoints), 0u);
}

TEST(Refine, MismatchedTablesFail) {
    Table a{{1, 2}, {1, 2}, {1, 2, 3, 4}};
    Table b{{1, 3}, {1, 2}, {1, 2, 3, 4}};
    Table garbled{{1, 2}, {1, 2}, {1, 2, 3}};
    auto f = from([](double, double) { return 1.0; });
    EXPECT_THROW(centreMisses({a, b}, {"a", "b"}, f), std::invalid_argument);
    EXPECT_THROW(centreMisses({garbled}, {"a"}, f), std::invalid_argument);
    EXPECT_THROW(centreMisses({a}, {}, f), std::invalid_argument);
}

TEST(Refine, MergedAndCheckPoints) {
    EXPECT_EQ(merged({1, 3}, {2, 3}), (std::vector<double>{1, 2, 3}));

    // Points just inside and just past the share of a held point, from above and below
    EXPECT_EQ(merged({61.8463, 93.6}, {61.8464}), (std::vector<double>{61.8463, 93.6}));
    EXPECT_EQ(merged({61.8464, 93.6}, {61.8463}), (std::vector<double>{61.8464, 93.6}));
    EXPECT_EQ(merged({1.0, 3.0}, {1.0 + 0.9e-4}), (std::vector<double>{1.0, 3.0}));
    EXPECT_EQ(merged({1.0, 3.0}, {1.0 + 1.1e-4}), (std::vector<double>{1.0, 1.0 + 1.1e-4, 3.0}));
    EXPECT_EQ(merged({1.0, 3.0}, {1.0 - 1.1e-4}), (std::vector<double>{1.0 - 1.1e-4, 1.0, 3.0}));
    EXPECT_EQ(checkPoints({1, 3, 7}), (std::vector<double>{2, 5}));
    EXPECT_EQ(checkPoints({1, 4}), std::vector<double>{2.5});
    auto wide = checkPoints({1, 4.01});
    ASSERT_EQ(wide.size(), 2u);
    EXPECT_NEAR(wide[0], std::sqrt(4.01), 1e-12);
    EXPECT_EQ(checkPoints({0, 8}), std::vector<double>{4});
}

TEST(Residual, WorstPointInEitherOrder) {
    Table table{{1.0, 2.0}, {10.0, 20.0}, {100e-12, 200e-12, 300e-12, 400e-12}};
    // Bilinear gives 250 ps at the centre and 150 ps at (1, 15)
    OffGridPoint near{1.5, 15.0, {245e-12}};
    OffGridPoint far{1.0, 15.0, {140e-12}};
    for (const auto& points : {std::vector<OffGridPoint>{near, far}, std::vector<OffGridPoint>{far, near}}) {
        auto worst = residuals({table}, {"cell_rise"}, points);
        ASSERT_EQ(worst.size(), 1u);
        EXPECT_DOUBLE_EQ(worst[0].x1, 1.0);
        EXPECT_NEAR(worst[0].error, 10.0 / 140.0, 1e-12);
        EXPECT_TRUE(worst[0].exceeds);
        EXPECT_EQ(worst[0].points, 2);
    }
}

TEST(Residual, BoundIsSignoffsLessTheSpread) {
    // 250 ps in the table at the centre: within when 250 - s <= 0.05 s - 0.01 s, so s >= 240.38 ps
    Table table{{1.0, 2.0}, {10.0, 20.0}, {100e-12, 200e-12, 300e-12, 400e-12}};
    EXPECT_FALSE(residuals({table}, {"t"}, {{1.5, 15.0, {240.5e-12}}})[0].exceeds);
    EXPECT_TRUE(residuals({table}, {"t"}, {{1.5, 15.0, {240.3e-12}}})[0].exceeds);
    EXPECT_FALSE(residuals({table}, {"t"}, {{1.5, 15.0, {259.6e-12}}})[0].exceeds);
    EXPECT_TRUE(residuals({table}, {"t"}, {{1.5, 15.0, {260.5e-12}}})[0].exceeds);

    // 25 ps in the table: 2 ps less 1% holds, so s >= 23.232 ps
    Table small{{1.0, 2.0}, {10.0, 20.0}, {10e-12, 20e-12, 30e-12, 40e-12}};
    EXPECT_FALSE(residuals({small}, {"t"}, {{1.5, 15.0, {23.25e-12}}})[0].exceeds);
    EXPECT_TRUE(residuals({small}, {"t"}, {{1.5, 15.0, {23.2e-12}}})[0].exceeds);
    EXPECT_NEAR(residualBound(100e-12), 4e-12, 1e-20);
    EXPECT_NEAR(residualBound(20e-12), 1.8e-12, 1e-20);
}

TEST(Residual, PointPastTheBoundRanksFirst) {
    // 10.3% but within 2 ps at (1, 15), against 6.1% and past the bound at (2, 15)
    Table table{{1.0, 2.0}, {10.0, 20.0}, {10e-12, 20e-12, 300e-12, 400e-12}};
    OffGridPoint within{1.0, 15.0, {13.6e-12}};
    OffGridPoint past{2.0, 15.0, {330e-12}};
    for (const auto& points : {std::vector<OffGridPoint>{within, past}, std::vector<OffGridPoint>{past, within}}) {
        auto worst = residuals({table}, {"t"}, points);
        EXPECT_TRUE(worst[0].exceeds);
        EXPECT_DOUBLE_EQ(worst[0].x1, 2.0);
    }
}

TEST(Residual, GarbledPointFails) {
    Table table{{1.0, 2.0}, {10.0, 20.0}, {1, 2, 3, 4}};
    EXPECT_THROW(residuals({table}, {"t"}, {{1.5, 15.0, {}}}), std::invalid_argument);
    EXPECT_THROW(residuals({table}, {}, {}), std::invalid_argument);
}
