// OpenSTA's k-factor scaling on the written library
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "compare/library.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/tree.h"
#include "spice/session.h"
#include "scaling/kfactor.h"
#include "support.h"

using namespace cevtqa;

namespace {

// OpenSTA prints 8 decimals of a nanosecond, so a 45 ps stage is good to about 1e-6
constexpr double kShare = 1e-3;
constexpr double kLowSupply = 0.9;

std::string readAll(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

const scaling::PathDelays& find(const std::vector<scaling::PathDelays>& delays, const std::string& conditions,
                                const std::string& input) {
    for (const auto& item : delays)
        if (item.conditions == conditions && item.input == input) return item;
    throw std::runtime_error("no " + input + " path at " + conditions);
}

}  // namespace

TEST(KFactorOpenSta, InverterStageScalesByItsOwnFactor) {
    auto start = std::chrono::steady_clock::now();
    auto kit = testing_support::openKit();
    std::string folder = testing_support::runFolder("kfactor");

    // Factors of the path's cells from the shipped corners
    const std::vector<std::string> cells{"sg13g2_inv_8", "sg13g2_nand3_1"};
    auto nominal = compare::readLibrary(kit.shippedLiberty("typ_1p20V_25C"), "typ_1p20V_25C", cells);
    auto upper = compare::readLibrary(kit.shippedLiberty("typ_1p50V_25C"), "typ_1p50V_25C", cells);
    std::vector<scaling::ArcEdge> arcs;
    for (const auto& [cell, related] : std::vector<std::pair<std::string, std::string>>{
             {"sg13g2_inv_8", "A"}, {"sg13g2_nand3_1", "A"}, {"sg13g2_nand3_1", "B"}, {"sg13g2_nand3_1", "C"}})
        for (const char* edge : {"rise", "fall"}) arcs.push_back({cell, related, "combinational", edge});
    auto factors = scaling::shippedFactors(nominal, upper, arcs);
    const scaling::VoltFactors* inverter = nullptr;
    for (const auto& cell : factors.cells)
        if (cell.cell == "sg13g2_inv_8") inverter = &cell.factors;
    ASSERT_NE(inverter, nullptr);
    std::printf("inv_8 k_volt_cell_rise %.4f /V, k_volt_cell_fall %.4f /V; library %.4f and %.4f /V\n",
                inverter->cellRise, inverter->cellFall, factors.library.cellRise, factors.library.cellFall);

    // Write the library as cevtqa kfactor does
    std::string source = testing_support::writtenLibrary();
    std::string library = folder + "/kfactor.lib";
    std::ofstream(library) << scaling::kFactorLibrary(readAll(source), source, factors, {1.2, kLowSupply, 0.5},
                                                      "integration test KFactorSta");
    auto header = liberty::readHeader(liberty::parseFile(library), library);
    std::printf("wrote %s from %s, nominal conditions %s\n", library.c_str(), source.c_str(),
                header.operating.name.c_str());

    // Time the path at the nominal conditions and at 0.9 V
    auto reference = scaling::shippedFactor(nominal, upper, {"sg13g2_inv_8", "A", "combinational", "fall"}, "cell_fall");
    std::string low = scaling::conditionsName(kLowSupply);
    std::vector<scaling::PathDelays> delays;
    try {
        delays = scaling::timePathInSta(library, header, {header.operating.name, low}, reference.slew, reference.load,
                                        folder);
    } catch (const std::exception& error) {
        FAIL() << error.what();
    }

    // The first inv_8 sees the set input transition and a fixed pin load, so its delay scales by k alone
    for (const char* input : {"rise", "fall"}) {
        const auto& before = find(delays, "default", input);
        const auto& at = find(delays, header.operating.name, input);
        const auto& scaled = find(delays, low, input);
        double k = std::string(input) == "rise" ? inverter->cellFall : inverter->cellRise;
        double expected = at.stages[0] * (1.0 + k * (kLowSupply - scaling::kNominalSupply));
        std::printf("%s input: inv_8 %.3f ps at %s, %.3f ps at %s, hand figure %.3f ps (k %.4f /V)\n", input,
                    at.stages[0] * 1e12, header.operating.name.c_str(), scaled.stages[0] * 1e12, low.c_str(),
                    expected * 1e12, k);
        EXPECT_NEAR(before.stages[0], at.stages[0], 1e-15) << "the default conditions are not the nominal ones";
        EXPECT_NEAR(scaled.stages[0] / expected, 1.0, kShare);
        EXPECT_GT(scaled.stages[0], at.stages[0]) << "a lower supply must slow the stage";
        EXPECT_GT(scaled.path, at.path);
    }
    std::printf("%.1f s\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
}

// The path's ngspice delays at 1.20 V against a deck of the test's own with .temp and .meas
TEST(KFactorPath, NgspiceAgainstOwnDeck) {
    const double vdd = 1.2;
    auto kit = testing_support::openKit();
    std::string folder = testing_support::runFolder("kfactor_path");
    const std::vector<std::string> cells{"sg13g2_inv_8", "sg13g2_nand3_1"};
    auto nominal = compare::readLibrary(kit.shippedLiberty("typ_1p20V_25C"), "typ_1p20V_25C", cells);
    auto upper = compare::readLibrary(kit.shippedLiberty("typ_1p50V_25C"), "typ_1p50V_25C", cells);
    auto reference = scaling::shippedFactor(nominal, upper, {"sg13g2_inv_8", "A", "combinational", "fall"}, "cell_fall");
    auto header = testing_support::shippedHeader(kit, "typ_1p20V_25C");

    // Run the study's own path deck
    scaling::KFactorResult counts;
    auto delays = scaling::simulatePathInSpice(kit, header, reference.slew, reference.load, {vdd},
                                               {{{vdd, true}, 400e-12}, {{vdd, false}, 500e-12}}, 2, nullptr,
                                               folder + "/run", counts);
    ASSERT_EQ(delays.size(), 2u);

    // Write the same path as a plain deck: a rising then a falling input in one transient
    const auto& t = header.thresholds;
    double rampUp = reference.slew * header.slewDerate / (t.slewUpperRise - t.slewLowerRise);
    double rampDown = reference.slew * header.slewDerate / (t.slewUpperFall - t.slewLowerFall);
    double first = 1e-10, settle = 10e-9, second = first + rampUp + settle, stop = second + rampDown + settle;
    auto ports = [&](const std::string& cell, const std::map<std::string, std::string>& nodes) {
        std::string text;
        for (const auto& port : kit::subcircuitPorts(kit.netlist, cell)) text += " " + nodes.at(port);
        return text;
    };
    std::ostringstream deck;
    deck << "* inv_8, nand3_1 A and inv_8 at 1.2 V, mos_tt, 25 C\n.temp 25\n.lib cornerMOSlv.lib mos_tt\n"
         << ".include sg13g2_stdcell.spice\nvdd vdd 0 1.2\nvside side 0 1.2\n"
         << "va a 0 pwl(0 0 " << first << " 0 " << first + rampUp << " 1.2 " << second << " 1.2 " << second + rampDown
         << " 0)\n"
         << "x1" << ports("sg13g2_inv_8", {{"A", "a"}, {"Y", "n1"}, {"VDD", "vdd"}, {"VSS", "0"}}) << " sg13g2_inv_8\n"
         << "x2"
         << ports("sg13g2_nand3_1", {{"A", "n1"}, {"B", "side"}, {"C", "side"}, {"Y", "n2"}, {"VDD", "vdd"}, {"VSS", "0"}})
         << " sg13g2_nand3_1\n"
         << "x3" << ports("sg13g2_inv_8", {{"A", "n2"}, {"Y", "y"}, {"VDD", "vdd"}, {"VSS", "0"}}) << " sg13g2_inv_8\n"
         << "cload y 0 " << reference.load << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\ntran 0.5p " << stop << " 0 0.5p\n"
         << "meas tran m_rise trig v(a) val=" << t.inputRise * vdd << " rise=1 targ v(y) val=" << t.outputFall * vdd
         << " fall=1\n"
         << "meas tran m_fall trig v(a) val=" << t.inputFall * vdd << " fall=1 targ v(y) val=" << t.outputRise * vdd
         << " rise=1\n"
         << "echo \"cevtqa point=0 rise=$&m_rise fall=$&m_fall\"\nquit\n.endc\n.end\n";
    auto own = spice::runSession(kit, folder + "/own", {"kfactor_path_own", deck.str(), 1});
    ASSERT_TRUE(own.ok) << own.message;

    // Compare the path delay of each input edge
    for (const auto& path : delays) {
        ASSERT_TRUE(path.ok) << path.message;
        auto value = own.points.at(0).get(path.input);
        ASSERT_TRUE(value) << "own deck found no " << path.input << " crossing";
        std::printf("%s input: study %.2f ps, own deck %.2f ps\n", path.input.c_str(), path.path * 1e12, *value * 1e12);
        EXPECT_NEAR(path.path / *value, 1.0, 0.005) << path.input;
    }
}
