// Delay fits and the held-out gate
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "expect_failure.h"
#include "report/fits.h"
#include "scaling/fit.h"
#include "scaling/fits.h"
#include "scaling/gate.h"

using namespace cevtqa;
using scaling::DelayModel;
using scaling::SupplyDelay;

namespace {

// Delay by the formula, written out apart from the fit's own code
double formula(const DelayModel& model, double vdd, double temperature) {
    double vT = 8.617333262e-5 * (temperature + 273.15);
    double n = model.alpha * model.m * vT;
    double current = std::pow(n * std::log(1.0 + std::exp((vdd - model.vt) / n)), model.alpha);
    return model.k * vdd / current;
}

// Supplies 1.65 V down to a floor on the 50 mV grid
std::vector<double> supplies(double floor) {
    std::vector<double> list;
    for (int step = 33; step * 0.05 >= floor - 1e-9; --step) list.push_back(step * 0.05);
    return list;
}

std::vector<SupplyDelay> synthetic(const DelayModel& model, double temperature, double floor) {
    std::vector<SupplyDelay> points;
    for (double vdd : supplies(floor)) points.push_back({vdd, formula(model, vdd, temperature)});
    return points;
}

const DelayModel kUpper{2.0e-10, 0.42, 1.5, 1.35};

}  // namespace

TEST(DelayFit, RecoversKnownParameters) {
    auto points = synthetic(kUpper, 25.0, 0.2);
    auto fit = scaling::fitDelays(points, 25.0);
    ASSERT_EQ(fit.parts.size(), 1u);
    const auto& model = fit.parts[0].model;
    EXPECT_NEAR(model.k / kUpper.k, 1.0, 0.01);
    EXPECT_NEAR(model.vt / kUpper.vt, 1.0, 0.01);
    EXPECT_NEAR(model.alpha / kUpper.alpha, 1.0, 0.01);
    EXPECT_NEAR(model.m / kUpper.m, 1.0, 0.01);
    EXPECT_LT(fit.looError, 0.001);
}

TEST(DelayFit, FindsTheKneeOfTwoParts) {
    // Lower part below 0.60 V with its own shape, meeting the upper part there
    DelayModel lower{1.0, 0.30, 2.2, 1.8};
    lower.k = formula(kUpper, 0.6, 25.0) / formula(lower, 0.6, 25.0);
    std::vector<SupplyDelay> points;
    for (double vdd : supplies(0.2))
        points.push_back({vdd, vdd >= 0.6 - 1e-9 ? formula(kUpper, vdd, 25.0) : formula(lower, vdd, 25.0)});

    auto single = scaling::fitWithKnees(points, 25.0, {});
    EXPECT_TRUE(scaling::splitNeeded(single.looError)) << single.looError;
    auto fit = scaling::fitDelays(points, 25.0);
    ASSERT_FALSE(fit.knees.empty());
    EXPECT_NEAR(fit.knees.front(), 0.6, 1e-9);
    EXPECT_LT(fit.looError, 0.01);
    EXPECT_NEAR(scaling::fitDelay(fit, 0.375) / formula(lower, 0.375, 25.0), 1.0, 0.01);
}

TEST(DelayFit, SplitTriggerAtFourPercent) {
    EXPECT_FALSE(scaling::splitNeeded(0.0399));
    EXPECT_TRUE(scaling::splitNeeded(0.0401));
}

TEST(DelayFit, TooFewPointsFail) {
    auto points = synthetic(kUpper, 25.0, 1.5);
    ASSERT_EQ(points.size(), 4u);
    expectFailure([&] { scaling::fitDelays(points, 25.0); }, "4 points for 4 parameters and one to leave out");
}

TEST(DelayFit, NanNegativeAndRepeatedPointsFail) {
    auto points = synthetic(kUpper, 25.0, 0.5);
    auto nan = points;
    nan[3].delay = std::numeric_limits<double>::quiet_NaN();
    expectFailure([&] { scaling::fitDelays(nan, 25.0); }, "point at 1.5 V: delay is not a positive number");
    auto negative = points;
    negative[5].delay = -1e-11;
    expectFailure([&] { scaling::fitDelays(negative, 25.0); }, "point at 1.4 V: delay is not a positive number");
    auto repeated = points;
    repeated[2].vdd = repeated[1].vdd;
    expectFailure([&] { scaling::fitDelays(repeated, 25.0); }, "appears twice");
}

