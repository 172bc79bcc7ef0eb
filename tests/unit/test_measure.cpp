// Settle check, point judgement and time windows
#include <gtest/gtest.h>

#include <cstdio>

#include "char/measure.h"
#include "spice/output.h"

using namespace cevtqa::characterise;
using cevtqa::spice::parseOutput;

namespace {

cevtqa::spice::PointOutput point(const std::string& fields) { return parseOutput("cevtqa point=0 " + fields + "\n", 1)[0]; }

// Planned: 100 ps input slew, 10 fF, rising input's transient stops at 0.6 ns and the falling one's at 1 ns
Planned plan(bool outputStartsHigh, double derate = 1.0) {
    return {1.2, outputStartsHigh, derate, 1e-10, 1e-14, 1e-9, {{"side_b", 1.2}}, 6e-10};
}

// Levels, the edges, and a stimulus that ran as planned; the falling input starts where the rising one ended
std::string fields(double lv1, double lv2, double lv3, const std::string& edges = "d1=5e-11 s1=4e-11 d2=6e-11 s2=3e-11") {
    char text[320];
    std::snprintf(text, sizeof text,
                  "lv1=%g lv2=%g lv3=%g lv4=%g %s q1=-4e-15 q2=4.2e-15 rin=1e-10 rin2=1e-10 cl=1e-14 side_b=1.2 "
                  "tend1=6e-10 tend=1e-9",
                  lv1, lv2, lv3, lv2, edges.c_str());
    return text;
}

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
    // Output starts high: levels high, low, high, each 1.9% of vdd from its rail
    auto verdict = judgeArcPoint(point(fields(1.1772, 0.0228, 1.1772)), plan(true));
    ASSERT_EQ(verdict.status, PointStatus::Ok) << verdict.message;
    EXPECT_DOUBLE_EQ(verdict.figures.delay1, 5e-11);
    EXPECT_DOUBLE_EQ(verdict.figures.slew2, 3e-11);
    EXPECT_DOUBLE_EQ(verdict.figures.charge1, 4e-15);
    EXPECT_DOUBLE_EQ(verdict.figures.charge2, -4.2e-15);
}

TEST(JudgePoint, UnsettledOutputFails) {
    // 2.1% of vdd short of the rail before the falling input edge, and at the stop time
    EXPECT_EQ(judgeArcPoint(point(fields(1.2, 0.0252, 1.2)), plan(true)).status, PointStatus::Unsettled);
    EXPECT_EQ(judgeArcPoint(point(fields(0, 1.2, 0.0252)), plan(false)).status, PointStatus::Unsettled);
    EXPECT_EQ(judgeArcPoint(point(fields(1.1748, 0, 1.2)), plan(true)).status, PointStatus::Unsettled);
}

TEST(JudgePoint, WrongStartingRailFails) {
    EXPECT_EQ(judgeArcPoint(point(fields(1.2, 0, 1.2)), plan(false)).status, PointStatus::Unsettled);
}

TEST(JudgePoint, MissingCrossingFails) {
    auto verdict = judgeArcPoint(point(fields(1.2, 0, 1.2, "d1= s1=4e-11 d2=6e-11 s2=3e-11")), plan(true));
    EXPECT_EQ(verdict.status, PointStatus::NoCrossing);
}

TEST(JudgePoint, ShortRunIsAborted) {
    std::string text = fields(1.2, 0, 1.2);
    text.replace(text.find("tend=1e-9"), 9, "tend=1.00001e-9");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Ok);
    text.replace(text.find("tend=1.00001e-9"), 15, "tend=4e-10");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Aborted);
    text.replace(text.find("tend=4e-10"), 10, "tend=");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Aborted);

    // The rising input's transient is checked against its own stop time
    text = fields(1.2, 0, 1.2);
    text.replace(text.find("tend1=6e-10"), 11, "tend1=5.9999e-10");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Ok);
    text.replace(text.find("tend1=5.9999e-10"), 16, "tend1=5.99e-10");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Aborted);
}

TEST(JudgePoint, PlanWithoutStopTimesThrows) {
    Planned missing = plan(true);
    missing.firstStop = 0.0;
    EXPECT_THROW(judgeArcPoint(point(fields(1.2, 0, 1.2)), missing), std::invalid_argument);
}

