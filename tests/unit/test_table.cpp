// Bilinear interpolation and linear extrapolation on Liberty tables
#include <gtest/gtest.h>

#include <stdexcept>

#include "liberty/table.h"

using cevtqa::liberty::interpolate;
using cevtqa::liberty::Lookup;
using cevtqa::liberty::Table;

namespace {

// 3 x 3 table whose values are not a plane: every cell's four corners differ
Table grid() {
    Table t;
    t.index1 = {1.0, 2.0, 4.0};
    t.index2 = {10.0, 20.0, 50.0};
    t.values = {
        1.0, 3.0, 8.0,    // index1 = 1
        2.0, 7.0, 11.0,   // index1 = 2
        5.0, 9.0, 30.0,   // index1 = 4
    };
    return t;
}

// The bilinear formula written out for one cell of the grid
double bilinear(double xa, double xb, double ya, double yb, double vaa, double vab, double vba, double vbb,
                double x, double y) {
    const double tx = (x - xa) / (xb - xa);
    const double ty = (y - ya) / (yb - ya);
    return (1 - tx) * (1 - ty) * vaa + (1 - tx) * ty * vab + tx * (1 - ty) * vba + tx * ty * vbb;
}

}  // namespace

TEST(TableInterpolate, OffGridBothAxesInLastInterval) {
    const Table t = grid();
    // x1 = 2.6 lies at 0.3 of [2, 4] and x2 = 44 at 0.8 of [20, 50], the last interval on both axes
    // corners: (2,20) = 7, (2,50) = 11, (4,20) = 9, (4,50) = 30, all different
    const double expected = bilinear(2, 4, 20, 50, 7.0, 11.0, 9.0, 30.0, 2.6, 44.0);
    const Lookup r = interpolate(t, 2.6, 44.0);
    EXPECT_NEAR(r.value, expected, 1e-12);
    EXPECT_FALSE(r.outside);
    // hand calculation: 0.7*0.2*7 + 0.7*0.8*11 + 0.3*0.2*9 + 0.3*0.8*30 = 0.98 + 6.16 + 0.54 + 7.2 = 14.88;
    // with the fractions swapped between the axes it would be 13.88
    EXPECT_NEAR(r.value, 14.88, 1e-12);
}

TEST(TableInterpolate, OffGridFirstIntervalUnevenFractions) {
    const Table t = grid();
    // x1 = 1.25 in [1, 2], x2 = 17 in [10, 20]; corners 1, 3, 2, 7
    const double expected = bilinear(1, 2, 10, 20, 1.0, 3.0, 2.0, 7.0, 1.25, 17.0);
    const Lookup r = interpolate(t, 1.25, 17.0);
    EXPECT_DOUBLE_EQ(r.value, expected);
    EXPECT_FALSE(r.outside);
    // hand calculation: tx = 0.25, ty = 0.7 -> 0.75*0.3*1 + 0.75*0.7*3 + 0.25*0.3*2 + 0.25*0.7*7 = 3.175
    EXPECT_NEAR(r.value, 3.175, 1e-12);
}

TEST(TableInterpolate, ExactlyOnGridPoints) {
    const Table t = grid();
    for (std::size_t i = 0; i < t.index1.size(); ++i) {
        for (std::size_t j = 0; j < t.index2.size(); ++j) {
            const Lookup r = interpolate(t, t.index1[i], t.index2[j]);
            EXPECT_DOUBLE_EQ(r.value, t.at(i, j)) << "at " << i << ", " << j;
            EXPECT_FALSE(r.outside) << "at " << i << ", " << j;
        }
    }
}

TEST(TableInterpolate, OnGridLineBetweenPoints) {
    const Table t = grid();
    // x1 on the grid (2), x2 between 10 and 20: linear along index2 only
    const Lookup r = interpolate(t, 2.0, 12.5);
    EXPECT_DOUBLE_EQ(r.value, 2.0 + 0.25 * (7.0 - 2.0));
    EXPECT_FALSE(r.outside);
}

