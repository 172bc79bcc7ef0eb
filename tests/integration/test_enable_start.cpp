// Start of the ebufn_4 enable transient
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

const std::string kCell = "sg13g2_ebufn_4";
const std::string kCorner = "typ_1p20V_25C";

// Sign-off's TE_B-Z~neg/rise/between point, the midpoints of the written slew and load indices with the load
// index as the capacitor
constexpr double kSlew = 2.118525e-9;
constexpr double kCapacitor = 22.08365e-15;

// Window of cevtqa's own deck at this point, with a hundredth of the written transition as the step
constexpr double kQuiet = 50e-12;
constexpr double kStep = 2.865e-12;
constexpr double kSettle = 1.15e-9;

// Sign-off's start: the cell is disabled from its operating point with Z floating, a conductance to 0 V is
// switched on and off with 31.2 ps edges, and the TE_B ramp follows 1.8 ns after the release
constexpr double kPull = 3.23720385e-4;
constexpr double kPullOn = 0.4312e-9;
constexpr double kPullOnEnd = 0.4624e-9;
constexpr double kPullOff = 1.9288e-9;
constexpr double kPullOffEnd = 1.96e-9;
constexpr double kSignoffRamp = 3.7654375e-9;

// Sign-off's step and tolerances, with abstol set to vdd times 1e-9
constexpr double kSignoffStep = 45.3087e-12;
constexpr double kSignoffMaxStep = 453.087e-12;
const std::string kSignoffTolerances = "reltol=1e-3 chgtol=1e-16 trtol=0.15";

// Sign-off's delay for the item, as the pending row prints it
constexpr double kSignoffDelay = 95.39e-12;
constexpr double kPrinted = 0.01e-12;

// Bands around the figures of this test's runs
constexpr double kOwnDelay = 107.0e-12;
constexpr double kOwnSlew = 331.5e-12;
constexpr double kOwnShare = 0.01;
constexpr double kStartShiftLow = -12.5e-12;
constexpr double kStartShiftHigh = -10.0e-12;
constexpr double kInnerShiftLow = -10.0e-12;
constexpr double kInnerShiftHigh = -8.2e-12;
constexpr double kExcessLow = 0.15;
constexpr double kExcessHigh = 0.21;
constexpr double kLeakedLow = 4e-3;
constexpr double kLeakedHigh = 7.5e-3;
constexpr double kStepShiftLow = -0.55e-12;
constexpr double kStepShiftHigh = -0.25e-12;
constexpr double kSame = 0.05e-12;
constexpr double kForcedSame = 0.1e-12;
constexpr double kSettledLevel = 1e-3;

// How one transient is run
struct Transient {
    bool gear = false;
    bool signoffStep = false;
    double rampStart = kQuiet;
    std::vector<std::string> alter;
};

std::string number(double value) { return spice::number(value); }

