// Disable delay against the switching gate
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "sg13g2_ebufn_4";
const std::string kListedMiss = "todo:disable-second-simulation-corners";
const std::string kSwapMiss = "todo:disable-swap-one-side";

constexpr double kSettle = 2e-9;
constexpr double kStep = 1e-12;
// Same definition in another deck, so only the step and the window separate them
constexpr double kTransitionShare = 0.05;
constexpr double kLowest = 0.75;
constexpr double kHighest = 1.25;

bool within(double ratio) { return ratio >= kLowest && ratio <= kHighest; }

// Line of the pending list that starts with key, empty when there is none
std::string pendingRow(const std::string& key) {
    std::string path = std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending";
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string first;
        if (words >> first && first == key) return line;
    }
    return "";
}

class DisableDelayAgainstTheSwitchingGate : public testing::TestWithParam<std::string> {};

}  // namespace

TEST_P(DisableDelayAgainstTheSwitchingGate, LastSlew) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    const std::string cornerName = GetParam();
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName(cornerName);

    // Read the corner's own written library, which must exist
    std::string path = cornerName == "typ_1p20V_25C" ? testing_support::writtenLibrary()
                                                     : testing_support::writtenLibrary(cornerName);
    std::printf("%s: written library %s\n", cornerName.c_str(), path.c_str());
    ASSERT_TRUE(fs::is_regular_file(path)) << "no written library of " << cornerName << " at " << path;
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    ASSERT_DOUBLE_EQ(header.nomVoltage, corner.vdd) << path << " is not a library of " << cornerName;
    ASSERT_DOUBLE_EQ(header.nomTemperature, corner.temperature) << path << " is not a library of " << cornerName;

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

    // Take the last slew and the first load of each table
    const auto& riseTable = testing_support::timingTable(*group, "cell_rise");
    const auto& fallTable = testing_support::timingTable(*group, "cell_fall");
    for (const auto* table : {&riseTable, &fallTable}) ASSERT_FALSE(table->index1.empty() || table->index2.empty());
    const double lastSlew = riseTable.index1.back();
    ASSERT_EQ(fallTable.index1.back(), lastSlew) << "cell_rise and cell_fall end at different slews";
    const std::size_t row = riseTable.index1.size() - 1;
    double rise = riseTable.at(row, 0);
    double fall = fallTable.at(fallTable.index1.size() - 1, 0);
    std::printf("%s: last slew %.5g ns, cell_rise %.4g ps, cell_fall %.4g ps\n", cornerName.c_str(), lastSlew * 1e9,
                rise * 1e12, fall * 1e12);

    // Time the switching gate and the inner node at both data levels
    testing_support::GateTiming low, high;
    try {
        low = testing_support::gateTimedDelay(kit, corner, header, lastSlew, false, kSettle, kStep,
                                             testing_support::runFolder("disable_gate_" + cornerName + "_low"));
        high = testing_support::gateTimedDelay(kit, corner, header, lastSlew, true, kSettle, kStep,
                                              testing_support::runFolder("disable_gate_" + cornerName + "_high"));
    } catch (const std::exception& error) {
        FAIL() << error.what();
    }
    std::printf("%s: A low, net21 reaches %.4g V (TE_B %.4g V) after %.4g ps, net22 reaches %.4g V after %.4g ps\n",
                cornerName.c_str(), low.gateLevel, low.switchLevel, low.delay * 1e12, low.innerLevel,
                low.innerDelay * 1e12);
    std::printf("%s: A high, TE_B reaches %.4g V after %.4g ps, net24 reaches %.4g V after %.4g ps\n",
                cornerName.c_str(), high.gateLevel, high.delay * 1e12, high.innerLevel, high.innerDelay * 1e12);
    std::printf("%s: %.1f s, %.2f s of ngspice CPU\n", cornerName.c_str(),
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);

    // Compare each table with the later timing of its own data level
    double riseRatio = rise / low.reference(), fallRatio = fall / high.reference();
    std::printf("%s: cell_rise %.4g ps against %.4g ps (%.3f), cell_fall %.4g ps against %.4g ps (%.3f)\n",
                cornerName.c_str(), rise * 1e12, low.reference() * 1e12, riseRatio, fall * 1e12,
                high.reference() * 1e12, fallRatio);
    bool agree = within(riseRatio) && within(fallRatio);
    std::string listedRow = pendingRow(kListedMiss);
    if (listedRow.find(cornerName) != std::string::npos) {
        std::printf("%s: %s names this corner\n", cornerName.c_str(), kListedMiss.c_str());
        EXPECT_FALSE(agree) << cornerName << " now agrees within 25% (cell_rise " << riseRatio << ", cell_fall "
                            << fallRatio << "), so " << kListedMiss << " must no longer name it";
    } else {
        EXPECT_TRUE(within(riseRatio)) << "cell_rise " << rise << " s against " << low.reference() << " s at "
                                       << cornerName << ", and " << kListedMiss << " does not name it";
        EXPECT_TRUE(within(fallRatio)) << "cell_fall " << fall << " s against " << high.reference() << " s at "
                                       << cornerName << ", and " << kListedMiss << " does not name it";

        // Check that a swap or a factor of 2 would be caught
        double riseSwapped = rise / high.reference(), fallSwapped = fall / low.reference();
        std::printf("%s: swapped, cell_rise %.3f of the A-high figure, cell_fall %.3f of the A-low figure\n",
                    cornerName.c_str(), riseSwapped, fallSwapped);
        // Each swapped table must fall outside; a corner where one fits is a listed miss while the other still falls out
        bool riseFits = within(riseSwapped), fallFits = within(fallSwapped);
        if (pendingRow(kSwapMiss).find(cornerName) != std::string::npos) {
            std::printf("%s: listed miss (%s): swapped cell_rise fits %s, swapped cell_fall fits %s\n", cornerName.c_str(),
                        kSwapMiss.c_str(), riseFits ? "yes" : "no", fallFits ? "yes" : "no");
            EXPECT_NE(riseFits, fallFits) << kSwapMiss << " names " << cornerName
                                          << ", where it must hold while exactly one swapped table fits";
        } else {
            EXPECT_FALSE(riseFits) << "swapped cell_rise fits the A-high figure at " << cornerName << " ("
                                   << riseSwapped << "), and " << kSwapMiss << " does not name it";
            EXPECT_FALSE(fallFits) << "swapped cell_fall fits the A-low figure at " << cornerName << " ("
                                   << fallSwapped << "), and " << kSwapMiss << " does not name it";
        }
        for (double factor : {2.0, 0.5}) {
            EXPECT_FALSE(within(factor * riseRatio)) << factor << " times cell_rise still fits";
            EXPECT_FALSE(within(factor * fallRatio)) << factor << " times cell_fall still fits";
        }
    }

    // Check the disable transitions against the current's fall time of the same decks, apart from the derate
    double riseTransition = testing_support::timingTable(*group, "rise_transition").at(row, 0);
    double fallTransition = testing_support::timingTable(*group, "fall_transition").at(fallTable.index1.size() - 1, 0);
    double lowFall = low.currentFall / header.slewDerate, highFall = high.currentFall / header.slewDerate;
    std::printf("%s: rise_transition %.4g ps against %.4g ps (%.3f, A high %.3f), fall_transition %.4g ps against "
                "%.4g ps (%.3f, A low %.3f)\n",
                cornerName.c_str(), riseTransition * 1e12, lowFall * 1e12, riseTransition / lowFall,
                riseTransition / highFall, fallTransition * 1e12, highFall * 1e12, fallTransition / highFall,
                fallTransition / lowFall);
    EXPECT_NEAR(riseTransition / lowFall, 1.0, kTransitionShare) << "rise_transition against the A-low current";
    EXPECT_NEAR(fallTransition / highFall, 1.0, kTransitionShare) << "fall_transition against the A-high current";
    EXPECT_GT(std::fabs(riseTransition / highFall - 1.0), kTransitionShare) << "rise_transition also fits A high";
    EXPECT_GT(std::fabs(fallTransition / lowFall - 1.0), kTransitionShare) << "fall_transition also fits A low";
}

INSTANTIATE_TEST_SUITE_P(SecondSimulation, DisableDelayAgainstTheSwitchingGate,
                         testing::Values("typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C",
                                         "fast_1p32V_m40C", "fast_1p65V_m40C"),
                         [](const testing::TestParamInfo<std::string>& info) { return info.param; });
