// Settle check, point judgement and time windows
#include <gtest/gtest.h>

#include "char/measure.h"
#include "spice/output.h"

using namespace cevtqa::characterise;
using cevtqa::spice::parseOutput;

namespace {

cevtqa::spice::PointOutput point(const std::string& fields) { return parseOutput("cevtqa point=0 " + fields + "\n", 1)[0]; }

const std::string kEdges = " d1=5e-11 s1=4e-11 d2=6e-11 s2=3e-11 q1=-4e-15 q2=4.2e-15";

}  // namespace

TEST(Settle, BothSidesOfTheLimit) {
    double vdd = 1.2;
    EXPECT_TRUE(settled(1.2 - 0.019 * vdd, 1.2, vdd));
    EXPECT_FALSE(settled(1.2 - 0.021 * vdd, 1.2, vdd));
    EXPECT_TRUE(settled(0.019 * vdd, 0.0, vdd));
    EXPECT_FALSE(settled(0.021 * vdd, 0.0, vdd));
    EXPECT_FALSE(settled(-0.021 * vdd, 0.0, vdd));
}

TEST(JudgePoint, SettledOutputGivesFigures) {
    // Output starts high: levels high, low, high
    auto verdict = judgeArcPoint(point("lv1=1.2 lv2=0.0228 lv3=1.1772" + kEdges), 1.2, true, 1.0);
    ASSERT_EQ(verdict.status, PointStatus::Ok) << verdict.message;
    EXPECT_DOUBLE_EQ(verdict.figures.delay1, 5e-11);
    EXPECT_DOUBLE_EQ(verdict.figures.slew2, 3e-11);
    EXPECT_DOUBLE_EQ(verdict.figures.charge1, 4e-15);
    EXPECT_DOUBLE_EQ(verdict.figures.charge2, -4.2e-15);
}

TEST(JudgePoint, UnsettledBeforeTheSecondEdgeFails) {
    // 2.1% of vdd short of the low rail before the falling input edge
    auto verdict = judgeArcPoint(point("lv1=1.2 lv2=0.0252 lv3=1.2" + kEdges), 1.2, true, 1.0);
    EXPECT_EQ(verdict.status, PointStatus::Unsettled);
    auto atStop = judgeArcPoint(point("lv1=0 lv2=1.2 lv3=0.0252" + kEdges), 1.2, false, 1.0);
    EXPECT_EQ(atStop.status, PointStatus::Unsettled);
}

TEST(JudgePoint, WrongStartingRailFails) {
    auto verdict = judgeArcPoint(point("lv1=1.2 lv2=0 lv3=1.2" + kEdges), 1.2, false, 1.0);
    EXPECT_EQ(verdict.status, PointStatus::Unsettled);
}

TEST(JudgePoint, MissingCrossingFails) {
    auto verdict = judgeArcPoint(point("lv1=1.2 lv2=0 lv3=1.2 d1= s1=4e-11 d2=6e-11 s2=3e-11 q1=-4e-15 q2=4e-15"), 1.2,
                                 true, 1.0);
    EXPECT_EQ(verdict.status, PointStatus::NoCrossing);
}

TEST(JudgePoint, SlewIsDividedByTheDerate) {
    auto verdict = judgeArcPoint(point("lv1=0 lv2=1.2 lv3=0" + kEdges), 1.2, false, 0.5);
    ASSERT_EQ(verdict.status, PointStatus::Ok);
    EXPECT_DOUBLE_EQ(verdict.figures.slew1, 8e-11);
}

TEST(Window, RampFromThresholdsAndDerate) {
    // 18.6 ps between 20% and 80% is a 31 ps straight ramp
    EXPECT_NEAR(fullRamp(18.6e-12, 0.2, 0.8, 1.0), 31e-12, 1e-18);
    EXPECT_NEAR(fullRamp(18.6e-12, 0.1, 0.9, 0.5), 11.625e-12, 1e-18);
    EXPECT_THROW(fullRamp(18.6e-12, 0.8, 0.2, 1.0), std::invalid_argument);
    EXPECT_THROW(fullRamp(0.0, 0.2, 0.8, 1.0), std::invalid_argument);
}

TEST(Window, StepFollowsTheFasterEdge) {
    ArcFigures fastSecond{1e-10, 2e-10, 1e-10, 4e-11, 0, 0};
    ArcFigures fastFirst{1e-10, 4e-11, 1e-10, 2e-10, 0, 0};
    EXPECT_DOUBLE_EQ(stepFor(1e-9, 1e-9, fastSecond, 1.0), 1e-12);
    EXPECT_DOUBLE_EQ(stepFor(1e-9, 1e-9, fastFirst, 1.0), 1e-12);
    EXPECT_DOUBLE_EQ(stepFor(2e-11, 1e-9, fastFirst, 1.0), 0.5e-12);
    EXPECT_DOUBLE_EQ(stepFor(1e-9, 2e-11, fastFirst, 1.0), 0.5e-12);
}

TEST(Window, EdgesAndDoubling) {
    Window window = windowFor(100e-12, 100e-12, 50e-12, 20e-12);
    EXPECT_NEAR(window.settle, 100e-12 + 100e-12 + 80e-12, 1e-18);
    EXPECT_NEAR(window.second, window.start + 100e-12 + window.settle, 1e-18);
    EXPECT_NEAR(window.stop, window.second + 100e-12 + window.settle, 1e-18);
    EXPECT_NEAR(window.step, 20e-12 / 40.0, 1e-18);
    Window longer = doubled(window, 100e-12, 100e-12);
    EXPECT_NEAR(longer.settle, 2 * window.settle, 1e-18);
    EXPECT_DOUBLE_EQ(longer.step, window.step);
    EXPECT_NEAR(longer.stop, longer.second + 100e-12 + longer.settle, 1e-18);
}