TEST(DelayGate, FivePercentBothSides) {
    auto inside = scaling::judge({{104.99e-12, 100e-12, "inside"}});
    EXPECT_TRUE(inside.pass);
    auto past = scaling::judge({{105.01e-12, 100e-12, "past"}});
    EXPECT_FALSE(past.pass);
    auto below = scaling::judge({{94.99e-12, 100e-12, "below"}});
    EXPECT_FALSE(below.pass);
    EXPECT_NEAR(past.worstError, 0.0501, 1e-9);
}

TEST(DelayGate, TwoPicosecondsWhereFivePercentIsSmaller) {
    // 5% of 20 ps is 1 ps, so 2 ps holds
    EXPECT_TRUE(scaling::judge({{21.99e-12, 20e-12, "inside"}}).pass);
    EXPECT_FALSE(scaling::judge({{22.01e-12, 20e-12, "past"}}).pass);
    EXPECT_TRUE(scaling::judge({{18.01e-12, 20e-12, "inside below"}}).pass);
    EXPECT_FALSE(scaling::judge({{17.99e-12, 20e-12, "past below"}}).pass);
}

TEST(DelayGate, WorstPointInBothOrders) {
    scaling::GatePoint small{101e-12, 100e-12, "small"}, large{203e-12, 200e-12, "large"};
    auto forward = scaling::judge({small, large});
    auto backward = scaling::judge({large, small});
    EXPECT_EQ(forward.worstLabel, "large");
    EXPECT_EQ(backward.worstLabel, "large");
    EXPECT_NEAR(forward.worstShare, 0.3, 1e-9);
    EXPECT_NEAR(backward.worstShare, 0.3, 1e-9);
}

TEST(DelayGate, EmptyOrGarbledFails) {
    expectFailure([] { scaling::judge({}); }, "no held-out point");
    expectFailure([] { scaling::judge({{1e-12, 0.0, "zero"}}); }, "zero: measured or predicted");
    expectFailure([] { scaling::judge({{std::nan(""), 1e-12, "nan"}}); }, "nan: measured or predicted");
}

TEST(DelayFit, TemperatureBetweenFitsByHand) {
    // Single-part fits at 25 C and 55 C; at 40 C the weight in 1/T is 0.52395 and the delay 3.18834 ns at 0.5 V
    scaling::DelayFit lower, upper;
    lower.temperature = 25.0;
    lower.parts.push_back({{2.0e-10, 0.42, 1.5, 1.35}, 0.2, 1.65});
    upper.temperature = 55.0;
    upper.parts.push_back({{2.2e-10, 0.40, 1.45, 1.30}, 0.2, 1.65});
    EXPECT_NEAR(scaling::temperatureWeight(25.0, 55.0, 40.0), 0.5239502, 1e-6);
    EXPECT_NEAR(scaling::interpolatedDelay(lower, upper, 0.5, 40.0) / 3.1883433e-9, 1.0, 1e-6);
    EXPECT_NEAR(scaling::interpolatedDelay(lower, upper, 0.5, 25.0) / 3.6958690e-9, 1.0, 1e-6);
    expectFailure([&] { scaling::interpolatedDelay(lower, upper, 0.5, 60.0); }, "60 C does not lie between");
}

TEST(DelayFit, SteepLowerPartStaysFinite) {
    // A lower part fitted on few points can take an alpha near zero; its delay is read in the log domain
    DelayModel steep{1.2e-21, 1.41, 2.4e-5, 1.52};
    EXPECT_NEAR(scaling::modelDelay(steep, 0.35, -40.0) / 4.9858086e-7, 1.0, 1e-6);
    EXPECT_NEAR(scaling::modelDelay(steep, 0.30, -40.0) / 2.1970632e-6, 1.0, 1e-6);
}

