// Figures against a hand calculation or a second simulation
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "cell/logic.h"
#include "char/arc_deck.h"
#include "char/corner.h"
#include "char/dc.h"
#include "char/measure.h"
#include "expr/expr.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

TEST(SecondSimulation, Inv8PinCapacitanceAgainstGateArea) {
    auto kit = testing_support::openKit();
    auto cell = testing_support::inv8(kit);
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    auto header = testing_support::shippedHeader(kit, corner.name);

    // First slew and smallest load of the shipped table, output switching
    auto points = testing_support::onePoint(header, 18.6e-12, 1e-15, 0, true);
    auto session = characterise::arcSession(cell, 0, corner, header, points, "inv8_capacitance");
    auto result = spice::runSession(kit, testing_support::runFolder("inv8_capacitance"), session);
    ASSERT_TRUE(result.ok) << result.message;
    characterise::Planned planned{corner.vdd, true, header.slewDerate, 18.6e-12 * header.slewDerate, 1e-15,
                                  points[0].window.stop, {}, points[0].window.second};
    auto verdict = characterise::judgeArcPoint(result.points[0], planned);
    ASSERT_EQ(verdict.status, characterise::PointStatus::Ok) << verdict.message;
    double rise = verdict.figures.charge1 / corner.vdd;
    double fall = -verdict.figures.charge2 / corner.vdd;

    // Gate area times oxide capacitance: tox 2.2404 nm (nmos) and 1.9704 nm (pmos) in mos_tt, eps_r 3.9,
    // W 5.92 um and 8.96 um, L 0.13 um: 15.41 fF/um2 * 0.7696 um2 + 17.53 fF/um2 * 1.1648 um2 = 32.3 fF
    const double epsilon = 3.9 * 8.854e-12;
    double hand = epsilon / 2.2404e-9 * 5.92e-6 * 0.13e-6 + epsilon / 1.9704e-9 * 8.96e-6 * 0.13e-6;
    std::printf("inv_8 A: rise %.4g F, fall %.4g F, gate area times Cox %.4g F\n", rise, fall, hand);

    // The channel is inverted over part of the swing only, and overlap and Miller add back;
    // a factor of 2 either way falls outside
    EXPECT_GT(rise / hand, 0.6);
    EXPECT_LT(rise / hand, 1.0);
    EXPECT_GT(fall / hand, 0.6);
    EXPECT_LT(fall / hand, 1.0);
}

TEST(SecondSimulation, Nand3LeakageAgainstSupplyCurrent) {
    auto kit = testing_support::openKit();
    auto cell = testing_support::nand3(kit);
    auto corner = kit::cornerFromName("typ_1p20V_25C");

    // Product path: every full input state
    auto session = characterise::dcSession(cell, corner);
    auto result = spice::runSession(kit, testing_support::runFolder("nand3_leakage"), session);
    auto dc = characterise::readDc(cell, corner, result);

    // Plain operating point of A=1, B=0, C=1 (vector 0b101), every source printed on its own
    std::string deck =
        "* nand3_1 leakage, plain operating point\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp 25\n"
        "vdd vdd 0 1.2\nva a 0 1.2\nvb b 0 0\nvc c 0 1.2\n"
        "xdut y a b c vdd 0 sg13g2_nand3_1\n"
        ".control\nset num_threads=1\necho \"cevtqa ready\"\nop\n"
        "let supply = -1.2 * i(vdd)\nlet inputs = -1.2 * (i(va) + i(vc))\n"
        "echo \"cevtqa point=0 supply=$&supply inputs=$&inputs\"\nquit\n.endc\n.end\n";
    auto plain = spice::runSession(kit, testing_support::runFolder("nand3_plain"), {"plain", deck, 1});
    ASSERT_TRUE(plain.ok) << plain.message;
    double supply = *plain.points[0].get("supply");
    double inputs = *plain.points[0].get("inputs");
    std::printf("nand3_1 A&!B&C leakage: every source %.4g W; plain deck: supply %.4g W, inputs %.4g W\n",
                dc.leakage[0b101], supply, inputs);

    // Input gates draw a third of the total at this state, so both parts are checked
    EXPECT_GT(supply, 0.0);
    EXPECT_GT(inputs, 0.0);
    EXPECT_NEAR(dc.leakage[0b101] / (supply + inputs), 1.0, 0.01);
    EXPECT_GT(dc.leakage[0b101] / supply, 1.2);
}

