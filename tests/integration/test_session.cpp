// Looped points against sessions of one point
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "char/arc_deck.h"
#include "char/measure.h"
#include "kit/kit.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

TEST(Session, LoopedPointsMatchSinglePointSessions) {
    auto kit = testing_support::openKit();
    auto cell = testing_support::nand3(kit);
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    auto header = testing_support::shippedHeader(kit, corner.name);

    // Three points that differ in slew, load and window, B and C high
    std::vector<characterise::ArcDeckPoint> points;
    for (auto [slew, load] : {std::pair{0.0186e-9, 1e-15}, std::pair{2.5074e-9, 0.3e-12}, std::pair{0.174e-9, 39e-15}}) {
        auto one = testing_support::onePoint(header, slew, load, 0b110, true);
        points.push_back(one.front());
    }

    std::string root = testing_support::runFolder("session_loop");
    auto looped = spice::runSession(kit, root + "/looped", characterise::arcSession(cell, 0, corner, header, points, "looped"));
    ASSERT_TRUE(looped.ok) << looped.message;
    for (std::size_t p = 0; p < points.size(); ++p) {
        auto single = spice::runSession(kit, root + "/single",
                                        characterise::arcSession(cell, 0, corner, header, {points[p]}, "single"));
        ASSERT_TRUE(single.ok) << single.message;
        ASSERT_EQ(single.points.size(), 1u);
        for (const char* field : {"d1", "s1", "d2", "s2", "q1", "q2", "rin", "rin2", "cl", "side_b", "side_c"}) {
            auto inLoop = looped.points[p].get(field);
            auto alone = single.points[0].get(field);
            ASSERT_TRUE(inLoop && alone) << field;
            EXPECT_NEAR(*inLoop, *alone, 1e-6 * std::fabs(*alone)) << "point " << p << " " << field;
        }
        std::printf("point %zu: fall delay %.4g s looped, %.4g s alone\n", p, *looped.points[p].get("d1"),
                    *single.points[0].get("d1"));
    }
}
