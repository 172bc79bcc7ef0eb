// Figures against a hand calculation or a second simulation
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "char/arc_deck.h"
#include "char/corner.h"
#include "char/dc.h"
#include "char/measure.h"
#include "kit/kit.h"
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
                                  points[0].window.stop, {}};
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