TEST(StoppedCorner, LeavesNoLibrary) {
    // An old library of the corner stands before the run
    std::string root = testing_support::runFolder("stopped_corner");
    fs::create_directories(root + "/lib/typ_1p20V_25C/cells");
    std::ofstream(root + "/lib/typ_1p20V_25C/cevtqa_typ_1p20V_25C.lib") << "library (old) { }\n";

    // The shipped header states 0.0012 V, which the corner's name contradicts
    characterise::Options options;
    options.corner = "typ_1p20V_25C";
    options.cells = {"sg13g2_inv_8"};
    options.libRoot = root + "/lib";
    options.runRoot = root + "/run";
    options.shippedLiberty = std::string(CEVTQA_CASES) + "/liberty/corner_mv_wrong.lib";
    EXPECT_THROW(characterise::characteriseCorner(options), std::exception);
    EXPECT_FALSE(fs::exists(root + "/lib/typ_1p20V_25C"));
}

namespace {

// A written value within this share of a simulated one stands for it
constexpr double kSameShare = 0.005;
constexpr double kLeastOfSlowest = 0.99;

struct EdgeFigures {
    double delay = 0.0;
    double transition = 0.0;
};

// State whose delay lies nearest the written one, as a ratio
std::size_t nearestState(double written, const std::vector<EdgeFigures>& states) {
    std::size_t nearest = 0;
    for (std::size_t s = 1; s < states.size(); ++s)
        if (std::fabs(written / states[s].delay - 1.0) < std::fabs(written / states[nearest].delay - 1.0)) nearest = s;
    return nearest;
}

double largestDelay(const std::vector<EdgeFigures>& states) {
    double largest = 0.0;
    for (const auto& state : states) largest = std::max(largest, state.delay);
    return largest;
}

double smallestDelay(const std::vector<EdgeFigures>& states) {
    double smallest = states.front().delay;
    for (const auto& state : states) smallest = std::min(smallest, state.delay);
    return smallest;
}

double largestTransition(const std::vector<EdgeFigures>& states) {
    double largest = 0.0;
    for (const auto& state : states) largest = std::max(largest, state.transition);
    return largest;
}

double transitionSpread(const std::vector<EdgeFigures>& states) {
    double smallest = states.front().transition;
    for (const auto& state : states) smallest = std::min(smallest, state.transition);
    return largestTransition(states) / smallest;
}

bool transitionFits(double written, double matched, const std::vector<EdgeFigures>& states) {
    return std::fabs(written / matched - 1.0) <= kSameShare ||
           std::fabs(written / largestTransition(states) - 1.0) <= kSameShare;
}

}  // namespace

