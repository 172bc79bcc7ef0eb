// Pin capacitance per side state against a second simulation
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

constexpr double kBound = 0.02;

// Share of an edge's charge that may still flow in the last half of its window. With A high and B low, net4
// floats between XP2 and XP3 and drains below threshold for nanoseconds, so B's current never quite dies out.
// A quarter of the bound keeps that tail from deciding the comparison.
constexpr double kLateShare = 0.005;

struct Capacitance {
    double rise = 0.0;
    double fall = 0.0;
};

// Rise and fall of one cell and arc pin per state, from a corner's pin_capacitance.csv
std::map<std::string, Capacitance> readArcStates(const std::string& path, const std::string& cell,
                                                 const std::string& pin) {
    std::ifstream file(path);
    EXPECT_TRUE(file) << "cannot read " << path;
    std::map<std::string, Capacitance> states;
    std::string line;
    std::getline(file, line);
    EXPECT_EQ(line, "cell,pin,source,state,rise_f,fall_f,status") << path;
    while (std::getline(file, line)) {
        std::vector<std::string> fields;
        std::stringstream stream(line);
        for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
        if (fields.size() != 7 || fields[0] != cell || fields[1] != pin || fields[2] != "arc") continue;
        EXPECT_EQ(fields[6], "ok") << line;
        if (fields[6] != "ok") continue;
        states[fields[3]] = {std::stod(fields[4]), std::stod(fields[5])};
    }
    return states;
}

}  // namespace

