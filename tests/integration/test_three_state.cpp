// Three-state buffer checks
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cell/logic.h"
#include "char/control_deck.h"
#include "char/dc.h"
#include "char/measure.h"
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

double secondsSince(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Set up ebufn_4 or a wrapper with its ports
characterise::CellSetup bufferSetup(const std::string& name) {
    characterise::CellSetup cell;
    cell.name = name;
    cell.ports = {"Z", "A", "TE_B", "VDD", "VSS"};
    cell.inputs = {"A", "TE_B"};
    cell.output = "Z";
    return cell;
}

// Hand figure of Z with the driver off.
//
// Parameters are those of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in libs.tech/ngspice/models/sg13g2_moslv_parm.lib.
// The mos_tt section of cornerMOSlv.lib sets the cjorbot, cjorsti, cjorgat, toxo and toxovo multipliers to 1.0.
// Both cards have swjunasym = 0, so the drain takes the source junction and overlap values, and swjuncap = 3, so each
// junction splits into a bottom AD, an STI edge PD - NF*WE and a gate edge NF*WE with WE = W/NF - 2*WOT
// (PSP103_module.include, JUNCAP instance block).
namespace hand {

constexpr double kEpsilonOxide = 3.9 * 8.8541878176e-12;
constexpr double kEpsilonSilicon = 11.8 * 8.8541878176e-12;
constexpr double kCharge = 1.602176634e-19;
constexpr double kThermal = 1.380649e-23 / kCharge;
constexpr double kVdd = 1.2;
constexpr double kTemperature = 25.0;

// Thresholds are assumed, not derived from the cards. The internal node follows Z only until the on device cuts off,
// net22 at 0.75 V and net24 at 0.50 V, which the operating points bear out (0.78 to 0.81 V and 0.40 to 0.52 V).
constexpr double kThresholdN = 0.45;
constexpr double kThresholdP = 0.45;
constexpr double kNet22Stop = 0.75;
constexpr double kNet24Stop = 0.50;

struct JunctionPart {
    double cjor, vbir, grading, bandgap;  // cjor*, vbir*, p*, phig* of one component
};

struct Card {
    double toxo, toxovo, lov, novo, lap, dlq, wot, dwq, lvaro, lvarl, cfrw, trj;
    JunctionPart bottom, sti, gate;
};

// lov of pre_layout = 1; cfrw is the card's value, written there as x/ng
constexpr Card kNmos{2.2404e-9, 2.2404e-9, 2.9423e-8, 3.5714e25, 2.9423e-8, -1.3721e-8, -1e-8, -1e-8, 0.0, 0.0, 2e-16,
                     21.0, {9.7636e-4, 0.70829, 0.31309, 1.1136}, {2.5279e-11, 0.79368, 0.27362, 1.3844},
                     {3.0e-11, 2.0, 0.5424, 1.16}};
constexpr Card kPmos{1.9704e-9, 1.9704e-9, 2.5254e-8, 3.104e25, 2.5254e-8, -9.5922e-8, 1.5e-8, 1.5e-8, 9.695e-8,
                     -0.03438, 1e-16, 21.0, {8.6306e-4, 0.7686, 0.3618, 1.204}, {3.1915e-11, 1.7036, 0.2548, 1.204},
                     {2.7474e-11, 1.399, 0.6475, 1.204}};

struct Side {
    double bottom, sti, gateEdge;     // m2, m, m
    double overlap, fringe, channel;  // F
};

// Split one diffusion of an ng-finger device; overlap CGOV = eps*LOV*WEcv/TOXOV, fringe CFRW*Wcv/1 um, Cch = Cox*WEcv*LEcv
Side side(const Card& card, double width, double length, int fingers, double area, double perimeter) {
    double finger = width / fingers;
    double effective = finger - 2.0 * card.wot;
    double effectiveCv = effective + card.dwq;
    double lengthCv = length + card.lvaro * (1.0 + card.lvarl * 1e-6 / length) - 2.0 * card.lap + card.dlq;
    return {area,
            perimeter - fingers * effective,
            fingers * effective,
            fingers * kEpsilonOxide / card.toxovo * card.lov * effectiveCv,
            card.cfrw * (finger + card.dwq) / 1e-6,
            fingers * kEpsilonOxide / card.toxo * effectiveCv * lengthCv};
}

// JUNCAP2 charge under reverse bias: Q = CJO*VBI/(1-P)*((1 + Vr/VBI)^(1-P) - 1), VBI and CJO moved from trj to 25 C
double junctionCharge(const JunctionPart& part, double trj, double reverse) {
    double reference = 273.15 + trj, device = 273.15 + kTemperature;
    double thermalReference = kThermal * reference, thermalDevice = kThermal * device;
    double gapReference = -7.02e-4 * reference * reference / (1108.0 + reference);
    double gapDevice = -7.02e-4 * device * device / (1108.0 + device);
    double ftd = std::pow(device / reference, 1.5) *
                 std::exp(0.5 * ((part.bandgap + gapReference) / thermalReference -
                                 (part.bandgap + gapDevice) / thermalDevice));
    double vbi = part.vbir * device / reference - 2.0 * thermalDevice * std::log(ftd);
    double cjo = part.cjor * std::pow(part.vbir / vbi, part.grading);
    double power = 1.0 - part.grading;
    return cjo * vbi / power * (std::pow(1.0 + reverse / vbi, power) - 1.0);
}

// Junction charge of one diffusion as its reverse bias moves from one level to another
double junction(const Card& card, const Side& diffusion, double from, double to) {
    double charge = 0.0;
    for (auto [part, size] : {std::pair{card.bottom, diffusion.bottom}, std::pair{card.sti, diffusion.sti},
                              std::pair{card.gate, diffusion.gateEdge}})
        charge += size * (junctionCharge(part, card.trj, to) - junctionCharge(part, card.trj, from));
    return charge;
}

// Overlap charge with the gate depleting the extension: Vox = V - psi, sqrt(psi) = (-a + sqrt(a^2 + 4V))/2
double depletedOverlap(const Card& card, double overlap, double from, double to) {
    double a = std::sqrt(2.0 * kCharge * card.novo * kEpsilonSilicon) / (kEpsilonOxide / card.toxovo);
    auto oxide = [a](double v) {
        double root = (-a + std::sqrt(a * a + 4.0 * v)) / 2.0;
        return v - root * root;
    };
    return overlap * (oxide(to) - oxide(from));
}

struct Figure {
    double drain = 0.0;  // F, drain terms of XN2 and XP3 alone
    double total = 0.0;  // F, with the channel and internal node of the device that is on
};

// Sum the charge of a full swing of Z and divide by vdd
Figure zCapacitance(bool dataHigh) {
    // XN2 and XP3 drains on Z; their sources are net22 (shared with XN3's drain) and net24 (with XP2's)
    Side nDrain = side(kNmos, 2.96e-6, 130e-9, 4, 5.624e-13, 4.48e-6);
    Side nSource = side(kNmos, 2.96e-6, 130e-9, 4, 7.844e-13, 6.56e-6);
    Side pDrain = side(kPmos, 4.48e-6, 130e-9, 4, 8.512e-13, 6.00e-6);
    Side pSource = side(kPmos, 4.48e-6, 130e-9, 4, 1.187e-12, 8.84e-6);

    // Drain junctions and fringe
    double drain = junction(kNmos, nDrain, 0.0, kVdd) + junction(kPmos, pDrain, 0.0, kVdd) +
                   (nDrain.fringe + pDrain.fringe) * kVdd;

    // Drain overlaps: net23 = !A accumulates one extension and depletes the other
    if (dataHigh)
        drain += depletedOverlap(kNmos, nDrain.overlap, 0.0, kVdd) + pDrain.overlap * kVdd;
    else
        drain += nDrain.overlap * kVdd + depletedOverlap(kPmos, pDrain.overlap, 0.0, kVdd);

    // On device: inversion charge Cch*(vdd - Vt) and the internal node up to cut-off
    double path = 0.0;
    if (dataHigh) {
        double swing = kVdd - kNet24Stop;
        path = pDrain.channel * (kVdd - kThresholdP) + junction(kPmos, pSource, 0.0, swing) +
               junction(kPmos, pDrain, 0.0, swing) + pDrain.overlap * swing +
               depletedOverlap(kPmos, pDrain.overlap, 0.0, swing) + 2.0 * pDrain.fringe * swing;
    } else {
        double swing = kNet22Stop;
        path = nDrain.channel * (kVdd - kThresholdN) + junction(kNmos, nSource, 0.0, swing) +
               junction(kNmos, nDrain, 0.0, swing) + nDrain.overlap * swing +
               depletedOverlap(kNmos, nDrain.overlap, 0.0, swing) + 2.0 * nDrain.fringe * swing;
    }
    return {drain / kVdd, (drain + path) / kVdd};
}

}  // namespace hand

// Add the case netlist after the kit's cell library
std::string withCase(const std::string& deck, const std::string& file) {
    const std::string anchor = ".include sg13g2_stdcell.spice\n";
    auto at = deck.find(anchor);
    if (at == std::string::npos) throw std::runtime_error("rendered deck has no line " + anchor);
    std::string text = deck;
    text.insert(at + anchor.size(), ".include " + std::string(CEVTQA_CASES) + "/kit/" + file + "\n");
    return text;
}

// Operating points of one cell, with an optional case netlist
characterise::DcResult operatingPoints(const kit::Kit& kit, const std::string& name, const std::string& file) {
    auto cell = bufferSetup(name);
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    auto session = characterise::dcSession(cell, corner);
    if (!file.empty()) session.deck = withCase(session.deck, file);
    auto result = spice::runSession(kit, testing_support::runFolder("floating_" + name), session);
    return characterise::readDc(cell, corner, result);
}

void printLevels(const std::string& name, const characterise::DcResult& dc) {
    std::printf("%s:", name.c_str());
    for (std::size_t v = 0; v < dc.table.outputs.size(); ++v)
        std::printf(" %zu %s %.4g A%s", v, cell::levelName(dc.table.outputs[v]), dc.heldCurrents[v],
                    v + 1 < dc.table.outputs.size() ? ";" : "\n");
}

// Disable delay compared with the gate figure at 0.3 V
constexpr double kSlew = 0.3294e-9;
constexpr int kMostDoublings = 6;
constexpr double kLowest = 0.75;
constexpr double kHighest = 1.25;
const std::string kListedMiss = "todo:disable-definition-0p3v";

bool within(double ratio) { return ratio >= kLowest && ratio <= kHighest; }

bool pendingHas(const std::string& path, const std::string& key) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        if (words >> first && first == key) return true;
    }
    return false;
}

}  // namespace