TEST(SecondSimulation, Mux4S0UnderOneWhenState) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    std::string path = testing_support::writtenLibrary();
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    std::printf("written library %s\n", path.c_str());
    const std::string name = "sg13g2_mux4_1";
    auto written = liberty::readCell(library, header, name);
    auto setup = testing_support::cellSetup(kit, library, name);
    ASSERT_EQ(setup.ports, (std::vector<std::string>{"X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"}));
    const auto& inputs = setup.inputs;

    // Find the S0 group whose when equals the one under test
    auto when = expr::parse("(!A0 * A1 * !S1)", "test when");
    const std::uint32_t vectors = 1u << inputs.size();
    const liberty::ShippedPin* output = nullptr;
    const liberty::ShippedTiming* group = nullptr;
    for (const auto& pin : written.pins) {
        if (pin.name != setup.output) continue;
        output = &pin;
        for (const auto& timing : pin.timings) {
            if (timing.relatedPin != "S0" || timing.when.empty()) continue;
            auto other = expr::parse(timing.when, name + " S0 when");
            bool same = true;
            for (std::uint32_t v = 0; v < vectors && same; ++v)
                same = other.evaluate(inputs, v) == when.evaluate(inputs, v);
            if (same) group = &timing;
        }
    }
    ASSERT_NE(output, nullptr);
    ASSERT_NE(group, nullptr) << path << " has no S0 group when " << when.text();
    auto function = expr::parse(output->function, name + " function");

    // Take the 4th slew and the 4th load of the group's index, or the nearest
    const auto& riseDelay = testing_support::timingTable(*group, "cell_rise");
    const auto& riseTransition = testing_support::timingTable(*group, "rise_transition");
    const auto& fallDelay = testing_support::timingTable(*group, "cell_fall");
    const auto& fallTransition = testing_support::timingTable(*group, "fall_transition");
    std::size_t row = std::min<std::size_t>(3, riseDelay.index1.size() - 1);
    std::size_t column = std::min<std::size_t>(3, riseDelay.index2.size() - 1);
    double slew = riseDelay.index1[row], load = riseDelay.index2[column];
    for (const auto* table : {&riseTransition, &fallDelay, &fallTransition}) {
        ASSERT_EQ(table->index1, riseDelay.index1);
        ASSERT_EQ(table->index2, riseDelay.index2);
    }
    std::array<EdgeFigures, 2> table{EdgeFigures{riseDelay.at(row, column), riseTransition.at(row, column)},
                                     EdgeFigures{fallDelay.at(row, column), fallTransition.at(row, column)}};

    // List the full states that the when allows
    std::size_t select = std::find(inputs.begin(), inputs.end(), "S0") - inputs.begin();
    ASSERT_LT(select, inputs.size());
    std::vector<std::uint32_t> states;
    for (std::uint32_t v = 0; v < vectors; ++v)
        if (!((v >> select) & 1u) && when.evaluate(inputs, v)) states.push_back(v);
    ASSERT_EQ(states.size(), 4u);
    auto sideName = [&](std::uint32_t v) { return cell::sideExpression(inputs, {select, v, cell::Sense::Positive}); };

    // Set the time scale from the written figures
    const auto& thresholds = header.thresholds;
    const double vdd = corner.vdd;
    double rampUp = slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    double rampDown = slew * header.slewDerate / (thresholds.slewUpperFall - thresholds.slewLowerFall);
    double settle =
        3.0 * std::max(table[0].delay, table[1].delay) + 6.0 * std::max(table[0].transition, table[1].transition);
    double step = std::min(table[0].transition, table[1].transition) / 100.0;
    double first = 20e-12;
    std::printf("mux4_1 S0 when %s at %.4g ps and %.4g fF: ramps %.4g and %.4g ps, step %.4g ps\n",
                when.text().c_str(), slew * 1e12, load * 1e15, rampUp * 1e12, rampDown * 1e12, step * 1e12);

    // Write one deck per state and input edge, each edge from the operating point before it
    auto number = [](double value) { return spice::number(value); };
    std::vector<spice::Session> sessions;
    std::vector<bool> outputRises;
    for (std::uint32_t v : states) {
        bool low = function.evaluate(inputs, v), high = function.evaluate(inputs, v | 1u << select);
        ASSERT_NE(low, high) << "state " << sideName(v) << " does not sensitize S0";
        for (bool inputRises : {true, false}) {
            bool rises = inputRises == high;
            std::string edge = rises ? "rise" : "fall";
            double from = inputRises ? 0.0 : vdd, ramp = inputRises ? rampUp : rampDown;
            double stop = first + ramp + settle;
            double in = inputRises ? thresholds.inputRise : thresholds.inputFall;
            double out = rises ? thresholds.outputRise : thresholds.outputFall;
            double lower = rises ? thresholds.slewLowerRise : thresholds.slewUpperFall;
            double upper = rises ? thresholds.slewUpperRise : thresholds.slewLowerFall;

            std::ostringstream deck;
            deck << "* mux4_1 S0 " << (inputRises ? "rising" : "falling") << " under " << sideName(v)
                 << ", fixed step\n"
                 << ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n.temp 25\n"
                 << "vdd vdd 0 " << number(vdd) << "\n"
                 << "vs0 s0 0 pwl(0 " << number(from) << " " << number(first) << " " << number(from) << " "
                 << number(first + ramp) << " " << number(vdd - from) << ")\n";
            for (std::size_t k = 0; k < inputs.size(); ++k)
                if (k != select)
                    deck << "v" << spice::nodeName(inputs[k]) << " " << spice::nodeName(inputs[k]) << " 0 "
                         << number((v >> k) & 1u ? vdd : 0.0) << "\n";
            deck << "xdut x a0 a1 a2 a3 s0 s1 vdd 0 sg13g2_mux4_1\n"
                 << "cload x 0 " << number(load) << "\n"
                 << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
                 << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
                 << "meas tran m_lv1 find v(x) at=" << number(first) << "\n"
                 << "let m_lv2 = v(x)[length(v(x)) - 1]\n"
                 << "meas tran m_delay trig v(s0) val=" << number(in * vdd) << " " << (inputRises ? "rise" : "fall")
                 << "=1 targ v(x) val=" << number(out * vdd) << " " << edge << "=1\n"
                 << "meas tran m_transition trig v(x) val=" << number(lower * vdd) << " " << edge
                 << "=1 targ v(x) val=" << number(upper * vdd) << " " << edge << "=1\n"
                 << "echo \"cevtqa point=0 lv1=$&m_lv1 lv2=$&m_lv2 delay=$&m_delay transition=$&m_transition\"\n"
                 << "quit\n.endc\n.end\n";
            sessions.push_back({"mux4_s0_" + std::to_string(v) + "_" + edge, deck.str(), 1});
            outputRises.push_back(rises);
        }
    }
    auto results = spice::runSessions(kit, testing_support::runFolder("mux4_s0"), sessions, 2);

    // Read the output edges of every state, rising output first
    std::array<std::vector<EdgeFigures>, 2> simulated;
    for (std::size_t s = 0; s < sessions.size(); ++s) {
        ASSERT_TRUE(results[s].ok) << results[s].message;
        const auto& point = results[s].points[0];
        double before = outputRises[s] ? 0.0 : vdd;
        auto lv1 = point.get("lv1"), lv2 = point.get("lv2");
        ASSERT_TRUE(lv1 && lv2) << sessions[s].name << " printed no output level";
        ASSERT_TRUE(characterise::settled(*lv1, before, vdd)) << sessions[s].name << " starts at " << *lv1 << " V";
        ASSERT_TRUE(characterise::settled(*lv2, vdd - before, vdd)) << sessions[s].name << " ends at " << *lv2 << " V";
        auto delay = point.get("delay"), transition = point.get("transition");
        ASSERT_TRUE(delay && transition) << sessions[s].name << " found no crossing";
        simulated[outputRises[s] ? 0 : 1].push_back({*delay, *transition / header.slewDerate});
    }
    for (std::size_t s = 0; s < states.size(); ++s)
        std::printf("  %s: rising X %.5g ps, transition %.5g ps; falling X %.5g ps, transition %.5g ps\n",
                    sideName(states[s]).c_str(), simulated[0][s].delay * 1e12, simulated[0][s].transition * 1e12,
                    simulated[1][s].delay * 1e12, simulated[1][s].transition * 1e12);

    for (int edge = 0; edge < 2; ++edge) {
        const char* label = edge == 0 ? "rise" : "fall";
        const auto& own = simulated[edge];
        std::size_t matched = nearestState(table[edge].delay, own);
        std::printf("  written cell_%s %.5g ps: %.4f of %s, %.4f of the slowest; %s_transition %.5g ps: %.4f of "
                    "that state's, %.4f of the largest\n",
                    label, table[edge].delay * 1e12, table[edge].delay / own[matched].delay,
                    sideName(states[matched]).c_str(), table[edge].delay / largestDelay(own),
                    label, table[edge].transition * 1e12, table[edge].transition / own[matched].transition,
                    table[edge].transition / largestTransition(own));
        EXPECT_NEAR(table[edge].delay / own[matched].delay, 1.0, kSameShare) << "cell_" << label;
        EXPECT_GE(table[edge].delay, kLeastOfSlowest * largestDelay(own)) << "cell_" << label;
        EXPECT_TRUE(transitionFits(table[edge].transition, own[matched].transition, own)) << label << "_transition";
    }

    // A written delay must lie within 0.5% of a state's and reach 0.99 of the largest, so a delay table doubled or
    // halved fails at once. Swapped tables would put the falling delays on the rising states, which the first check
    // below keeps more than 2% apart, and a transition table doubled or halved would need states whose transitions
    // spread by a factor of 2.
    double apart = std::max(smallestDelay(simulated[1]) / largestDelay(simulated[0]),
                            smallestDelay(simulated[0]) / largestDelay(simulated[1]));
    std::printf("  rising and falling delays %.4f apart; transitions spread by %.4f (rising) and %.4f (falling)\n",
                apart, transitionSpread(simulated[0]), transitionSpread(simulated[1]));
    EXPECT_GT(apart, 1.02);
    EXPECT_LT(transitionSpread(simulated[0]), 1.9);
    EXPECT_LT(transitionSpread(simulated[1]), 1.9);
    std::printf("%.0f s, %.0f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}