// Control lines of one transient and its point line
std::string transient(int point, const Transient& run, const liberty::Header& header, const kit::Corner& corner) {
    const auto& t = header.thresholds;
    const double vdd = corner.vdd;
    const double ramp = characterise::fullRamp(kSlew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
    const double stop = run.rampStart + ramp + kSettle;
    const std::string after = " td=" + number(run.rampStart);

    std::ostringstream lines;
    lines << "\n* point " << point << "\n";
    for (const auto& line : run.alter) lines << line << "\n";
    lines << "alterparam ta = " << number(run.rampStart) << "\n"
          << "reset\noption temp=" << number(corner.temperature) << "\n";
    if (run.gear) lines << "option method=gear\n";
    if (run.signoffStep)
        lines << "option " << kSignoffTolerances << " abstol=" << number(1e-9 * vdd) << "\n"
              << "tran " << number(kSignoffStep) << " " << number(stop) << " 0 " << number(kSignoffMaxStep) << "\n";
    else
        lines << "tran " << number(kStep) << " " << number(stop) << " 0 " << number(kStep) << "\n";
    lines << "meas tran m_delay trig v(te_b) val=" << number(t.inputFall * vdd) << after << " fall=1 targ v(z) val="
          << number(t.outputRise * vdd) << after << " rise=1\n"
          << "meas tran m_slew trig v(z) val=" << number(t.slewLowerRise * vdd) << after << " rise=1 targ v(z) val="
          << number(t.slewUpperRise * vdd) << after << " rise=1\n"
          << "meas tran m_inner find v(xdut.net24) at=" << number(run.rampStart) << "\n"
          << "meas tran m_first find v(z) at=" << number(run.rampStart) << "\n"
          << "let m_settled = v(xdut.net24)[0]\n"
          << "let m_last = v(z)[length(v(z)) - 1]\n"
          << "echo \"cevtqa point=" << point
          << " delay=$&m_delay slew=$&m_slew inner=$&m_inner first=$&m_first settled=$&m_settled last=$&m_last\"\n"
          << "destroy all\n";
    return lines.str();
}

// Deck of one start with its transients
spice::Session startSession(const std::string& name, const std::string& title, const std::string& start,
                            const std::string& params, const std::vector<Transient>& runs, const liberty::Header& header,
                            const kit::Corner& corner) {
    const auto& t = header.thresholds;
    const double ramp = characterise::fullRamp(kSlew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
    std::ostringstream deck;
    deck << "* " << kCell << " TE_B-Z enable " << title << "\n"
         << ".param vdd=" << number(corner.vdd) << " ta=" << number(kQuiet) << " ramp=" << number(ramp)
         << " cz=" << number(kCapacitor) << params << "\n"
         << ".lib cornerMOSlv.lib " << corner.models << "\n"
         << ".include sg13g2_stdcell.spice\n\n"
         << "vdd vdd 0 {vdd}\n"
         << "va a 0 {vdd}\n"
         << "vte te_b 0 pwl(0 {vdd} {ta} {vdd} {ta+ramp} 0)\n"
         << "xdut z a te_b vdd 0 " << kCell << "\n"
         << "cz z 0 {cz}\n"
         << start << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n";
    for (std::size_t k = 0; k < runs.size(); ++k) deck << transient(static_cast<int>(k), runs[k], header, corner);
    deck << "quit\n.endc\n.end\n";
    return {kCell + "_" + name, deck.str(), static_cast<int>(runs.size())};
}

// Figures of one point
struct Figures {
    double delay = 0.0;
    double slew = 0.0;
    double inner = 0.0;     // net24 at the start of the TE_B ramp
    double first = 0.0;     // Z at the start of the TE_B ramp
    double settled = 0.0;   // net24 at the operating point
};

Figures figures(const spice::SessionResult& result, int point, const std::string& label, double vdd) {
    const auto& out = result.points.at(point);
    auto delay = out.get("delay"), slew = out.get("slew"), inner = out.get("inner"), first = out.get("first");
    auto settled = out.get("settled"), last = out.get("last");
    EXPECT_TRUE(delay && slew && inner && first && settled && last) << label << " found no crossing";
    if (!(delay && slew && inner && first && settled && last)) return {};
    EXPECT_TRUE(characterise::settled(*first, 0.0, vdd)) << label << ": Z is at " << *first << " V at the ramp";
    EXPECT_TRUE(characterise::settled(*last, vdd, vdd)) << label << ": Z ends at " << *last << " V";
    Figures f{*delay, *slew, *inner, *first, *settled};
    std::printf("  %-48s delay %8.3f ps  slew %8.3f ps  net24 %.4f V  Z %.4f mV\n", label.c_str(), f.delay * 1e12,
                f.slew * 1e12, f.inner, f.first * 1e3);
    return f;
}

void expectBetween(double value, double low, double high, const std::string& what) {
    EXPECT_GE(value, low) << what;
    EXPECT_LE(value, high) << what;
}

}  // namespace

TEST(EnableStart, HeldNetAgainstSignoffRelease) {
    auto wall = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();

    // Take the corner and its thresholds
    auto kit = testing_support::openKit();
    auto corner = kit::cornerFromName(kCorner);
    auto header = testing_support::shippedHeader(kit, kCorner);
    auto ports = kit::subcircuitPorts(kit.netlist, kCell);
    ASSERT_EQ(ports, (std::vector<std::string>{"Z", "A", "TE_B", "VDD", "VSS"})) << kCell << " ports changed";
    const double vdd = corner.vdd;
    std::printf("%s at %s, slew %.6g ns, capacitor %.6g fF\n", kCell.c_str(), kCorner.c_str(), kSlew * 1e9,
                kCapacitor * 1e15);

    // Render cevtqa's start and sign-off's start
    std::vector<Transient> own(3);
    own[1].gear = true;
    own[2].gear = true;
    own[2].signoffStep = true;

    const std::string pull = "vpull pull 0 pwl(0 {gstart} " + number(kPullOn) + " {gstart} " + number(kPullOnEnd) +
                             " {g} " + number(kPullOff) + " {g} " + number(kPullOffEnd) + " 0)\nbpull z 0 i=v(pull)*v(z)";
    std::vector<Transient> released(3);
    for (auto& run : released) run.rampStart = kSignoffRamp;
    released[1].gear = true;
    released[1].signoffStep = true;
    released[2].alter = {"alterparam gstart = " + number(kPull)};

    std::vector<spice::Session> sessions = {
        startSession("enable_ic", "from .ic", ".ic v(z)=0", "", own, header, corner),
        startSession("enable_pull", "after a pull to 0 V", pull, " g=" + number(kPull) + " gstart=0", released, header,
                     corner)};

    // Run both starts
    std::printf("running %zu decks\n", sessions.size());
    std::fflush(stdout);
    auto results = spice::runSessions(kit, testing_support::runFolder("enable_start"), sessions, 2);
    for (const auto& result : results) ASSERT_TRUE(result.ok) << result.message;

    Figures base = figures(results[0], 0, "cevtqa start (.ic), trap", vdd);
    Figures gear = figures(results[0], 1, "cevtqa start, gear", vdd);
    Figures coarse = figures(results[0], 2, "cevtqa start, gear, sign-off step", vdd);
    Figures signoffStart = figures(results[1], 0, "sign-off start, trap", vdd);
    Figures signoffDeck = figures(results[1], 1, "sign-off start, gear, sign-off step", vdd);
    Figures bus = figures(results[1], 2, "Z held from the operating point, trap", vdd);
    if (HasFailure()) return;

    // Force net24 and Z to sign-off's levels at the ramp
    std::vector<Transient> forced(2);
    forced[0].alter = {"alterparam inner = " + number(signoffStart.inner), "alterparam zic = 0"};
    forced[1].alter = {"alterparam inner = " + number(signoffStart.inner),
                       "alterparam zic = " + number(signoffStart.first)};
    auto forcedSession = startSession("enable_forced", "from .ic with net24 forced",
                                      ".ic v(z)={zic} v(xdut.net24)={inner}", " inner=0 zic=0", forced, header, corner);
    std::printf("running the forced deck\n");
    std::fflush(stdout);
    auto forcedResult = spice::runSession(kit, testing_support::runFolder("enable_start_forced"), forcedSession);
    ASSERT_TRUE(forcedResult.ok) << forcedResult.message;
    Figures innerOnly = figures(forcedResult, 0, "cevtqa start, net24 at sign-off's level", vdd);
    Figures innerAndZ = figures(forcedResult, 1, "cevtqa start, net24 and Z at sign-off's levels", vdd);
    if (HasFailure()) return;

    // Print the shifts
    std::printf("\nshift from cevtqa's start\n");
    std::printf("  sign-off start           %8.3f ps\n", (signoffStart.delay - base.delay) * 1e12);
    std::printf("  net24 forced             %8.3f ps\n", (innerOnly.delay - base.delay) * 1e12);
    std::printf("  net24 and Z forced       %8.3f ps\n", (innerAndZ.delay - base.delay) * 1e12);
    std::printf("  Z held, then released    %8.3f ps\n", (bus.delay - base.delay) * 1e12);
    std::printf("  gear                     %8.3f ps\n", (gear.delay - base.delay) * 1e12);
    std::printf("  sign-off step, tolerances %7.3f ps\n", (coarse.delay - gear.delay) * 1e12);
    std::printf("net24 settles at %.4f V, sign-off's start leaves %.4f V\n", base.settled, signoffStart.inner);

    // Check cevtqa's own figure
    EXPECT_NEAR(base.delay, kOwnDelay, kOwnShare * kOwnDelay) << "delay from .ic";
    EXPECT_NEAR(base.slew, kOwnSlew, kOwnShare * kOwnSlew) << "slew from .ic";
    EXPECT_NEAR(base.inner, base.settled, kSettledLevel) << "net24 moves before the ramp in cevtqa's start";

    // Check the start as the cause
    expectBetween(signoffStart.delay - base.delay, kStartShiftLow, kStartShiftHigh, "shift of sign-off's start");
    expectBetween(signoffStart.inner - base.settled, kExcessLow, kExcessHigh, "net24 above its settled level");
    expectBetween(signoffStart.first, kLeakedLow, kLeakedHigh, "Z at the ramp after sign-off's release");
    expectBetween(innerOnly.delay - base.delay, kInnerShiftLow, kInnerShiftHigh, "shift of net24 alone");
    EXPECT_NEAR(innerAndZ.delay, signoffStart.delay, kForcedSame) << "net24 and Z forced against sign-off's start";

    // Check that a held net starts like .ic
    EXPECT_NEAR(bus.delay, base.delay, kSame) << "Z held from the operating point";
    EXPECT_NEAR(bus.inner, base.settled, kSettledLevel) << "net24 of the held net";

    // Check the integration method and the step
    EXPECT_NEAR(gear.delay, base.delay, kSame) << "gear";
    expectBetween(coarse.delay - gear.delay, kStepShiftLow, kStepShiftHigh, "sign-off's step and tolerances");
    EXPECT_NEAR(signoffDeck.delay, kSignoffDelay, kPrinted) << "sign-off's deck rebuilt here";

    std::printf("%.1f s, %.1f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - wall).count(),
                testing_support::childSeconds() - cpu);
}