TEST(ThreeStateCapacitance, ZAgainstTheHandFigure) {
    // Read Z from the written library
    std::string path = testing_support::writtenLibrary();
    std::printf("written library %s\n", path.c_str());
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    liberty::ShippedCell written;
    try {
        written = liberty::readCell(library, header, kCell);
    } catch (const std::exception& error) {
        FAIL() << path << " holds no usable " << kCell << ", so Z's capacitance cannot be checked: " << error.what();
    }
    auto pin = std::find_if(written.pins.begin(), written.pins.end(),
                            [](const liberty::ShippedPin& p) { return p.name == "Z"; });
    ASSERT_NE(pin, written.pins.end()) << kCell << " in " << path << " has no pin Z";
    ASSERT_GT(pin->riseCapacitance, 0.0) << kCell << " Z has no rise_capacitance in " << path;
    ASSERT_GT(pin->fallCapacitance, 0.0) << kCell << " Z has no fall_capacitance in " << path;

    // Work out the hand figures of both data levels
    auto low = hand::zCapacitance(false);
    auto high = hand::zCapacitance(true);
    std::printf("hand figure: A low %.4g fF (drain terms %.4g fF), A high %.4g fF (drain terms %.4g fF)\n",
                low.total * 1e15, low.drain * 1e15, high.total * 1e15, high.drain * 1e15);

    // Each written edge is the larger over the data levels, so each meets the larger hand figure; the hand
    // model is quasi-static and gives one figure for both edges
    bool dataHigh = high.total >= low.total;
    double figure = dataHigh ? high.total : low.total;
    std::printf("written Z: rise %.4g fF (%.3f), fall %.4g fF (%.3f) against %.4g fF for A %s\n",
                pin->riseCapacitance * 1e15, pin->riseCapacitance / figure, pin->fallCapacitance * 1e15,
                pin->fallCapacitance / figure, figure * 1e15, dataHigh ? "high" : "low");

    // A factor of 2 either way falls outside
    for (auto [edge, written] : {std::pair{"rise", pin->riseCapacitance}, std::pair{"fall", pin->fallCapacitance}})
        EXPECT_NEAR(written / figure, 1.0, 0.15)
            << "Z " << edge << " capacitance " << written << " F against the hand figure " << figure << " F";
}

