// Disable delay against the switching gate
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

const std::string kCell = "sg13g2_ebufn_4";

// Last slew index of the disable group, a full ramp of 4.18 ns
constexpr double kLastSlew = 2.5074e-9;
constexpr double kLowest = 0.75;
constexpr double kHighest = 1.25;

struct GateTiming {
    double switchLevel = 0.0;  // TE_B at which |I(Z)| is down to 10% of its enabled value
    double gateLevel = 0.0;    // gate of the switching device at that TE_B
    double delay = 0.0;        // TE_B's input threshold to the gate reaching gateLevel
};

bool within(double ratio) { return ratio >= kLowest && ratio <= kHighest; }

// The switching device is XN3 (gate net21) when A is low and XP2 (gate TE_B) when A is high.
// Throws std::runtime_error when ngspice fails or a measure finds no crossing.
GateTiming gateTimedDelay(const kit::Kit& kit, const kit::Corner& corner, const liberty::Header& header, double slew,
                          bool dataHigh, const std::string& folder) {
    auto ports = kit::subcircuitPorts(kit.netlist, kCell);
    if (ports != std::vector<std::string>{"Z", "A", "TE_B", "VDD", "VSS"})
        throw std::runtime_error(kCell + " ports are not Z A TE_B VDD VSS");

    // Set the ramp from the library's slew thresholds
    const auto& thresholds = header.thresholds;
    const double vdd = corner.vdd;
    const double ramp = slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    const double first = 20e-12;
    const double stop = first + ramp + 2e-9;
    const double step = std::min(1e-12, ramp / 1000.0);
    const std::string gate = dataHigh ? "v(te_b)" : "v(xdut.net21)";
    auto number = [](double value) { return spice::number(value); };

    // Write the sweep and the transient
    std::ostringstream deck;
    deck << "* " << kCell << " disable with A " << (dataHigh ? "high" : "low") << ", gate of the switching device\n"
         << ".lib cornerMOSlv.lib " << corner.models << "\n.include sg13g2_stdcell.spice\n"
         << "vdd vdd 0 " << number(vdd) << "\n"
         << "va a 0 " << number(dataHigh ? vdd : 0.0) << "\n"
         << "vte_b te_b 0 pwl(0 0 " << number(first) << " 0 " << number(first + ramp) << " " << number(vdd) << ")\n"
         << "vz z 0 " << number(vdd / 2) << "\n"
         << "xdut " << spice::portNodes(ports) << " " << kCell << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
         << "reset\noption temp=" << number(corner.temperature) << "\n"
         << "dc vte_b 0 " << number(vdd) << " 0.001\n"
         << "let current = abs(i(vz))\n"
         << "let tenth = 0.1 * current[0]\n"
         << "meas dc m_switch when current=$&tenth cross=1\n"
         << "let gate = " << gate << "\n"
         << "meas dc m_level find gate at=$&m_switch\n"
         << "set s_switch = \"$&m_switch\"\n"
         << "set s_level = \"$&m_level\"\n"
         << "reset\noption temp=" << number(corner.temperature) << "\n"
         << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << "meas tran m_input when v(te_b)=" << number(thresholds.inputRise * vdd) << " rise=1\n"
         << "meas tran m_gate when " << gate << "=$s_level " << (dataHigh ? "rise" : "fall") << "=1\n"
         << "let m_delay = m_gate - m_input\n"
         << "echo \"cevtqa point=0 switch=$s_switch level=$s_level delay=$&m_delay\"\n"
         << "quit\n.endc\n.end\n";

    // Run it and read the one line
    std::string name = std::string("disable_gate_") + (dataHigh ? "high" : "low");
    auto result = spice::runSession(kit, folder, {name, deck.str(), 1});
    if (!result.ok) throw std::runtime_error(name + ": " + result.message);
    const auto& point = result.points[0];
    GateTiming timing;
    for (auto [field, value] : {std::pair{"switch", &timing.switchLevel}, std::pair{"level", &timing.gateLevel},
                                std::pair{"delay", &timing.delay}}) {
        auto read = point.get(field);
        if (!read) throw std::runtime_error(name + " printed no " + field + " in " + result.log);
        *value = *read;
    }
    return timing;
}

}  // namespace