namespace {

// Sweep points of one arc by the formula, 1.20 V down to 0.20 V in 25 mV steps
std::vector<scaling::EdgePoint> sweepPoints(const std::vector<double>& temperatures) {
    std::vector<scaling::EdgePoint> points;
    for (double temperature : temperatures)
        for (int step = 48; step >= 8; --step) {
            scaling::EdgePoint point;
            point.cell = "sg13g2_inv_8";
            point.related = "A";
            point.kind = "combinational";
            point.edge = "fall";
            point.side = 0;
            point.models = "mos_tt";
            point.temperature = temperature;
            point.vdd = step * 0.025;
            point.delay = formula({kUpper.k, kUpper.vt - 0.0005 * temperature, kUpper.alpha, kUpper.m}, point.vdd,
                                  temperature);
            point.slew = point.delay;
            points.push_back(point);
        }
    return points;
}

}  // namespace

TEST(DelayFits, HeldOutMidpointsAndTemperature) {
    auto points = sweepPoints({-40, 25, 40, 55, 125});
    scaling::FitOptions options;
    options.fitTemperatures = {-40, 25, 55, 125};
    auto result = scaling::fitSweep(points, options);
    EXPECT_TRUE(result.pass) << result.gate.worstLabel << " " << result.gate.worstShare;

    // 20 midpoints at each of four fitted temperatures, and all 41 supplies at 40 C
    EXPECT_EQ(result.gate.points, 4u * 20u + 41u);
    ASSERT_EQ(result.rows.size(), 5u);
    EXPECT_TRUE(result.rows.back().interpolated);
    EXPECT_DOUBLE_EQ(result.rows.back().lowerTemperature, 25.0);
    EXPECT_DOUBLE_EQ(result.rows.back().upperTemperature, 55.0);
}

TEST(DelayFits, MissedRowIsLeftOutOfTheTable) {
    auto points = sweepPoints({-40, 25, 40, 55, 125});
    for (auto& point : points)
        if (point.temperature == 25.0 && std::fabs(point.vdd - 0.575) < 1e-9) point.delay *= 1.06;
    scaling::FitOptions options;
    options.fitTemperatures = {-40, 25, 55, 125};
    auto result = scaling::fitSweep(points, options);
    EXPECT_FALSE(result.pass);
    EXPECT_NE(result.gate.worstLabel.find("25 C 0.575 V"), std::string::npos) << result.gate.worstLabel;

    std::string path = (std::filesystem::temp_directory_path() / "cevtqa_fit_missed.csv").string();
    scaling::writeFits(path, result.rows, "Generated by the test");
    auto rows = scaling::readFits(path);
    ASSERT_EQ(rows.size(), 4u);
    for (const auto& row : rows) EXPECT_NE(row.temperature, 25.0);
    EXPECT_NEAR(scaling::fitDelay(rows[0].fit, 0.6) / scaling::fitDelay(result.rows[0].fit, 0.6), 1.0, 1e-8);
}

TEST(DelayFits, GarbledTableFails) {
    std::string path = (std::filesystem::temp_directory_path() / "cevtqa_fit_garbled.csv").string();
    std::ofstream(path) << "# made by hand\ncell,related,kind,edge,side,models,temperature_c,role,lower_c\n";
    expectFailure([&] { scaling::readFits(path); }, "no fit rows");
    expectFailure([] { scaling::readFits("/nonexistent/cevtqa_fits.csv"); }, "cevtqa_fits.csv: can't be read");
}

TEST(DelayFits, FittedCrossingByHand) {
    // Single-part fits at -40 C and 125 C whose delays are equal at 1.16683 V (bisection of the formula)
    scaling::FitRow cold, hot;
    cold.ok = hot.ok = true;
    cold.low = hot.low = 0.3;
    cold.high = hot.high = 1.65;
    cold.fit.temperature = -40.0;
    cold.fit.parts.push_back({{2.0e-10, 0.45, 1.5, 1.4}, 0.3, 1.65});
    hot.fit.temperature = 125.0;
    hot.fit.parts.push_back({{2.3e-10, 0.38, 1.5, 1.4}, 0.3, 1.65});
    auto crossings = report::fittedCrossings(cold, hot);
    ASSERT_EQ(crossings.size(), 1u);
    EXPECT_NEAR(crossings[0], 1.1668342, 2e-5);

    // The hot fit 2% slower everywhere has no crossing
    hot.fit.parts[0].model.k *= 1.02;
    hot.fit.parts[0].model.vt = 0.45;
    hot.fit.temperature = -40.0;
    EXPECT_TRUE(report::fittedCrossings(cold, hot).empty());
}
