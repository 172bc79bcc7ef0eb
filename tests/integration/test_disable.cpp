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
constexpr double kSettle = 2e-9;
constexpr double kStep = 1e-12;
// Same definition in another deck, so only the step and the window separate them
constexpr double kTransitionShare = 0.05;
constexpr double kLowest = 0.75;
constexpr double kHighest = 1.25;

bool within(double ratio) { return ratio >= kLowest && ratio <= kHighest; }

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
    testing_support::GateTiming low, high;
    try {
        low = testing_support::gateTimedDelay(kit, corner, header, kLastSlew, false, kSettle, kStep,
                                             testing_support::runFolder("disable_gate_low"));
        high = testing_support::gateTimedDelay(kit, corner, header, kLastSlew, true, kSettle, kStep,
                                              testing_support::runFolder("disable_gate_high"));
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

    // Check the disable transitions against the current's fall time of the same decks, apart from the derate
    double riseTransition = testing_support::timingTable(*group, "rise_transition").at(riseTable.index1.size() - 1, 0);
    double fallTransition = testing_support::timingTable(*group, "fall_transition").at(fallTable.index1.size() - 1, 0);
    double lowFall = low.currentFall / header.slewDerate, highFall = high.currentFall / header.slewDerate;
    std::printf("rise_transition %.4g ps against %.4g ps (A low), fall_transition %.4g ps against %.4g ps (A high)\n",
                riseTransition * 1e12, lowFall * 1e12, fallTransition * 1e12, highFall * 1e12);
    EXPECT_NEAR(riseTransition / lowFall, 1.0, kTransitionShare) << "rise_transition against the A-low current";
    EXPECT_NEAR(fallTransition / highFall, 1.0, kTransitionShare) << "fall_transition against the A-high current";
    EXPECT_GT(std::fabs(riseTransition / highFall - 1.0), kTransitionShare) << "rise_transition also fits A high";
    EXPECT_GT(std::fabs(fallTransition / lowFall - 1.0), kTransitionShare) << "fall_transition also fits A low";
}