TEST(SecondSimulation, Xnor2PinCapacitanceInEachState) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    auto header = testing_support::shippedHeader(kit, corner.name);
    const std::string name = "sg13g2_xnor2_1";
    auto ports = kit::subcircuitPorts(kit.netlist, name);
    ASSERT_EQ(ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));

    // Read the states that characterise wrote for B
    std::string path = std::string(CEVTQA_SOURCE_DIR) + "/liberty/" + corner.name + "/run/pin_capacitance.csv";
    auto file = readArcStates(path, name, "B");
    std::printf("%s\n", path.c_str());
    ASSERT_EQ(file.size(), 2u);
    ASSERT_EQ(file.count("A"), 1u);
    ASSERT_EQ(file.count("!A"), 1u);

    // Set the ramps from the first slew and the shipped thresholds
    const auto& thresholds = header.thresholds;
    const double vdd = corner.vdd;
    const double slew = 18.6e-12, load = 1e-15;
    double rampUp = characterise::fullRamp(slew, thresholds.slewLowerRise, thresholds.slewUpperRise, header.slewDerate);
    double rampDown =
        characterise::fullRamp(slew, thresholds.slewLowerFall, thresholds.slewUpperFall, header.slewDerate);
    const double first = 20e-12, settle = 1e-9;
    double step = std::min(rampUp, rampDown) / 100.0;
    std::printf("xnor2_1 B at %.4g ps and %.4g fF: ramps %.4g and %.4g ps, step %.4g ps, %.4g ns after each ramp\n",
                slew * 1e12, load * 1e15, rampUp * 1e12, rampDown * 1e12, step * 1e12, settle * 1e9);

    // Write one deck with four transients, A low then A high, rising B before falling B
    auto number = [](double value) { return spice::number(value); };
    std::ostringstream deck;
    deck << "* xnor2_1 B charge under A low and A high at " << corner.name << "\n"
         << ".param va=0 v0=0 v1=" << number(vdd) << " ramp=" << number(rampUp) << "\n"
         << ".lib cornerMOSlv.lib " << corner.models << "\n.include sg13g2_stdcell.spice\n"
         << "vdd vdd 0 " << number(vdd) << "\n"
         << "va a 0 {va}\n"
         << "vb b 0 pwl(0 {v0} " << number(first) << " {v0} {" << number(first) << "+ramp} {v1})\n"
         << "xdut " << spice::portNodes(ports) << " " << name << "\n"
         << "cload y 0 " << number(load) << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n";
    struct Run {
        bool high;
        bool rises;
    };
    const std::array<Run, 4> runs{Run{false, true}, Run{false, false}, Run{true, true}, Run{true, false}};
    std::array<double, 4> stops{};
    for (std::size_t k = 0; k < runs.size(); ++k) {
        double ramp = runs[k].rises ? rampUp : rampDown;
        double stop = first + ramp + settle;
        stops[k] = stop;
        deck << "alterparam va=" << number(runs[k].high ? vdd : 0.0) << "\n"
             << "alterparam v0=" << number(runs[k].rises ? 0.0 : vdd) << "\n"
             << "alterparam v1=" << number(runs[k].rises ? vdd : 0.0) << "\n"
             << "alterparam ramp=" << number(ramp) << "\n"
             << "reset\noption temp=" << number(corner.temperature) << "\n"
             << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
             << "meas tran m_before find v(y) at=" << number(first) << "\n"
             << "let m_after = v(y)[length(v(y)) - 1]\n"
             << "let m_end = time[length(time) - 1]\n"
             << "meas tran m_charge integ i(vb) from=" << number(first) << " to=" << number(stop) << "\n"
             << "meas tran m_late integ i(vb) from=" << number(first + ramp + settle / 2) << " to="
             << number(stop) << "\n"
             << "echo \"cevtqa point=" << k
             << " before=$&m_before after=$&m_after end=$&m_end charge=$&m_charge late=$&m_late\"\n"
             << "destroy all\n";
    }
    deck << "quit\n.endc\n.end\n";
    auto result = spice::runSession(kit, testing_support::runFolder("xnor2_b_charge"),
                                    {"xnor2_b_charge", deck.str(), static_cast<int>(runs.size())});
    ASSERT_TRUE(result.ok) << result.message;

    // Read each edge's delivered charge over vdd, after checking that Y switched and settled
    std::map<std::string, Capacitance> simulated;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const auto& point = result.points[k];
        std::string label = std::string(runs[k].high ? "A" : "!A") + (runs[k].rises ? " rising B" : " falling B");
        auto before = point.get("before"), after = point.get("after"), end = point.get("end");
        auto charge = point.get("charge"), late = point.get("late");
        ASSERT_TRUE(before && after && end && charge && late) << label << " printed an empty field";
        bool yBefore = runs[k].high != runs[k].rises;
        ASSERT_TRUE(characterise::settled(*before, yBefore ? vdd : 0.0, vdd)) << label << ": Y at " << *before << " V";
        ASSERT_TRUE(characterise::settled(*after, yBefore ? 0.0 : vdd, vdd)) << label << ": Y ends at " << *after << " V";
        ASSERT_NEAR(*end, stops[k], 1e-3 * stops[k]) << label << " stopped short";

        // ngspice counts source current into the positive node, so delivered charge is its negative
        double delivered = -*charge;
        std::printf("  %s: delivered %.5g C, %.2f%% of it in the last half of the window, Y %.4g V to %.4g V\n",
                    label.c_str(), delivered, 100.0 * std::fabs(*late / *charge), *before, *after);
        EXPECT_LT(std::fabs(*late / *charge), kLateShare) << label << " still draws current at the stop";
        if (runs[k].rises) {
            EXPECT_GT(delivered, 0.0) << label;
            simulated[runs[k].high ? "A" : "!A"].rise = delivered / vdd;
        } else {
            EXPECT_LT(delivered, 0.0) << label;
            simulated[runs[k].high ? "A" : "!A"].fall = -delivered / vdd;
        }
    }

    // Compare each state with its own line
    for (const std::string state : {"A", "!A"}) {
        const auto& own = simulated[state];
        const auto& written = file[state];
        std::printf("  B under %s: rise %.4g fF against %.4g fF (%+.2f%%), fall %.4g fF against %.4g fF (%+.2f%%)\n",
                    state.c_str(), own.rise * 1e15, written.rise * 1e15, 100.0 * (written.rise / own.rise - 1.0),
                    own.fall * 1e15, written.fall * 1e15, 100.0 * (written.fall / own.fall - 1.0));
        EXPECT_NEAR(written.rise / own.rise, 1.0, kBound) << "rise under " << state;
        EXPECT_NEAR(written.fall / own.fall, 1.0, kBound) << "fall under " << state;
    }

    // Check that a swapped state would miss
    for (auto [state, other] : {std::pair{"A", "!A"}, std::pair{"!A", "A"}}) {
        double rise = file[other].rise / simulated[state].rise - 1.0;
        double fall = file[other].fall / simulated[state].fall - 1.0;
        std::printf("  %s's line against %s: rise %+.2f%%, fall %+.2f%%\n", other, state, 100.0 * rise,
                    100.0 * fall);
        EXPECT_GT(std::fabs(rise), kBound) << other << "'s rise against " << state;
        EXPECT_GT(std::fabs(fall), kBound) << other << "'s fall against " << state;
    }
    std::printf("%.1f s, %.1f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}