TEST(JudgePoint, FallingInputStartsFromItsOperatingPoint) {
    // The operating point before the falling input edge, 1.9% and 2.1% of vdd from its rail
    std::string text = fields(1.2, 0, 1.2);
    text.replace(text.find("lv4=0"), 5, "lv4=0.0228");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Ok);
    text.replace(text.find("lv4=0.0228"), 10, "lv4=0.0252");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::Unsettled);
    text.replace(text.find("lv4=0.0252"), 10, "lv4=");
    EXPECT_EQ(judgeArcPoint(point(text), plan(true)).status, PointStatus::NoCrossing);
}

TEST(JudgePoint, StimulusOffThePlanFails) {
    // Input slew and load capacitor each just inside and just past 0.5%
    std::string text = fields(1.2, 0, 1.2);
    auto with = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        changed.replace(changed.find(from), from.size(), to);
        return judgeArcPoint(point(changed), plan(true)).status;
    };
    EXPECT_EQ(with("rin=1e-10", "rin=1.004e-10"), PointStatus::Ok);
    EXPECT_EQ(with("rin=1e-10", "rin=1.006e-10"), PointStatus::Stimulus);
    EXPECT_EQ(with("rin=1e-10", "rin=0.994e-10"), PointStatus::Stimulus);
    EXPECT_EQ(with("cl=1e-14", "cl=1.004e-14"), PointStatus::Ok);
    EXPECT_EQ(with("cl=1e-14", "cl=1.006e-14"), PointStatus::Stimulus);
    EXPECT_EQ(with("cl=1e-14", "cl=0.994e-14"), PointStatus::Stimulus);
    EXPECT_EQ(with("rin=1e-10", "rin="), PointStatus::Stimulus);
    EXPECT_EQ(with("rin2=1e-10", "rin2=1.006e-10"), PointStatus::Stimulus);
    EXPECT_EQ(with("rin2=1e-10", "rin2=1.004e-10"), PointStatus::Ok);

    // Side pin within 0.5% of vdd of its level, and past it
    EXPECT_EQ(with("side_b=1.2", "side_b=1.1941"), PointStatus::Ok);
    EXPECT_EQ(with("side_b=1.2", "side_b=1.1939"), PointStatus::Stimulus);
    EXPECT_EQ(with("side_b=1.2", "side_b=0"), PointStatus::Stimulus);
}

TEST(JudgePoint, SlewIsDividedByTheDerate) {
    auto verdict = judgeArcPoint(point(fields(0, 1.2, 0)), {1.2, false, 0.5, 1e-10, 1e-14, 1e-9, {{"side_b", 1.2}}, 6e-10});
    ASSERT_EQ(verdict.status, PointStatus::Ok) << verdict.message;
    EXPECT_DOUBLE_EQ(verdict.figures.slew1, 8e-11);
}

TEST(NextAction, RerunsAndLimits) {
    Attempts none;
    Attempts spent{kMostDoublings, kMostStepCorrections, 1};
    EXPECT_EQ(nextAction(PointStatus::Ok, 1.0, 1.0, none), Next::Accept);
    EXPECT_EQ(nextAction(PointStatus::Ok, 1.24, 1.0, none), Next::Accept);
    EXPECT_EQ(nextAction(PointStatus::Ok, 1.26, 1.0, none), Next::RefineStep);
    EXPECT_EQ(nextAction(PointStatus::Ok, 1.26, 1.0, spent), Next::Fail);
    EXPECT_EQ(nextAction(PointStatus::Unsettled, 1.0, 1.0, none), Next::DoubleWindow);
    EXPECT_EQ(nextAction(PointStatus::NoCrossing, 1.0, 1.0, Attempts{kMostDoublings - 1, 0}), Next::DoubleWindow);
    EXPECT_EQ(nextAction(PointStatus::NoCrossing, 1.0, 1.0, spent), Next::Fail);
    EXPECT_EQ(nextAction(PointStatus::Aborted, 1.0, 1.0, none), Next::HalveStep);
    EXPECT_EQ(nextAction(PointStatus::Aborted, 1.0, 1.0, Attempts{0, 0, 1}), Next::Fail);
    EXPECT_EQ(nextAction(PointStatus::Stimulus, 1.0, 1.0, none), Next::Fail);
}

TEST(Window, RampFromThresholdsAndDerate) {
    // 18.6 ps between 20% and 80% is a 31 ps straight ramp
    EXPECT_NEAR(fullRamp(18.6e-12, 0.2, 0.8, 1.0), 31e-12, 1e-18);
    EXPECT_NEAR(fullRamp(18.6e-12, 0.1, 0.9, 0.5), 11.625e-12, 1e-18);
    EXPECT_THROW(fullRamp(18.6e-12, 0.8, 0.2, 1.0), std::invalid_argument);
    EXPECT_THROW(fullRamp(0.0, 0.2, 0.8, 1.0), std::invalid_argument);
}