TEST(SecondSimulation, DisableDelayAgainstTheSwitchingGate) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    std::string path = testing_support::writtenLibrary();
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    std::printf("written library %s\n", path.c_str());

    // Time the switching gate at both data levels
    GateTiming low, high;
    try {
        low = gateTimedDelay(kit, corner, header, kLastSlew, false, testing_support::runFolder("disable_gate_low"));
        high = gateTimedDelay(kit, corner, header, kLastSlew, true, testing_support::runFolder("disable_gate_high"));
    } catch (const std::exception& error) {
        FAIL() << error.what();
    }
    std::printf("%s at slew %.5g ns: A low, net21 reaches %.4g V (TE_B %.4g V) %.4g ps after TE_B's threshold; "
                "A high, TE_B reaches %.4g V after %.4g ps\n",
                kCell.c_str(), kLastSlew * 1e9, low.gateLevel, low.switchLevel, low.delay * 1e12, high.gateLevel,
                high.delay * 1e12);
    std::printf("%.1f s, %.2f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);

    // Find Z's disable group related to TE_B
    liberty::ShippedCell written;
    std::string reason;
    try {
        written = liberty::readCell(library, header, kCell);
    } catch (const std::exception& error) {
        reason = error.what();
    }
    const liberty::ShippedTiming* group = nullptr;
    for (const auto& pin : written.pins) {
        if (pin.name != "Z") continue;
        for (const auto& timing : pin.timings)
            if (timing.timingType == "three_state_disable" && timing.relatedPin == "TE_B") group = &timing;
    }
    ASSERT_NE(group, nullptr) << path << " has no three_state_disable group of " << kCell << " Z related to TE_B"
                              << (reason.empty() ? "" : " (" + reason + ")");

    // Take the last slew and the first load
    const auto& riseTable = testing_support::timingTable(*group, "cell_rise");
    const auto& fallTable = testing_support::timingTable(*group, "cell_fall");
    for (const auto* table : {&riseTable, &fallTable}) {
        ASSERT_FALSE(table->index1.empty() || table->index2.empty());
        ASSERT_NEAR(table->index1.back() / kLastSlew, 1.0, 1e-4) << "last slew index " << table->index1.back();
    }
    double rise = riseTable.at(riseTable.index1.size() - 1, 0);
    double fall = fallTable.at(fallTable.index1.size() - 1, 0);
    std::printf("cell_rise %.4g ps against %.4g ps from net21 (%.3f); cell_fall %.4g ps against %.4g ps from TE_B "
                "(%.3f)\n",
                rise * 1e12, low.delay * 1e12, rise / low.delay, fall * 1e12, high.delay * 1e12, fall / high.delay);

    // Compare each table with its own data level
    EXPECT_TRUE(within(rise / low.delay)) << "cell_rise " << rise << " s against " << low.delay << " s";
    EXPECT_TRUE(within(fall / high.delay)) << "cell_fall " << fall << " s against " << high.delay << " s";

    // Check that a swap or a factor of 2 would be caught
    std::printf("swapped: cell_rise %.3f of the A-high figure, cell_fall %.3f of the A-low figure\n",
                rise / high.delay, fall / low.delay);
    EXPECT_FALSE(within(rise / high.delay)) << "cell_rise also fits the A-high figure";
    EXPECT_FALSE(within(fall / low.delay)) << "cell_fall also fits the A-low figure";
    for (double factor : {2.0, 0.5}) {
        EXPECT_FALSE(within(factor * rise / low.delay)) << factor << " times cell_rise still fits";
        EXPECT_FALSE(within(factor * fall / high.delay)) << factor << " times cell_fall still fits";
    }
}
