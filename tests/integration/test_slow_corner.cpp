// nand3_1 at the slow corner in a deck of its own
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

// A written delay within this share of the deck's own stands for it
constexpr double kSameShare = 0.005;

// Steps per output transition of the deck, ten times what the product's step rule takes
constexpr double kStepsPerTransition = 200.0;

}  // namespace

TEST(SecondSimulation, Nand3SlowCornerAgainstItsOwnDeck) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    const std::string corner = "slow_1p08V_125C";
    const std::string name = "sg13g2_nand3_1";

    // Read the written library, which must exist
    std::string path = testing_support::writtenLibrary(corner);
    std::printf("written library %s\n", path.c_str());
    ASSERT_TRUE(fs::is_regular_file(path)) << "no written library of " << corner << " at " << path;
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    ASSERT_DOUBLE_EQ(header.nomVoltage, 1.08) << path;
    ASSERT_DOUBLE_EQ(header.nomTemperature, 125.0) << path;
    auto written = liberty::readCell(library, header, name);
    ASSERT_EQ(kit::subcircuitPorts(kit.netlist, name), (std::vector<std::string>{"Y", "A", "B", "C", "VDD", "VSS"}));

    // Find the A to Y group
    const liberty::ShippedTiming* group = nullptr;
    for (const auto& pin : written.pins)
        if (pin.name == "Y")
            for (const auto& timing : pin.timings)
                if (timing.relatedPin == "A" && timing.when.empty()) group = &timing;
    ASSERT_NE(group, nullptr) << path << " has no A to Y group for " << name;

    // Take the middle slew and the middle load of the written index
    const auto& riseDelay = testing_support::timingTable(*group, "cell_rise");
    const auto& fallDelay = testing_support::timingTable(*group, "cell_fall");
    const auto& riseTransition = testing_support::timingTable(*group, "rise_transition");
    const auto& fallTransition = testing_support::timingTable(*group, "fall_transition");
    for (const auto* table : {&fallDelay, &riseTransition, &fallTransition}) {
        ASSERT_EQ(table->index1, riseDelay.index1);
        ASSERT_EQ(table->index2, riseDelay.index2);
    }
    const std::size_t row = riseDelay.index1.size() / 2, column = riseDelay.index2.size() / 2;
    const double slew = riseDelay.index1[row], load = riseDelay.index2[column];
    const std::array<double, 2> table{riseDelay.at(row, column), fallDelay.at(row, column)};

    // Set the ramps from the slew thresholds and the derate, the window and step from the written figures
    const auto& thresholds = header.thresholds;
    const double vdd = 1.08;
    const double rampUp = slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    const double rampDown = slew * header.slewDerate / (thresholds.slewUpperFall - thresholds.slewLowerFall);
    const double fastest = std::min(riseTransition.at(row, column), fallTransition.at(row, column));
    const double slowest = std::max(riseTransition.at(row, column), fallTransition.at(row, column));
    const double settle = 3.0 * std::max(table[0], table[1]) + 6.0 * slowest;
    const double step = fastest / kStepsPerTransition;
    const double first = 20e-12;
    std::printf("nand3_1 A to Y at %s, index (%zu, %zu): %.5g ps and %.5g fF; ramps %.5g and %.5g ps, step %.4g ps\n",
                corner.c_str(), row, column, slew * 1e12, load * 1e15, rampUp * 1e12, rampDown * 1e12, step * 1e12);

    // Write one deck per output edge, rising output first, each from the operating point before its edge
    auto number = [](double value) { return spice::number(value); };
    std::vector<spice::Session> sessions;
    for (bool outputRises : {true, false}) {
        const bool inputRises = !outputRises;
        const double from = inputRises ? 0.0 : vdd, ramp = inputRises ? rampUp : rampDown;
        const double in = inputRises ? thresholds.inputRise : thresholds.inputFall;
        const double out = outputRises ? thresholds.outputRise : thresholds.outputFall;
        const std::string inputEdge = inputRises ? "rise" : "fall", outputEdge = outputRises ? "rise" : "fall";

        std::ostringstream deck;
        deck << "* nand3_1 A " << (inputRises ? "rising" : "falling") << " with B and C high at " << corner
             << ", fixed step\n"
             << ".lib cornerMOSlv.lib mos_ss\n.include sg13g2_stdcell.spice\n.temp 125\n"
             << "vdd vdd 0 " << number(vdd) << "\n"
             << "va a 0 pwl(0 " << number(from) << " " << number(first) << " " << number(from) << " "
             << number(first + ramp) << " " << number(vdd - from) << ")\n"
             << "vb b 0 " << number(vdd) << "\nvc c 0 " << number(vdd) << "\n"
             << "xdut y a b c vdd 0 " << name << "\n"
             << "cload y 0 " << number(load) << "\n"
             << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
             << "tran " << number(step) << " " << number(first + ramp + settle) << " 0 " << number(step) << "\n"
             << "meas tran m_lv1 find v(y) at=" << number(first) << "\n"
             << "let m_lv2 = v(y)[length(v(y)) - 1]\n"
             << "meas tran m_delay trig v(a) val=" << number(in * vdd) << " " << inputEdge
             << "=1 targ v(y) val=" << number(out * vdd) << " " << outputEdge << "=1\n"
             << "echo \"cevtqa point=0 lv1=$&m_lv1 lv2=$&m_lv2 delay=$&m_delay\"\n"
             << "quit\n.endc\n.end\n";
        sessions.push_back({"nand3_slow_y_" + outputEdge, deck.str(), 1});
    }
    std::printf("  running %zu decks\n", sessions.size());
    auto results = spice::runSessions(kit, testing_support::runFolder("nand3_slow"), sessions, 2);

    // Read each edge, settled before and after
    std::array<double, 2> own{};
    for (std::size_t edge = 0; edge < 2; ++edge) {
        ASSERT_TRUE(results[edge].ok) << results[edge].message;
        const auto& point = results[edge].points[0];
        const double before = edge == 0 ? 0.0 : vdd;
        auto lv1 = point.get("lv1"), lv2 = point.get("lv2"), delay = point.get("delay");
        ASSERT_TRUE(lv1 && lv2) << sessions[edge].name << " printed no output level";
        ASSERT_TRUE(characterise::settled(*lv1, before, vdd)) << sessions[edge].name << " starts at " << *lv1 << " V";
        ASSERT_TRUE(characterise::settled(*lv2, vdd - before, vdd)) << sessions[edge].name << " ends at " << *lv2 << " V";
        ASSERT_TRUE(delay) << sessions[edge].name << " found no crossing";
        own[edge] = *delay;
    }

    // Compare each table entry with its own edge
    for (std::size_t edge = 0; edge < 2; ++edge) {
        const char* label = edge == 0 ? "cell_rise" : "cell_fall";
        std::printf("  %s: table %.6g ps, own deck %.6g ps, ratio %.5f\n", label, table[edge] * 1e12, own[edge] * 1e12,
                    table[edge] / own[edge]);
        EXPECT_NEAR(table[edge] / own[edge], 1.0, kSameShare) << label;
    }

    // Show that a swapped edge lies far outside the band
    std::printf("  cell_rise against the falling output %.5f, cell_fall against the rising output %.5f\n",
                table[0] / own[1], table[1] / own[0]);
    EXPECT_GT(std::fabs(own[1] / own[0] - 1.0), 4.0 * kSameShare);
    std::printf("%.0f s, %.0f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}
