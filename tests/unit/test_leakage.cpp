// Leakage fits and their gate
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "scaling/leakage.h"
#include "scaling/leakage_sweep.h"

using namespace cevtqa;
using scaling::LeakageSample;
using scaling::PwlFit;

namespace {

constexpr double kPico = 1e-12;
constexpr double kNano = 1e-9;

// Fitted grid: -40 C to 125 C every 5 C
std::vector<LeakageSample> grid(const std::function<double(double)>& watts) {
    std::vector<LeakageSample> samples;
    for (int step = 0; step <= 33; ++step) {
        double temperature = -40.0 + 5.0 * step;
        samples.push_back({temperature, watts(temperature)});
    }
    return samples;
}

// Flat up to the kink, then rising steeply
std::function<double(double)> kinked(double kink) {
    return [kink](double temperature) { return 1 * kNano + 0.1 * kNano * std::max(0.0, temperature - kink); };
}

// Fit written by hand, so the gate tests do not depend on the solver
PwlFit handFit(std::vector<double> knots) {
    PwlFit fit;
    fit.ok = true;
    fit.segments = static_cast<int>(knots.size()) - 1;
    fit.knots = std::move(knots);
    return fit;
}

template <typename F>
void expectInvalid(F body, const std::string& part) {
    try {
        body();
        FAIL() << "expected a failure naming " << part;
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(LeakageBound, ShareOrFloor) {
    EXPECT_DOUBLE_EQ(scaling::leakageBound(1 * kNano), 0.05 * kNano);
    EXPECT_DOUBLE_EQ(scaling::leakageBound(100 * kPico), 10 * kPico);
    EXPECT_DOUBLE_EQ(scaling::leakageBound(0.0), 10 * kPico);
}

TEST(LeakageFit, TwoSegmentsThroughThreePointsByHand) {
    // 20 pW at -40 C, 200 pW at 42.5 C and 1.2 nW at 125 C lie on the knots of two segments
    auto fit = scaling::fitPwl({{-40.0, 20 * kPico}, {42.5, 200 * kPico}, {125.0, 1200 * kPico}}, 2);
    ASSERT_TRUE(fit.ok) << fit.message;

    // 0 C lies 40 of the 82.5 C from the first knot: 20 + 180 * 40 / 82.5 = 107.2727 pW
    EXPECT_NEAR(scaling::evaluate(fit, 0.0) / kPico, 107.2727, 1e-4);
    EXPECT_NEAR(scaling::evaluate(fit, 100.0) / kPico, 200.0 + 1000.0 * 57.5 / 82.5, 1e-4);
}

TEST(LeakageFit, EvaluateOutsideRangeThrows) {
    auto fit = handFit({1 * kNano, 2 * kNano});
    EXPECT_NO_THROW(scaling::evaluate(fit, -40.0));
    EXPECT_NO_THROW(scaling::evaluate(fit, 125.0));
    EXPECT_THROW(scaling::evaluate(fit, -40.5), std::out_of_range);
    EXPECT_THROW(scaling::evaluate(fit, 125.5), std::out_of_range);
}

TEST(LeakageChoice, KinkAt50CTakesElevenSegments) {
    // Of the counts up to 12, only 11 (15 C segments) puts a knot at 50 C
    auto samples = grid(kinked(50.0));
    auto chosen = scaling::chooseSegments(samples);
    ASSERT_TRUE(chosen.ok) << chosen.message;
    EXPECT_EQ(chosen.segments, 11);
    EXPECT_LT(chosen.worstShare, 1e-6);
    EXPECT_NEAR(scaling::evaluate(chosen, 50.0), 1 * kNano, 1e-6 * kNano);

    auto fewer = scaling::fitPwl(samples, 10);
    EXPECT_FALSE(fewer.ok);
    EXPECT_GT(fewer.worstShare, 0.5);
    EXPECT_NE(fewer.message.find("10 segments"), std::string::npos) << fewer.message;
}

TEST(LeakageChoice, MissBetweenTwoCountsThatMeet) {
    // A kink at 42.5 C is a knot of 2 and 4 segments but not of 3
    auto samples = grid(kinked(42.5));
    EXPECT_FALSE(scaling::fitPwl(samples, 1).ok);
    EXPECT_TRUE(scaling::fitPwl(samples, 2).ok);
    EXPECT_FALSE(scaling::fitPwl(samples, 3).ok);
    EXPECT_TRUE(scaling::fitPwl(samples, 4).ok);
    EXPECT_EQ(scaling::chooseSegments(samples).segments, 2);
}

TEST(LeakageChoice, KeepsTryingPastAMiss) {
    // Kinks at 15 C and 70 C are knots of 3, 6, 9 and 12 segments only
    auto samples = grid([](double temperature) {
        return 1 * kNano + 0.1 * kNano * std::max(0.0, temperature - 15.0) +
               0.2 * kNano * std::max(0.0, temperature - 70.0);
    });
    EXPECT_TRUE(scaling::fitPwl(samples, 6).ok);
    EXPECT_FALSE(scaling::fitPwl(samples, 7).ok);
    EXPECT_FALSE(scaling::fitPwl(samples, 8).ok);
    EXPECT_TRUE(scaling::fitPwl(samples, 9).ok);

    // Below 3 every count misses, so the choice must look past them
    EXPECT_FALSE(scaling::fitPwl(samples, 2).ok);
    EXPECT_EQ(scaling::chooseSegments(samples).segments, 3);
}

TEST(LeakageChoice, NoCountMeetsIsMarkedMissed) {
    // Points alternate 8% above and below 1 nW, which no count up to 12 can follow
    auto samples = grid([](double temperature) {
        bool odd = static_cast<int>(std::lround((temperature + 40.0) / 5.0)) % 2;
        return (odd ? 1.08 : 0.92) * kNano;
    });
    auto chosen = scaling::chooseSegments(samples);
    EXPECT_FALSE(chosen.ok);
    EXPECT_GE(chosen.segments, 1);
    EXPECT_LE(chosen.segments, 12);
    EXPECT_GT(chosen.worstShare, 0.5);
    EXPECT_EQ(chosen.knots.size(), static_cast<std::size_t>(chosen.segments) + 1);
    EXPECT_NE(chosen.message.find("no count from 1 to 12"), std::string::npos) << chosen.message;
    EXPECT_NE(chosen.message.find(" C"), std::string::npos) << chosen.message;
}

TEST(LeakageGate, DR18KnotAndOffGridPointsAreChecked) {
    // Straight line through 106.2 pW at 83.75 C, a knot of 4 segments and 1.25 C off the 5 C grid
    auto line = [](double temperature) { return 106.2 * kPico + 0.6 * kPico * (temperature - 83.75); };
    auto fit = scaling::fitPwl(grid(line), 4);
    ASSERT_TRUE(fit.ok) << fit.message;
    EXPECT_NEAR(fit.knots[3], 106.2 * kPico, 1e-6 * kPico);

    auto exact = scaling::leakageGate(fit, {{83.75, line(83.75)}, {46.25, line(46.25)}});
    EXPECT_TRUE(exact.pass);
    EXPECT_LT(exact.worstShare, 1e-6);

    // Simulated 120.9 pW at the knot: 14.7 pW off, 1.47 of the 10 pW bound
    auto knot = scaling::leakageGate(fit, {{46.25, line(46.25)}, {83.75, 120.9 * kPico}});
    EXPECT_FALSE(knot.pass);
    EXPECT_DOUBLE_EQ(knot.worst.temperature, 83.75);
    EXPECT_NEAR(knot.worstShare, 1.47, 1e-4);
    EXPECT_NEAR(knot.worstError, 106.2 / 120.9 - 1.0, 1e-6);
    EXPECT_NEAR(knot.fittedValue, 106.2 * kPico, 1e-6 * kPico);
}

TEST(LeakageGate, DR18MissBetweenFittedPointsIsCaught) {
    // Every fitted point lies on the fit, and the point 1.25 C off the grid sits 15 pW above it
    auto line = [](double temperature) { return 50 * kPico + 1 * kPico * (temperature + 40.0); };
    auto fit = scaling::chooseSegments(grid(line));
    ASSERT_TRUE(fit.ok) << fit.message;
    std::vector<LeakageSample> heldOut{{43.75, line(43.75) + 15 * kPico}, {42.5, line(42.5)}, {46.25, line(46.25)}};
    auto gate = scaling::leakageGate(fit, heldOut);
    EXPECT_FALSE(gate.pass);
    EXPECT_DOUBLE_EQ(gate.worst.temperature, 43.75);
    EXPECT_GT(gate.worstShare, 1.0);
}

TEST(LeakageGate, FivePercentOfTheValue) {
    // Fit reads 1 nW; the bound is 5% of the simulated value
    auto fit = handFit({1 * kNano, 1 * kNano});
    EXPECT_TRUE(scaling::leakageGate(fit, {{10.0, kNano / 1.0499}}).pass);
    EXPECT_TRUE(scaling::leakageGate(fit, {{10.0, kNano / 0.9501}}).pass);
    EXPECT_FALSE(scaling::leakageGate(fit, {{10.0, kNano / 1.0501}}).pass);
    EXPECT_FALSE(scaling::leakageGate(fit, {{10.0, kNano / 0.9499}}).pass);
}

TEST(LeakageGate, TenPicowattFloor) {
    // Fit reads 100 pW; near 90 pW, 5% is 4.5 pW, so the 10 pW floor sets the bound
    auto fit = handFit({100 * kPico, 100 * kPico});
    EXPECT_TRUE(scaling::leakageGate(fit, {{10.0, 90.01 * kPico}}).pass);
    EXPECT_FALSE(scaling::leakageGate(fit, {{10.0, 89.99 * kPico}}).pass);
    EXPECT_TRUE(scaling::leakageGate(fit, {{10.0, 109.99 * kPico}}).pass);
    EXPECT_FALSE(scaling::leakageGate(fit, {{10.0, 110.01 * kPico}}).pass);
}

TEST(LeakageGate, WorstPointInEitherOrder) {
    auto fit = handFit({1 * kNano, 1 * kNano});

    // Unequal: 4% off beats 1% off
    std::vector<LeakageSample> unequal{{0.0, 1.01 * kNano}, {60.0, 1.04 * kNano}};
    for (int order = 0; order < 2; ++order) {
        auto gate = scaling::leakageGate(fit, unequal);
        EXPECT_DOUBLE_EQ(gate.worst.temperature, 60.0);
        std::reverse(unequal.begin(), unequal.end());
    }

    // Tied: the lower temperature is named
    std::vector<LeakageSample> tied{{30.0, 1.03 * kNano}, {-10.0, 1.03 * kNano}, {90.0, 1.01 * kNano}};
    for (int order = 0; order < 2; ++order) {
        auto gate = scaling::leakageGate(fit, tied);
        EXPECT_DOUBLE_EQ(gate.worst.temperature, -10.0);
        std::reverse(tied.begin(), tied.end());
    }
}

TEST(LeakageGarbled, NanLeakage) {
    auto samples = grid(kinked(50.0));
    samples[7].watts = std::numeric_limits<double>::quiet_NaN();
    expectInvalid([&] { scaling::fitPwl(samples, 3); }, "-5 C has no leakage");
    expectInvalid([&] { scaling::leakageGate(handFit({kNano, kNano}), {samples[7]}); }, "NaN");
}

TEST(LeakageGarbled, InfiniteLeakage) {
    auto samples = grid(kinked(50.0));
    samples[2].watts = std::numeric_limits<double>::infinity();
    expectInvalid([&] { scaling::chooseSegments(samples); }, "infinite");
}

TEST(LeakageGarbled, NegativeLeakage) {
    auto samples = grid(kinked(50.0));
    samples[0].watts = -1 * kPico;
    expectInvalid([&] { scaling::fitPwl(samples, 3); }, "negative leakage");
    expectInvalid([&] { scaling::leakageGate(handFit({kNano, kNano}), {samples[0]}); }, "negative leakage");
}

TEST(LeakageGarbled, FewerPointsThanKnots) {
    std::vector<LeakageSample> three{{-40.0, kNano}, {40.0, kNano}, {120.0, kNano}};
    EXPECT_NO_THROW(scaling::fitPwl(three, 2));
    expectInvalid([&] { scaling::fitPwl(three, 3); }, "3 segments need 4 fitted points, got 3");
    expectInvalid([&] { scaling::chooseSegments(three); }, "need");
}

TEST(LeakageGarbled, RepeatedTemperature) {
    auto samples = grid(kinked(50.0));
    samples[5].temperature = samples[4].temperature;
    expectInvalid([&] { scaling::fitPwl(samples, 3); }, "repeat -20 C");
}

TEST(LeakageGarbled, FittedPointOutsideRange) {
    auto samples = grid(kinked(50.0));
    samples.push_back({130.0, kNano});
    expectInvalid([&] { scaling::fitPwl(samples, 3); }, "130 C lies outside");
}

TEST(LeakageGarbled, EmptyHeldOutList) {
    expectInvalid([] { scaling::leakageGate(handFit({kNano, kNano}), {}); }, "no held-out points");
}

TEST(LeakageTemperatures, GridAndHeldOutPoints) {
    auto temperatures = scaling::leakageTemperatures();
    std::vector<double> fitted, heldOut;
    for (const auto& item : temperatures)
        (item.role == scaling::LeakageRole::Fitted ? fitted : heldOut).push_back(item.temperature);
    ASSERT_EQ(fitted.size(), 34u);
    ASSERT_EQ(heldOut.size(), 66u);
    EXPECT_DOUBLE_EQ(fitted.front(), -40.0);
    EXPECT_DOUBLE_EQ(fitted.back(), 125.0);
    EXPECT_DOUBLE_EQ(heldOut.front(), -38.75);
    EXPECT_DOUBLE_EQ(heldOut.back(), 122.5);
    EXPECT_NE(std::find(heldOut.begin(), heldOut.end(), 81.25), heldOut.end());
    EXPECT_NE(std::find(heldOut.begin(), heldOut.end(), 42.5), heldOut.end());
    EXPECT_TRUE(std::is_sorted(temperatures.begin(), temperatures.end(),
                               [](const auto& a, const auto& b) { return a.temperature < b.temperature; }));
}

TEST(LeakageStates, StateAsInALeakageWhen) {
    EXPECT_EQ(scaling::leakageState({"A", "B", "C"}, 0b101), "A&!B&C");
    EXPECT_EQ(scaling::leakageState({"A"}, 0), "!A");
}

TEST(LeakageStates, EachStateFittedOnItsGridAndGatedOnTheRest) {
    // Two states on a line; the second is 20% high at 81.25 C
    std::vector<scaling::LeakagePoint> points;
    for (const auto& item : scaling::leakageTemperatures())
        for (const char* state : {"!A", "A"}) {
            double watts = 1 * kNano + 0.01 * kNano * item.temperature;
            if (std::string(state) == "A" && item.temperature == 81.25) watts *= 1.2;
            points.push_back({"sg13g2_inv_8", state, "mos_tt", 1.2, item.temperature, item.role, watts, "session", 0});
        }
    auto rows = scaling::fitStates(points);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].state, "!A");
    EXPECT_TRUE(rows[0].passed());
    EXPECT_EQ(rows[0].fit.segments, 1);
    EXPECT_EQ(rows[1].state, "A");
    EXPECT_TRUE(rows[1].fit.ok);
    EXPECT_FALSE(rows[1].passed());
    EXPECT_DOUBLE_EQ(rows[1].gate.worst.temperature, 81.25);
    auto text = scaling::missText(rows[1]);
    EXPECT_NE(text.find("sg13g2_inv_8 A at mos_tt and 1.20 V"), std::string::npos) << text;
    EXPECT_NE(text.find("-16.7%"), std::string::npos) << text;
    EXPECT_NE(text.find("81.25 C"), std::string::npos) << text;
}

TEST(LeakageStates, GarbledPointNamesItsState) {
    std::vector<scaling::LeakagePoint> points;
    for (const auto& item : scaling::leakageTemperatures())
        points.push_back({"sg13g2_inv_8", "!A", "mos_tt", 0.9, item.temperature, item.role,
                          item.temperature == 0.0 ? -1 * kPico : 1 * kNano, "session", 0});
    try {
        scaling::fitStates(points);
        FAIL() << "a negative leakage was fitted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("sg13g2_inv_8 !A at mos_tt and 0.9 V"), std::string::npos)
            << error.what();
        EXPECT_NE(std::string(error.what()).find("negative leakage"), std::string::npos) << error.what();
    }
}