TEST(FloatingRule, ResistorInPlaceOfTheDisabledDriver) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    using cell::Level;

    // Run the plain cell
    auto plain = operatingPoints(kit, kCell, "");
    printLevels(kCell, plain);
    EXPECT_EQ(plain.table.outputs, (std::vector<Level>{Level::Low, Level::High, Level::Float, Level::Float}));

    // Run 50 kOhm: 12 uA at vdd/2 is above 1% of the enabled driver, so TE_B high reads driven
    auto strong = operatingPoints(kit, "three_state_pullup_50k", "three_state_pullup_50k.spice");
    printLevels("50 kOhm to VDD", strong);
    EXPECT_EQ(strong.table.outputs, (std::vector<Level>{Level::Low, Level::High, Level::High, Level::High}));

    // Run 1 MOhm: 0.6 uA is below 1%, so TE_B high floats
    auto weak = operatingPoints(kit, "three_state_pullup_1meg", "three_state_pullup_1meg.spice");
    printLevels("1 MOhm to VDD", weak);
    EXPECT_EQ(weak.table.outputs, (std::vector<Level>{Level::Low, Level::High, Level::Float, Level::Float}));

    // Check the held currents on either side of the bound
    for (const auto* dc : {&strong, &weak}) {
        double strongest = 0.0;
        for (double current : dc->heldCurrents) strongest = std::max(strongest, std::fabs(current));
        std::printf("  TE_B high over the strongest: %.4g%% and %.4g%%\n",
                    100.0 * std::fabs(dc->heldCurrents[2]) / strongest,
                    100.0 * std::fabs(dc->heldCurrents[3]) / strongest);
    }
    std::printf("%.1f s, %.2f s of ngspice CPU\n", secondsSince(start), testing_support::childSeconds() - cpu);
}

