// Deck rendering
#include <gtest/gtest.h>

#include "char/dc.h"
#include "spice/deck.h"

using namespace cevtqa::spice;

TEST(Deck, RendersEveryKey) {
    EXPECT_EQ(render("x @A@ y @B_2@ z", {{"A", "1"}, {"B_2", "two"}}), "x 1 y two z");
    EXPECT_EQ(render("mail a@b.c", {}), "mail a@b.c");
}

TEST(Deck, KeyWithoutValueFails) { EXPECT_THROW(render("x @A@", {}), std::runtime_error); }

TEST(Deck, ValueWithoutKeyFails) { EXPECT_THROW(render("x", {{"A", "1"}}), std::runtime_error); }

TEST(Deck, OneValueVectorHasTwoElements) {
    EXPECT_EQ(vectorLines("p", {1.5e-12}), "let p = vector(2)\nlet p[0] = 1.5e-12\n");
    EXPECT_EQ(vectorLines("p", {1, 2, 3}), "let p = vector(3)\nlet p[0] = 1\nlet p[1] = 2\nlet p[2] = 3\n");
}

TEST(Deck, NodeNames) {
    EXPECT_EQ(nodeName("VDD"), "vdd");
    EXPECT_EQ(nodeName("VSS"), "0");
    EXPECT_EQ(nodeName("A1"), "a1");
}

TEST(Deck, TemplatesExistAndSetTemperatureAfterReset) {
    // Each point carries its own temperature, so a sweep session holds every temperature of a supply
    for (const char* name : {"arc", "dc", "enable", "disable", "charge"}) {
        std::string text = loadTemplate(name);
        auto reset = text.find("  reset\n");
        ASSERT_NE(reset, std::string::npos) << name;
        EXPECT_EQ(text.find("option temp"), text.find("  option temp=$&c_temp", reset) + 2) << name;
        EXPECT_LT(text.find("  let c_temp = p_temp[i]\n"), reset) << name;
        EXPECT_NE(text.find("set num_threads=1"), std::string::npos) << name;
        EXPECT_NE(text.find(".lib cornerMOSlv.lib @MODELS@"), std::string::npos) << name;
        EXPECT_NE(text.find(".include sg13g2_stdcell.spice"), std::string::npos) << name;
    }
    EXPECT_THROW(loadTemplate("nodeck"), std::runtime_error);
}

TEST(Deck, PointsKeepTheTemperatureSign) {
    auto corner = cevtqa::kit::cornerFromName("fast_1p32V_m40C");
    auto fields = cornerFields(corner);
    EXPECT_EQ(fields.size(), 3u);
    EXPECT_EQ(fields.at("CORNER"), "fast_1p32V_m40C");
    EXPECT_EQ(fields.at("VDD"), "1.32");
    EXPECT_EQ(fields.at("MODELS"), "mos_ff");

    // Every point of an operating-point deck runs at the corner's -40 C
    cevtqa::characterise::CellSetup cell{"sg13g2_inv_1", {"Y", "A", "VDD", "VSS"}, {"A"}, "Y", 0.0};
    std::string deck = cevtqa::characterise::dcSession(cell, corner).deck;
    EXPECT_NE(deck.find("let p_temp[0] = -40\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("let p_temp[1] = -40\n"), std::string::npos) << deck;
}
