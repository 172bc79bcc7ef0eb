// Linear k-factors
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "expect_failure.h"
#include "compare/library.h"
#include "liberty/header.h"
#include "liberty/tree.h"
#include "scaling/kfactor.h"
#include "scaling/points.h"

using namespace cevtqa;
using scaling::ArcEdge;
using scaling::EdgePoint;
using scaling::PointState;

namespace {

const std::string kCases = std::string(CEVTQA_CASES) + "/kfactor/";
const ArcEdge kArc{"kf_nand2", "A", "combinational", "rise"};

EdgePoint point(double vdd, double delay, PointState state = PointState::Ok) {
    EdgePoint p;
    p.cell = kArc.cell;
    p.related = kArc.related;
    p.kind = kArc.kind;
    p.edge = kArc.edge;
    p.models = "mos_tt";
    p.temperature = 25.0;
    p.vdd = vdd;
    p.state = state;
    p.delay = state == PointState::Ok ? delay : 0.0;
    p.slew = p.delay;
    return p;
}

// 1.65 V down to 0.90 V, with the hand figures at 1.50, 1.20 and 0.90 V, then two points below the floor
std::vector<EdgePoint> series() {
    std::vector<EdgePoint> points;
    for (double vdd : {1.65, 1.5, 1.35, 1.2, 1.05, 0.9}) {
        double delay = 100e-12 * std::pow(1.2 / vdd, 2);
        if (std::fabs(vdd - 1.5) < 1e-9) delay = 70e-12;
        if (std::fabs(vdd - 1.2) < 1e-9) delay = 100e-12;
        if (std::fabs(vdd - 0.9) < 1e-9) delay = 160e-12;
        points.push_back(point(vdd, delay));
    }
    points.push_back(point(0.75, 0.0, PointState::BelowSwingFloor));
    points.push_back(point(0.6, 0.0, PointState::BelowFunctionalFloor));
    return points;
}

std::string readAll(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

compare::Library nominal() { return compare::readLibrary(kCases + "nominal.lib", "typ_1p20V_25C", {"kf_nand2", "kf_other"}); }
compare::Library upper() { return compare::readLibrary(kCases + "upper.lib", "typ_1p50V_25C", {"kf_nand2", "kf_other"}); }

}  // namespace

TEST(KFactor, HandCalculation) {
    std::printf("k from 100 ps at 1.2 V and 70 ps at 1.5 V\n");
    double k = scaling::kFactor(100e-12, 70e-12);
    EXPECT_NEAR(k, -1.0, 1e-12);
    EXPECT_NEAR(scaling::linearDelay(100e-12, k, 0.9), 130e-12, 1e-24);
    EXPECT_NEAR(scaling::linearDelay(100e-12, k, 1.5), 70e-12, 1e-24);
    EXPECT_NEAR(scaling::linearDelay(100e-12, k, 1.2), 100e-12, 1e-24);
}

TEST(KFactor, RefusesDelaysThatAreNotPositive) {
    expectFailure([] { scaling::kFactor(0.0, 70e-12); }, "two positive delays");
    expectFailure([] { scaling::kFactor(100e-12, -1e-12); }, "two positive delays");
    expectFailure([] { scaling::kFactor(std::numeric_limits<double>::quiet_NaN(), 70e-12); }, "two positive delays");
}

TEST(KFactorSeries, PredictionAtEverySupply) {
    std::printf("series of %s %s from 1.65 V to its floor\n", kArc.cell.c_str(), kArc.related.c_str());
    auto points = series();
    auto arcs = scaling::sweptArcs(points, "mos_tt", 25.0);
    ASSERT_EQ(arcs.size(), 1u);
    auto measured = scaling::measuredSeries(points, arcs.front(), "mos_tt", 25.0);
    ASSERT_EQ(measured.supplies.size(), 6u);
    EXPECT_NEAR(measured.supplies.front(), 1.65, 1e-12);
    EXPECT_NEAR(measured.supplies.back(), 0.9, 1e-12);

    // Measured k is -1.0 /V; the shipped one here is -0.5 /V
    scaling::ShippedFactor shipped;
    shipped.k = -0.5;
    auto study = scaling::studyArc(measured, shipped);
    EXPECT_NEAR(study.measuredK, -1.0, 1e-12);
    const auto& low = study.supplies.back();
    EXPECT_NEAR(low.vdd, 0.9, 1e-12);
    EXPECT_NEAR(low.fromMeasured, 130.0 / 160.0, 1e-12);
    EXPECT_NEAR(low.fromShipped, 115.0 / 160.0, 1e-12);
    for (const auto& supply : study.supplies) {
        if (std::fabs(supply.vdd - 1.2) < 1e-9) {
            EXPECT_NEAR(supply.fromShipped, 1.0, 1e-12);
        }
    }
}

TEST(KFactorSeries, GarbledInputFails) {
    std::printf("missing, failed, repeated and non-positive points\n");
    auto without = [](double vdd) {
        std::vector<EdgePoint> points;
        for (const auto& p : series())
            if (std::fabs(p.vdd - vdd) > 1e-9) points.push_back(p);
        return points;
    };
    expectFailure([&] { scaling::measuredSeries(without(1.2), kArc, "mos_tt", 25.0); }, "no point at 1.200 V");
    expectFailure([&] { scaling::measuredSeries(without(1.5), kArc, "mos_tt", 25.0); }, "no point at 1.500 V");

    auto points = series();
    points[1] = point(1.5, 0.0, PointState::Failed);
    expectFailure([&] { scaling::measuredSeries(points, kArc, "mos_tt", 25.0); }, "1.500 V is failed");

    points = series();
    points[4].delay = 0.0;
    expectFailure([&] { scaling::measuredSeries(points, kArc, "mos_tt", 25.0); }, "at 1.050 V is not positive");

    points = series();
    points.push_back(point(1.2, 99e-12));
    expectFailure([&] { scaling::measuredSeries(points, kArc, "mos_tt", 25.0); }, "two points at 1.200 V");

    // Nothing ok at 1.20 V when the floor lies above it
    points.clear();
    points.push_back(point(1.5, 70e-12));
    points.push_back(point(1.2, 0.0, PointState::BelowFunctionalFloor));
    expectFailure([&] { scaling::measuredSeries(points, kArc, "mos_tt", 25.0); }, "1.200 V is below");
}

TEST(KFactorShipped, UnconditionalGroupAtTheReferencePoint) {
    std::printf("shipped k from %s and %s\n", (kCases + "nominal.lib").c_str(), (kCases + "upper.lib").c_str());
    auto low = nominal(), high = upper();

    // The upper grid differs, so its table is interpolated at the nominal reference point
    auto rise = scaling::shippedFactor(low, high, kArc, "cell_rise");
    EXPECT_NEAR(rise.slew, 0.2e-9, 1e-18);
    EXPECT_NEAR(rise.load, 0.02e-12, 1e-21);
    EXPECT_NEAR(rise.nominal, 100e-12, 1e-18);  // the when group holds twice this
    EXPECT_NEAR(rise.upper, 70e-12, 1e-18);
    EXPECT_FALSE(rise.outside);
    EXPECT_NEAR(rise.k, -1.0, 1e-6);
    EXPECT_NEAR(scaling::shippedFactor(low, high, {"kf_nand2", "A", "combinational", "fall"}, "cell_fall").k, -0.5, 1e-6);

    expectFailure([&] { scaling::shippedFactor(low, high, {"kf_nand2", "B", "combinational", "rise"}, "cell_rise"); },
                  "no combinational group of B without when");
    expectFailure([&] { scaling::shippedFactor(low, high, kArc, "cell_power"); }, "has no cell_power");
    expectFailure([&] { scaling::shippedFactor(low, high, {"kf_missing", "A", "combinational", "rise"}, "cell_rise"); },
                  "no cell kf_missing");
}

TEST(KFactorLibrary, WritesFactorsAndConditions) {
    std::printf("k library from %s\n", (kCases + "nominal.lib").c_str());
    auto low = nominal(), high = upper();
    std::vector<ArcEdge> arcs{kArc, {"kf_nand2", "A", "combinational", "fall"}};
    auto factors = scaling::shippedFactors(low, high, arcs);
    ASSERT_EQ(factors.cells.size(), 1u);
    EXPECT_NEAR(factors.cells[0].factors.cellRise, -1.0, 1e-6);
    EXPECT_NEAR(factors.cells[0].factors.cellFall, -0.5, 1e-6);
    EXPECT_NEAR(factors.cells[0].factors.riseTransition, -1.0, 1e-6);
    EXPECT_NEAR(factors.cells[0].factors.fallTransition, -0.5, 1e-6);

    // Write and read back
    const std::vector<double> supplies{1.2, 0.9, 0.5};
    std::string text = scaling::kFactorLibrary(readAll(kCases + "nominal.lib"), "nominal.lib", factors, supplies,
                                               "cevtqa kfactor --points test.csv");
    EXPECT_EQ(text.rfind("/* Generated by cevtqa: cevtqa kfactor --points test.csv", 0), 0u);
    auto library = liberty::parseText(text, "written");
    for (const char* name : {"k_volt_cell_rise", "k_volt_cell_fall", "k_volt_rise_transition", "k_volt_fall_transition"})
        EXPECT_NE(library.attribute(name), nullptr) << name;
    EXPECT_EQ(library.children("operating_conditions").size(), supplies.size() + 1);
    for (double vdd : supplies) {
        const auto* group = library.child("operating_conditions", scaling::conditionsName(vdd));
        ASSERT_NE(group, nullptr) << scaling::conditionsName(vdd);
        EXPECT_EQ(group->attribute("voltage")->values.front().text, vdd == 0.9 ? "0.9" : vdd == 0.5 ? "0.5" : "1.2");
        EXPECT_EQ(group->attribute("temperature")->values.front().text, "25");
        EXPECT_EQ(group->attribute("process")->values.front().text, "1");
    }
    EXPECT_EQ(scaling::conditionsName(0.9), "V0p900");
    EXPECT_EQ(library.attribute("default_operating_conditions")->values.front().text, "kf_nominal");
    auto header = liberty::readHeader(library, "written");
    EXPECT_EQ(header.operating.name, "kf_nominal");

    // The swept cell names its own group and the other cell keeps the library's
    const auto* cell = library.child("cell", "kf_nand2");
    ASSERT_NE(cell, nullptr);
    ASSERT_NE(cell->attribute("scaling_factors"), nullptr);
    const auto* group = library.child("scaling_factors", cell->attribute("scaling_factors")->values.front().text);
    ASSERT_NE(group, nullptr);
    EXPECT_EQ(group->attribute("k_volt_cell_rise")->values.front().text, "-1");
    EXPECT_EQ(group->attribute("k_volt_cell_fall")->values.front().text, "-0.5");
    EXPECT_EQ(library.child("cell", "kf_other")->attribute("scaling_factors"), nullptr);

    // A library that scales already is refused
    expectFailure([&] { scaling::kFactorLibrary(text, "written.lib", factors, supplies, "again"); },
                  "already has k_volt_cell_rise");
}

TEST(KFactorSta, ReadsEveryConditionAndEdge) {
    std::printf("OpenSTA path lines\n");
    auto line = [](const std::string& conditions, const std::string& input, const std::string& path) {
        return "cevtqa sta conditions=" + conditions + " input=" + input +
               " u1_Y=0.01 u2_Y=0.02 u3_Y=0.03 path=" + path + " time_scale=9.999999717180685e-10\n";
    };
    std::string good = "reading lib\n" + line("default", "rise", "0.06") + line("default", "fall", "0.06") +
                       line("V0p900", "rise", "0.078") + line("V0p900", "fall", "0.078") + "cevtqa sta done\n";
    auto delays = scaling::parseStaPath(good, {"V0p900"}, 1e-9, "good.log");
    ASSERT_EQ(delays.size(), 4u);
    EXPECT_EQ(delays[2].conditions, "V0p900");
    EXPECT_EQ(delays[2].input, "rise");
    EXPECT_NEAR(delays[2].path, 78e-12, 1e-18);
    ASSERT_EQ(delays[2].stages.size(), 3u);
    EXPECT_NEAR(delays[2].stages[1], 20e-12, 1e-18);

    // Every fault fails by name
    expectFailure([&] { scaling::parseStaPath(good, {"V0p900", "V0p500"}, 1e-9, "short.log"); }, "no rise path at V0p500");
    std::string noDone = good.substr(0, good.find("cevtqa sta done"));
    expectFailure([&] { scaling::parseStaPath(noDone, {"V0p900"}, 1e-9, "cut.log"); }, "did not finish");
    std::string garbled = good;
    garbled.replace(garbled.find("path=0.078"), 10, "path=0.07x");
    expectFailure([&] { scaling::parseStaPath(garbled, {"V0p900"}, 1e-9, "garbled.log"); }, "no number path");
    expectFailure([&] { scaling::parseStaPath(good, {"V0p900"}, 1e-12, "scale.log"); }, "time scale");
    expectFailure([&] { scaling::parseStaPath("cevtqa sta error: no row of u2/Y\n", {}, 1e-9, "error.log"); },
                  "error.log:1: error: no row of u2/Y");
    expectFailure([&] { scaling::parseStaPath(good + line("V0p900", "rise", "0.078"), {"V0p900"}, 1e-9, "twice.log"); },
                  "printed twice");
    expectFailure([&] { scaling::parseStaPath("cevtqa stax\n" + good, {"V0p900"}, 1e-9, "odd.log"); }, "unparsed line");
}