TEST(TableInterpolate, ExtrapolatesBeyondLastIndexWithLastInterval) {
    const Table t = grid();
    // x1 = 5 beyond 4, x2 = 20 on the grid: line through (2, 7) and (4, 9)
    const Lookup r = interpolate(t, 5.0, 20.0);
    EXPECT_TRUE(r.outside);
    EXPECT_DOUBLE_EQ(r.value, 7.0 + (5.0 - 2.0) / (4.0 - 2.0) * (9.0 - 7.0));  // 10
}

TEST(TableInterpolate, ExtrapolatesBelowFirstIndexWithFirstInterval) {
    const Table t = grid();
    // x2 = 4 below 10, x1 = 1 on the grid: line through (10, 1) and (20, 3)
    const Lookup r = interpolate(t, 1.0, 4.0);
    EXPECT_TRUE(r.outside);
    EXPECT_NEAR(r.value, 1.0 + (4.0 - 10.0) / (20.0 - 10.0) * (3.0 - 1.0), 1e-12);  // -0.2
}

TEST(TableInterpolate, ExtrapolatesOnBothAxes) {
    const Table t = grid();
    // beyond both ends: the bilinear formula of the last cell with fractions above 1
    const double expected = bilinear(2, 4, 20, 50, 7.0, 11.0, 9.0, 30.0, 6.0, 80.0);
    const Lookup r = interpolate(t, 6.0, 80.0);
    EXPECT_TRUE(r.outside);
    EXPECT_DOUBLE_EQ(r.value, expected);
    // tx = 2, ty = 2: (-1)(-1)7 + (-1)(2)11 + (2)(-1)9 + (2)(2)30 = 7 - 22 - 18 + 120
    EXPECT_DOUBLE_EQ(r.value, 87.0);
}

TEST(TableInterpolate, OnePointAxisIsConstant) {
    Table t;
    t.index1 = {0.5};
    t.index2 = {1.0, 3.0};
    t.values = {2.0, 6.0};
    const Lookup r = interpolate(t, 100.0, 2.0);
    EXPECT_DOUBLE_EQ(r.value, 4.0);
    EXPECT_FALSE(r.outside);  // constant along a one-point axis, nothing extrapolated
    const Lookup beyond = interpolate(t, 0.5, 4.0);
    EXPECT_DOUBLE_EQ(beyond.value, 8.0);
    EXPECT_TRUE(beyond.outside);
}

TEST(TableInterpolate, OneDimensionalTable) {
    Table t;
    t.index1 = {1.0, 2.0, 4.0};
    t.values = {10.0, 20.0, 60.0};
    EXPECT_DOUBLE_EQ(t.at(2, 0), 60.0);
    EXPECT_DOUBLE_EQ(interpolate(t, 3.0, 123.0).value, 40.0);
    EXPECT_FALSE(interpolate(t, 3.0, 123.0).outside);
    const Lookup r = interpolate(t, 5.0, 0.0);
    EXPECT_TRUE(r.outside);
    EXPECT_DOUBLE_EQ(r.value, 80.0);
}

TEST(TableInterpolate, ScalarTable) {
    Table t;
    t.values = {0.25};
    const Lookup r = interpolate(t, 7.0, -3.0);
    EXPECT_DOUBLE_EQ(r.value, 0.25);
    EXPECT_FALSE(r.outside);
}

TEST(TableInterpolate, EmptyTableThrows) {
    Table t;
    EXPECT_THROW(interpolate(t, 0.0, 0.0), std::invalid_argument);
    t.index1 = {1.0, 2.0};
    t.index2 = {1.0, 2.0};
    EXPECT_THROW(interpolate(t, 1.0, 1.0), std::invalid_argument);
}

TEST(TableInterpolate, UnsortedIndexThrows) {
    Table t = grid();
    t.index1 = {1.0, 4.0, 2.0};
    EXPECT_THROW(interpolate(t, 1.5, 15.0), std::invalid_argument);
    Table u = grid();
    u.index2 = {10.0, 10.0, 50.0};  // repeated entry: not strictly increasing
    EXPECT_THROW(interpolate(u, 1.5, 15.0), std::invalid_argument);
}

TEST(TableInterpolate, ValueCountMismatchThrows) {
    Table t = grid();
    t.values.pop_back();
    EXPECT_THROW(interpolate(t, 1.5, 15.0), std::invalid_argument);
}
