// Temperature set inside the session loop
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "char/arc_deck.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

// Move one line of a rendered deck, or replace it
std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << "deck has no " << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

double fallDelay(const kit::Kit& kit, const std::string& folder, const std::string& deck) {
    spice::Session session{"temperature", deck, 1};
    auto result = spice::runSession(kit, folder, session);
    EXPECT_TRUE(result.ok) << result.message;
    if (!result.ok) return NAN;
    auto delay = result.points.at(0).get("d1");
    EXPECT_TRUE(delay.has_value());
    return delay ? *delay : NAN;
}

}  // namespace

TEST(Temperature, LoopedPointMatchesDotTemp) {
    auto kit = testing_support::openKit();
    auto cell = testing_support::nand3(kit);
    // At 1.2 V this arc barely moves between -40 C and 27 C, so the test runs at 0.7 V
    kit::Corner cold{"typ_1p20V_25C", "mos_tt", 0.7, -40.0};
    auto header = testing_support::shippedHeader(kit, "typ_1p20V_25C");
    auto points = testing_support::onePoint(header, 0.0966e-9, 23.4e-15, 0b110, true);

    // Looped deck sets option temp after reset, from the point's own temperature
    std::string looped = characterise::arcSession(cell, 0, cold, header, points, "looped").deck;
    ASSERT_NE(looped.find("reset\n  option temp=$&c_temp"), std::string::npos);
    ASSERT_NE(looped.find("p_temp[0] = -40\n"), std::string::npos);

    // Separate deck states .temp -40 and sets nothing in the loop
    std::string separate = replaced(looped, "  option temp=$&c_temp\n", "");
    separate = replaced(separate, ".control\n", ".temp -40\n.control\n");

    // Hazard: option temp before reset runs at the default temperature
    std::string before = replaced(looped, "  reset\n  option temp=$&c_temp\n", "  option temp=$&c_temp\n  reset\n");

    std::string root = testing_support::runFolder("temperature");
    double loopDelay = fallDelay(kit, root + "/looped", looped);
    double dotDelay = fallDelay(kit, root + "/separate", separate);
    double hazardDelay = fallDelay(kit, root + "/before", before);
    std::printf("nand3_1 A fall at -40 C: looped %.4g s, .temp %.4g s, option before reset %.4g s\n", loopDelay,
                dotDelay, hazardDelay);

    EXPECT_NEAR(loopDelay / dotDelay, 1.0, 1e-3);
    EXPECT_GT(std::fabs(hazardDelay / dotDelay - 1.0), 0.02);
}