TEST(DisableDefinition, AtPointThreeVolts) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    kit::Corner corner{"typ_0p30V_25C", "mos_tt", 0.3, 25.0};
    auto header = testing_support::shippedHeader(kit, "typ_1p20V_25C");
    auto cell = bufferSetup(kCell);
    const std::size_t control = 1;
    const auto& thresholds = header.thresholds;
    double ramp = characterise::fullRamp(kSlew, thresholds.slewLowerRise, thresholds.slewUpperRise, header.slewDerate);

    // Start both data levels with a window for a 100 ns fall
    struct Level {
        bool dataHigh = false;
        characterise::ControlDeckPoint point;
        characterise::PointVerdict verdict;
        int doublings = 0;
        bool done = false;
    };
    std::array<Level, 2> levels;
    for (std::uint32_t side : {0u, 1u}) {
        auto& level = levels[side];
        level.dataHigh = side == 1;
        level.point.slew = kSlew;
        level.point.side = side;
        level.point.controlRises = true;
        level.point.window = characterise::windowFor(ramp, ramp, 100e-9, 25e-9, 5e-9);
    }

    // Run and double the window while the current is unsettled
    for (int round = 0; !(levels[0].done && levels[1].done); ++round) {
        std::vector<spice::Session> sessions;
        std::vector<Level*> running;
        for (auto& level : levels) {
            if (level.done) continue;
            std::string name = std::string("disable_0p30V_") + (level.dataHigh ? "high" : "low");
            sessions.push_back(characterise::disableSession(cell, control, corner, header, {level.point}, name));
            running.push_back(&level);
        }
        auto results = spice::runSessions(kit, testing_support::runFolder("disable_0p30V_" + std::to_string(round)),
                                          sessions, 2);
        for (std::size_t s = 0; s < running.size(); ++s) {
            auto& level = *running[s];
            ASSERT_TRUE(results[s].ok) << sessions[s].name << ": " << results[s].message;
            double side = level.dataHigh ? corner.vdd : 0.0;
            characterise::PlannedEdge planned{corner.vdd, 0.0, 0.0, header.slewDerate, kSlew * header.slewDerate,
                                              0.0, level.point.window.second, {{"side_a", side}}};
            level.verdict = characterise::judgeDisablePoint(results[s].points[0], planned);
            std::printf("A %s, window %.4g ns: %s\n", level.dataHigh ? "high" : "low",
                        level.point.window.second * 1e9,
                        level.verdict.status == characterise::PointStatus::Ok ? "settled"
                                                                              : level.verdict.message.c_str());
            if (level.verdict.status == characterise::PointStatus::Unsettled && level.doublings < kMostDoublings) {
                level.point.window = characterise::doubled(level.point.window, ramp, ramp);
                ++level.doublings;
            } else {
                level.done = true;
            }
        }
    }
    for (const auto& level : levels)
        ASSERT_EQ(level.verdict.status, characterise::PointStatus::Ok)
            << "A " << (level.dataHigh ? "high" : "low") << ": " << level.verdict.message;

    // Time the switching gate over the same settle time
    std::array<testing_support::GateTiming, 2> gates;
    double step = characterise::fullRamp(kSlew, header.thresholds.slewLowerRise, header.thresholds.slewUpperRise,
                                         header.slewDerate) / 100.0;
    try {
        for (auto& level : levels)
            gates[level.dataHigh] = testing_support::gateTimedDelay(
                kit, corner, header, kSlew, level.dataHigh, level.point.window.settle, step,
                testing_support::runFolder(std::string("disable_gate_0p30V_") + (level.dataHigh ? "high" : "low")));
    } catch (const std::exception& error) {
        FAIL() << error.what();
    }

    // Compare each data level with its gate
    std::array<double, 2> ratios{};
    for (const auto& level : levels) {
        const auto& gate = gates[level.dataHigh];
        double delay = level.verdict.figures.delay1;
        ratios[level.dataHigh] = delay / gate.delay;
        std::printf("%s at 0.3 V, slew %.4g ns, A %s: current-defined %.4g ns (fall %.4g ns) against %.4g ns from %s "
                    "at %.4g V (TE_B %.4g V), %.3f\n",
                    kCell.c_str(), kSlew * 1e9, level.dataHigh ? "high" : "low", delay * 1e9,
                    level.verdict.figures.slew1 * 1e9, gate.delay * 1e9, level.dataHigh ? "TE_B" : "net21",
                    gate.gateLevel, gate.switchLevel, ratios[level.dataHigh]);
        EXPECT_GE(delay, 0.0) << "A " << (level.dataHigh ? "high" : "low") << " disable delay is negative";
    }
    std::printf("%.1f s, %.2f s of ngspice CPU\n", secondsSince(start), testing_support::childSeconds() - cpu);

    // Hold the definition to the gates unless the miss is listed
    bool agree = within(ratios[0]) && within(ratios[1]);
    std::string pending = std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending";
    bool listed = pendingHas(pending, kListedMiss);
    if (listed) {
        std::printf("%s is listed in %s\n", kListedMiss.c_str(), pending.c_str());
        EXPECT_FALSE(agree) << "the disable definition now agrees with the gates within 25% at 0.3 V (" << ratios[0]
                            << ", " << ratios[1] << "), so " << kListedMiss << " must leave " << pending;
    } else {
        EXPECT_TRUE(agree) << "the disable definition misses the gates at 0.3 V (A low " << ratios[0] << ", A high "
                           << ratios[1] << ") and " << pending << " lists no " << kListedMiss;
    }
}
