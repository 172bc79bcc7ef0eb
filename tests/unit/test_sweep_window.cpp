// Sweep window rule
#include <gtest/gtest.h>

#include <cstdio>

#include "char/measure.h"
#include "scaling/window.h"
#include "spice/output.h"

using namespace cevtqa;

namespace {

// Point at 0.3 V whose output starts low; lv1 and lv4 are the levels before each input edge
spice::PointOutput point(double lv1, double lv4) {
    char text[320];
    std::snprintf(text, sizeof text,
                  "cevtqa point=0 lv1=%g lv2=0.3 lv3=0 lv4=%g d1=5e-9 s1=4e-9 d2=6e-9 s2=3e-9 q1=-4e-15 q2=4.2e-15 "
                  "rin=1e-10 rin2=1e-10 cl=1e-14 tend1=6e-7 tend=1e-6\n",
                  lv1, lv4);
    return spice::parseOutput(text, 1)[0];
}

characterise::Planned plan() { return {0.3, false, 1.0, 1e-10, 1e-14, 1e-6, {}, 6e-7}; }

}  // namespace

TEST(SweepWindow, DelayJustUnderAndOverAFifth) {
    EXPECT_FALSE(scaling::delayTooLong(0.1999e-9, 0.0, 1e-9));
    EXPECT_TRUE(scaling::delayTooLong(0.2001e-9, 0.0, 1e-9));
    EXPECT_FALSE(scaling::delayTooLong(0.1999e-9 + 0.0, 1e-10, 1e-9 + 1e-10));
    EXPECT_TRUE(scaling::delayTooLong(0.2001e-9, 1e-10, 1e-9 + 1e-10));
}

TEST(SweepWindow, OutputBeforeEachEdgeAtLowSupply) {
    double vdd = 0.3;

    // Rising input's edge: the output rests low
    EXPECT_EQ(characterise::judgeArcPoint(point(0.019 * vdd, vdd), plan()).status, characterise::PointStatus::Ok);
    EXPECT_EQ(characterise::judgeArcPoint(point(0.021 * vdd, vdd), plan()).status, characterise::PointStatus::Unsettled);

    // Falling input's edge: the output rests high
    EXPECT_EQ(characterise::judgeArcPoint(point(0.0, vdd - 0.019 * vdd), plan()).status, characterise::PointStatus::Ok);
    EXPECT_EQ(characterise::judgeArcPoint(point(0.0, vdd - 0.021 * vdd), plan()).status,
              characterise::PointStatus::Unsettled);
}

TEST(SweepWindow, ExpectedFigureGrowsWithTheLastStep) {
    EXPECT_DOUBLE_EQ(scaling::expected(2e-9, 1e-9), 4e-9);
    EXPECT_DOUBLE_EQ(scaling::expected(1e-9, 2e-9), 0.5e-9);
    EXPECT_DOUBLE_EQ(scaling::expected(2e-9, 0.0), 2e-9);
    EXPECT_THROW(scaling::expected(0.0, 1e-9), std::invalid_argument);
}

TEST(SweepWindow, WindowIsTenDelaysAndStepAFiftiethOfTheFasterEdge) {
    // 100 ps ramps, 2 ns delay, transitions of 1 ns and 0.5 ns
    auto window = scaling::sweepWindow(1e-10, 1e-10, 2e-9, 1e-9, 0.5e-9);
    EXPECT_DOUBLE_EQ(window.settle, 20e-9);
    EXPECT_DOUBLE_EQ(window.step, 10e-12);
    EXPECT_DOUBLE_EQ(window.second, window.start + 1e-10 + 20e-9);

    // A slow edge against a short delay sets the settle time instead
    auto slow = scaling::sweepWindow(1e-10, 1e-10, 1e-9, 5e-9, 5e-9);
    EXPECT_DOUBLE_EQ(slow.settle, 2e-9 + 20e-9);

    // Swapped transitions give the same window
    auto swapped = scaling::sweepWindow(1e-10, 1e-10, 2e-9, 0.5e-9, 1e-9);
    EXPECT_DOUBLE_EQ(swapped.step, 10e-12);
    EXPECT_DOUBLE_EQ(swapped.settle, 20e-9);
    EXPECT_THROW(scaling::sweepWindow(0.0, 1e-10, 1e-9, 1e-9, 1e-9), std::invalid_argument);
}

TEST(SweepWindow, SlowOutputAfterAShortRampNeedsNoFinerStep) {
    // 0.55 ns ramps and 10 us output transitions, as near 0.2 V
    auto window = scaling::sweepWindow(0.55e-9, 0.55e-9, 50e-6, 10e-6, 10e-6);
    characterise::Attempts attempts;
    EXPECT_EQ(characterise::nextAction(characterise::PointStatus::Ok, window.step, scaling::stepNeeded(10e-6), attempts),
              characterise::Next::Accept);

    // A faster edge than expected asks for a finer step
    EXPECT_EQ(characterise::nextAction(characterise::PointStatus::Ok, window.step, scaling::stepNeeded(5e-6), attempts),
              characterise::Next::RefineStep);
}

TEST(SweepWindow, OperatingPointOffItsRailEndsTheSeriesAtOnce) {
    double vdd = 0.3;

    // Output starts low: lv1 rests at ground and lv4 at vdd
    EXPECT_EQ(scaling::offRailBeforeEdge(point(0.019 * vdd, vdd), false, vdd), "");
    EXPECT_NE(scaling::offRailBeforeEdge(point(0.021 * vdd, vdd), false, vdd).find("(lv1)"), std::string::npos);
    EXPECT_EQ(scaling::offRailBeforeEdge(point(0.0, vdd - 0.019 * vdd), false, vdd), "");
    EXPECT_NE(scaling::offRailBeforeEdge(point(0.0, vdd - 0.021 * vdd), false, vdd).find("(lv4)"), std::string::npos);

    // Output starts high: the same levels are off the other rails
    EXPECT_NE(scaling::offRailBeforeEdge(point(0.0, vdd), true, vdd), "");
}
