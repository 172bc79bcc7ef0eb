// Session output parser
#include <gtest/gtest.h>

#include "spice/output.h"

using cevtqa::spice::OutputError;
using cevtqa::spice::parseOutput;

TEST(Output, ReadsPointsInAnyOrder) {
    auto points = parseOutput("noise\ncevtqa point=1 d1=2e-11 s1=\ncevtqa point=0 d1=1.5E-10 s1=3e-11\n", 2);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_DOUBLE_EQ(*points[0].get("d1"), 1.5e-10);
    EXPECT_DOUBLE_EQ(*points[1].get("d1"), 2e-11);
    EXPECT_FALSE(points[1].get("s1").has_value());
    EXPECT_THROW(points[0].get("q1"), OutputError);
}

TEST(Output, KeepsErrorLinesWithTheirPoint) {
    auto points = parseOutput("Error: measure d1 failed\ncevtqa point=0 d1=\n", 1);
    ASSERT_EQ(points[0].messages.size(), 1u);
    EXPECT_EQ(points[0].messages[0], "Error: measure d1 failed");
}

TEST(Output, MissingPointFails) {
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=1e-11\n", 2), OutputError);
}

TEST(Output, DuplicatedPointFails) {
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=1e-11\ncevtqa point=0 d1=1e-11\n", 1), OutputError);
}

TEST(Output, GarbledNumberFails) {
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=1.2.3e-11\n", 1), OutputError);
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=12ps\n", 1), OutputError);

    // The message names the line and the point
    try {
        parseOutput("cevtqa ready\ncevtqa point=0 d1=1\ncevtqa point=1 d1=x\n", 2);
        FAIL() << "a garbled number passed";
    } catch (const OutputError& error) {
        EXPECT_STREQ(error.what(), "line 3 (point 1): garbled number d1=x");
    }
}

TEST(Output, UnparsedLineFails) {
    EXPECT_THROW(parseOutput("cevtqa d1=1e-11\n", 1), OutputError);
    EXPECT_THROW(parseOutput("cevtqa point=0 d1\n", 1), OutputError);
    EXPECT_THROW(parseOutput("cevtqa point=0.5 d1=1\n", 1), OutputError);
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=1 d1=2\n", 1), OutputError);
}

TEST(Output, PointBeyondTheSessionFails) {
    EXPECT_THROW(parseOutput("cevtqa point=0 d1=1\ncevtqa point=1 d1=1\n", 1), OutputError);
}