TEST(Window, StepFollowsTheFasterEdge) {
    // Either edge may be the faster; the input ramps do not set the step
    ArcFigures fastSecond{1e-10, 2e-10, 1e-10, 4e-11, 0, 0};
    ArcFigures fastFirst{1e-10, 4e-11, 1e-10, 2e-10, 0, 0};
    EXPECT_DOUBLE_EQ(stepFor(fastSecond, 1.0, 1e-9, 1e-9), 2e-12);
    EXPECT_DOUBLE_EQ(stepFor(fastFirst, 1.0, 1e-9, 1e-9), 2e-12);
    EXPECT_DOUBLE_EQ(stepFor(fastFirst, 0.5, 1e-9, 1e-9), 1e-12);
}

TEST(Window, StepFollowsTheShorterRampWhereTheOutputIsSlow) {
    // A slow output edge with a fast input: the ramp's fifth, in either order of the ramps
    ArcFigures slowOutput{5e-10, 8e-10, 5e-10, 9e-10, 0, 0};
    EXPECT_DOUBLE_EQ(stepFor(slowOutput, 1.0, 50e-12, 70e-12), 10e-12);
    EXPECT_DOUBLE_EQ(stepFor(slowOutput, 1.0, 70e-12, 50e-12), 10e-12);
    EXPECT_NEAR(windowFor(50e-12, 70e-12, 5e-10, 9e-10, 8e-10).step, 10e-12, 1e-18);
    // A slow ramp leaves the output edge in charge
    EXPECT_NEAR(windowFor(1e-9, 1e-9, 5e-10, 3.9e-12 * 20, 3.9e-12 * 20).step, 3.9e-12, 1e-18);
}

TEST(Window, SettleFollowsTheSlowerEdgeAndStepTheFaster) {
    Window window = windowFor(100e-12, 100e-12, 50e-12, 40e-12, 8e-12);
    EXPECT_NEAR(window.settle, 100e-12 + 160e-12, 1e-18);
    EXPECT_NEAR(window.step, 8e-12 / 20.0, 1e-18);
    // A faster edge estimate above the slower one is taken as the slower, in either order
    EXPECT_NEAR(windowFor(100e-12, 100e-12, 50e-12, 40e-12, 60e-12).step, 2e-12, 1e-18);
    EXPECT_NEAR(windowFor(100e-12, 100e-12, 50e-12, 60e-12, 40e-12).step, 2e-12, 1e-18);
    // The settle time starts after each ramp, so neither ramp changes it or the step
    EXPECT_NEAR(windowFor(10e-12, 10e-12, 50e-12, 40e-12, 40e-12).step, 2e-12, 1e-18);
    EXPECT_NEAR(windowFor(100e-12, 300e-12, 50e-12, 40e-12, 40e-12).settle, 100e-12 + 160e-12, 1e-18);
    Window slow = windowFor(100e-12, 300e-12, 50e-12, 40e-12, 40e-12);
    EXPECT_NEAR(slow.second - slow.start, 100e-12 + slow.settle, 1e-18);
    EXPECT_NEAR(slow.stop - slow.start, 300e-12 + slow.settle, 1e-18);
}

TEST(Window, EdgesAndDoubling) {
    Window window = windowFor(100e-12, 100e-12, 50e-12, 20e-12, 20e-12);
    EXPECT_NEAR(window.settle, 100e-12 + 80e-12, 1e-18);
    EXPECT_NEAR(window.second, window.start + 100e-12 + window.settle, 1e-18);
    EXPECT_NEAR(window.stop, window.start + 100e-12 + window.settle, 1e-18);
    EXPECT_NEAR(window.step, 20e-12 / 20.0, 1e-18);
    Window longer = doubled(window, 100e-12, 100e-12);
    EXPECT_NEAR(longer.settle, 2 * window.settle, 1e-18);
    EXPECT_DOUBLE_EQ(longer.step, window.step);
    EXPECT_NEAR(longer.second, longer.start + 100e-12 + longer.settle, 1e-18);
    EXPECT_NEAR(longer.stop, longer.start + 100e-12 + longer.settle, 1e-18);
}
