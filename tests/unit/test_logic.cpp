// Cell logic tests
#include "cell/logic.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cevtqa::cell;

namespace {

bool bit(std::uint32_t vector, std::size_t index) { return (vector >> index) & 1u; }

TruthTable makeTable(const std::vector<std::string>& inputs,
                     const std::function<bool(std::uint32_t)>& function) {
    TruthTable table;
    table.inputs = inputs;
    for (std::uint32_t vector = 0; vector < (1u << inputs.size()); ++vector)
        table.outputs.push_back(function(vector) ? Level::High : Level::Low);
    return table;
}

std::vector<std::string> split(const std::string& text, const std::string& separator) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (std::size_t found; (found = text.find(separator, start)) != std::string::npos;
         start = found + separator.size())
        parts.push_back(text.substr(start, found - start));
    parts.push_back(text.substr(start));
    return parts;
}

// Evaluate a printed sum of products under one input vector
bool evaluate(const std::string& sop, const std::vector<std::string>& inputs, std::uint32_t vector) {
    if (sop == "0") return false;
    if (sop == "1") return true;
    for (std::string product : split(sop, " | ")) {
        if (product.size() > 1 && product.front() == '(' && product.back() == ')')
            product = product.substr(1, product.size() - 2);
        bool value = true;
        for (std::string literal : split(product, " & ")) {
            const bool negated = !literal.empty() && literal.front() == '!';
            if (negated) literal.erase(0, 1);
            std::size_t index = 0;
            while (index < inputs.size() && inputs[index] != literal) ++index;
            if (index == inputs.size()) {
                ADD_FAILURE() << "unknown literal '" << literal << "' in " << sop;
                return false;
            }
            value = value && (bit(vector, index) != negated);
        }
        if (value) return true;
    }
    return false;
}

// Check the printed function as text and against every row
void expectSop(const TruthTable& table, const std::string& expected) {
    const std::string printed = minimalSop(table);
    EXPECT_EQ(printed, expected);
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector)
        EXPECT_EQ(evaluate(printed, table.inputs, vector), table.at(vector) == Level::High)
            << printed << " at vector " << vector;
}

const std::vector<std::string> kNand3Inputs{"A", "B", "C"};

TruthTable nand3() {
    return makeTable(kNand3Inputs, [](std::uint32_t v) { return !(bit(v, 0) && bit(v, 1) && bit(v, 2)); });
}

TruthTable xnor2() {
    return makeTable({"A", "B"}, [](std::uint32_t v) { return bit(v, 0) == bit(v, 1); });
}

}  // namespace

// Output levels
TEST(LogicClassify, LowLimit) {
    const double vdd = 1.2;
    EXPECT_EQ(classify(0.099 * vdd, vdd), Level::Low);
    EXPECT_EQ(classify(0.101 * vdd, vdd), Level::Unknown);
    EXPECT_EQ(classify(-0.05, vdd), Level::Low);
}

TEST(LogicClassify, HighLimit) {
    const double vdd = 1.32;
    EXPECT_EQ(classify(0.901 * vdd, vdd), Level::High);
    EXPECT_EQ(classify(0.899 * vdd, vdd), Level::Unknown);
    EXPECT_EQ(classify(vdd + 0.05, vdd), Level::High);
}

TEST(LogicClassify, MidRailIsUnknown) {
    EXPECT_EQ(classify(0.6, 1.2), Level::Unknown);
}

TEST(LogicClassify, BadSupplyThrows) {
    EXPECT_THROW(classify(0.0, 0.0), std::invalid_argument);
    EXPECT_THROW(classify(0.0, -1.2), std::invalid_argument);
    EXPECT_THROW(classify(0.0, std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
}

// Minimal sum of products
TEST(LogicSop, Inverter) {
    expectSop(makeTable({"A"}, [](std::uint32_t v) { return !bit(v, 0); }), "!A");
}

TEST(LogicSop, Nand3) {
    expectSop(nand3(), "!A | !B | !C");
}

TEST(LogicSop, Xnor2) {
    expectSop(xnor2(), "(!A & !B) | (A & B)");
}

TEST(LogicSop, A221oi) {
    const TruthTable table = makeTable({"A1", "A2", "B1", "B2", "C1"}, [](std::uint32_t v) {
        return !((bit(v, 0) && bit(v, 1)) || (bit(v, 2) && bit(v, 3)) || bit(v, 4));
    });
    expectSop(table,
              "(!A1 & !B1 & !C1) | (!A1 & !B2 & !C1) | (!A2 & !B1 & !C1) | (!A2 & !B2 & !C1)");
}

TEST(LogicSop, Mux2DropsConsensusTerm) {
    const TruthTable table = makeTable({"A0", "A1", "S"}, [](std::uint32_t v) {
        return bit(v, 2) ? bit(v, 1) : bit(v, 0);
    });
    expectSop(table, "(A0 & !S) | (A1 & S)");
}

TEST(LogicSop, SingleProductHasNoParentheses) {
    expectSop(makeTable({"A", "B"}, [](std::uint32_t v) { return bit(v, 0) && !bit(v, 1); }), "A & !B");
}

TEST(LogicSop, Constants) {
    expectSop(makeTable({"A", "B"}, [](std::uint32_t) { return false; }), "0");
    expectSop(makeTable({"A", "B"}, [](std::uint32_t) { return true; }), "1");
}

TEST(LogicSop, TieTakesSmallestText) {
    // Rows 0, 2, 3, 4 and 5 high: two covers of three two-literal products exist
    const TruthTable table = makeTable(kNand3Inputs, [](std::uint32_t v) { return (0x3Du >> v) & 1u; });
    expectSop(table, "(!A & !B) | (!B & C) | (B & !C)");
}

TEST(LogicSop, SixInputs) {
    const TruthTable table =
        makeTable({"A1", "A2", "B1", "B2", "C1", "C2"}, [](std::uint32_t v) {
            return !((bit(v, 0) && bit(v, 1)) || (bit(v, 2) && bit(v, 3)) || (bit(v, 4) && bit(v, 5)));
        });
    const std::string printed = minimalSop(table);
    EXPECT_EQ(split(printed, " | ").size(), 8u) << printed;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector)
        EXPECT_EQ(evaluate(printed, table.inputs, vector), table.at(vector) == Level::High);
}

TEST(LogicSop, UnknownRowThrowsNamingVector) {
    TruthTable table = nand3();
    table.outputs[5] = Level::Unknown;
    try {
        minimalSop(table);
        FAIL() << "an Unknown row was accepted";
    } catch (const std::invalid_argument& error) {
        EXPECT_NE(std::string(error.what()).find("A&!B&C"), std::string::npos) << error.what();
    }
}

// Three-state buffer: inputs A, TE_B; Z follows A while TE_B is low
TruthTable ebufn() {
    TruthTable table;
    table.inputs = {"A", "TE_B"};
    table.outputs = {Level::Low, Level::High, Level::Float, Level::Float};
    return table;
}

TEST(LogicSop, FloatRowsAreDontCares) {
    EXPECT_EQ(minimalSop(ebufn()), "A");
    TruthTable table = nand3();
    table.outputs[0] = Level::Float;
    EXPECT_EQ(minimalSop(table), "!A | !B | !C");
}

TEST(LogicSop, EveryRowFloatingThrows) {
    TruthTable table = ebufn();
    table.outputs = {Level::Float, Level::Float, Level::Float, Level::Float};
    EXPECT_THROW(minimalSop(table), std::invalid_argument);
}

TEST(LogicSop, FloatingSopOfEbufn) {
    EXPECT_EQ(floatingSop(ebufn()), "TE_B");
    EXPECT_EQ(floatingSop(nand3()), "");
    TruthTable table = ebufn();
    table.outputs = {Level::Float, Level::High, Level::Low, Level::Float};
    EXPECT_EQ(floatingSop(table), "(!A & !TE_B) | (A & TE_B)");
}

TEST(LogicControl, EbufnEnablesAtTeBLow) {
    auto states = controlStates(ebufn(), 1);
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].vector, 0u);
    EXPECT_EQ(states[1].vector, 1u);
    for (const auto& state : states) EXPECT_EQ(state.sense, Sense::Negative);
    EXPECT_EQ(drivenLevel(ebufn(), states[0]), Level::Low);
    EXPECT_EQ(drivenLevel(ebufn(), states[1]), Level::High);
    EXPECT_EQ(timingSense(states), "negative_unate");
    EXPECT_TRUE(controlStates(ebufn(), 0).empty());
    EXPECT_TRUE(sensitizingStates(ebufn(), 1).empty());
}

TEST(LogicControl, ActiveHighEnableIsPositive) {
    TruthTable table = ebufn();
    table.outputs = {Level::Float, Level::Float, Level::Low, Level::High};
    auto states = controlStates(table, 1);
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].sense, Sense::Positive);
    EXPECT_EQ(drivenLevel(table, states[1]), Level::High);
    EXPECT_THROW(controlStates(table, 2), std::invalid_argument);
}

// Floating rule: held-output current against 1% of the weakest enabled driver
TEST(LogicFloat, JustPastTheLimitOnBothSides) {
    double vdd = 1.2, weakest = 300e-6;
    std::vector<double> volts = {0.0, 1.2, 0.6, 0.6};
    auto below = judgeLevels(volts, {-weakest, 900e-6, 0.999 * kFloatFraction * weakest, 1e-12}, vdd);
    EXPECT_EQ(below[2], Level::Float);
    EXPECT_EQ(below[3], Level::Float);
    auto above = judgeLevels(volts, {-weakest, 900e-6, -1.001 * kFloatFraction * weakest, 1e-12}, vdd);
    EXPECT_EQ(above[2], Level::Unknown);
    EXPECT_EQ(above[0], Level::Low);
    EXPECT_EQ(above[1], Level::High);
}

// 0.3 V and 125 C: 4.4 nA is 0.51% of the strongest driver but 1.36% of the weaker, so it is driven
TEST(LogicFloat, WeakestDriverEitherOrder) {
    double vdd = 0.3;
    auto first = judgeLevels({0.0, 0.3, 0.15, 0.15}, {-323e-9, 860e-9, 1.0e-9, 4.4e-9}, vdd);
    auto last = judgeLevels({0.15, 0.15, 0.3, 0.0}, {4.4e-9, 1.0e-9, 860e-9, -323e-9}, vdd);
    EXPECT_EQ(first[2], Level::Float);
    EXPECT_EQ(first[3], Level::Unknown);
    EXPECT_EQ(last[1], Level::Float);
    EXPECT_EQ(last[0], Level::Unknown);
    EXPECT_EQ(last[2], Level::High);
}

// Below 1% of the strongest but above 1% of the weakest: no enabled driver, yet not floating
TEST(LogicFloat, BetweenTheBoundsReadsItsOpenLevel) {
    auto levels = judgeLevels({0.0, 1.2, 0.6}, {-500e-6, 400e-6, 4.99e-6}, 1.2);
    EXPECT_EQ(levels[2], Level::Unknown);
    levels = judgeLevels({0.0, 1.2, 0.6}, {-500e-6, 400e-6, 3.99e-6}, 1.2);
    EXPECT_EQ(levels[2], Level::Float);
}

// A resistor from Z to vdd in place of the disabled driver: 1.2 V / 2 over 100 kOhm is 6 uA,
// above 1% of a 387 uA driver, so the output is driven and reads its open level
TEST(LogicFloat, ResistorAboveTheFractionIsDriven) {
    double vdd = 1.2, resistor = 100e3;
    double leak = -(vdd / 2) / resistor;
    auto levels = judgeLevels({0.0, 1.2, 1.2, 1.2}, {-559e-6, 387e-6, leak, leak}, vdd);
    EXPECT_EQ(levels[2], Level::High);
    EXPECT_EQ(levels[3], Level::High);
}

TEST(LogicFloat, GarbledInputThrows) {
    EXPECT_THROW(judgeLevels({0.0}, {}, 1.2), std::invalid_argument);
    EXPECT_THROW(judgeLevels({}, {}, 1.2), std::invalid_argument);
    EXPECT_THROW(judgeLevels({0.0}, {std::nan("")}, 1.2), std::invalid_argument);
    EXPECT_THROW(judgeLevels({std::nan("")}, {1e-3}, 1.2), std::invalid_argument);
}

TEST(LogicSop, WrongRowCountThrows) {
    TruthTable table = nand3();
    table.outputs.pop_back();
    EXPECT_THROW(minimalSop(table), std::invalid_argument);
}

// State expressions
TEST(LogicState, InputsInTableOrder) {
    EXPECT_EQ(stateExpression(kNand3Inputs, 6), "!A&B&C");
    EXPECT_EQ(stateExpression(kNand3Inputs, 1), "A&!B&!C");
}

TEST(LogicState, VectorBeyondInputsThrows) {
    EXPECT_THROW(stateExpression(kNand3Inputs, 8), std::invalid_argument);
}

// Sensitizing states and senses
TEST(LogicSense, Nand3OneStatePerPin) {
    const TruthTable table = nand3();
    const std::uint32_t expected[] = {6, 5, 3};
    const char* sides[] = {"B&C", "A&C", "A&B"};
    for (std::size_t pin = 0; pin < 3; ++pin) {
        SCOPED_TRACE(kNand3Inputs[pin]);
        const std::vector<SideState> states = sensitizingStates(table, pin);
        ASSERT_EQ(states.size(), 1u);
        EXPECT_EQ(states[0].pin, pin);
        EXPECT_EQ(states[0].vector, expected[pin]);
        EXPECT_EQ(states[0].sense, Sense::Negative);
        EXPECT_EQ(timingSense(states), "negative_unate");
        EXPECT_EQ(sideExpression(table.inputs, states[0]), sides[pin]);
    }
}

TEST(LogicSense, Xnor2OppositeSensesPerPin) {
    const TruthTable table = xnor2();
    const char* sides[2][2] = {{"!B", "B"}, {"!A", "A"}};
    for (std::size_t pin = 0; pin < 2; ++pin) {
        SCOPED_TRACE(table.inputs[pin]);
        const std::vector<SideState> states = sensitizingStates(table, pin);
        ASSERT_EQ(states.size(), 2u);
        EXPECT_EQ(states[0].vector, 0u);
        EXPECT_EQ(states[0].sense, Sense::Negative);
        EXPECT_EQ(states[1].vector, pin == 0 ? 2u : 1u);
        EXPECT_EQ(states[1].sense, Sense::Positive);
        EXPECT_EQ(timingSense(states), "non_unate");
        EXPECT_EQ(sideExpression(table.inputs, states[0]), sides[pin][0]);
        EXPECT_EQ(sideExpression(table.inputs, states[1]), sides[pin][1]);
    }
}

TEST(LogicSense, PositiveUnateAnd2) {
    const TruthTable table = makeTable({"A", "B"}, [](std::uint32_t v) { return bit(v, 0) && bit(v, 1); });
    EXPECT_EQ(timingSense(sensitizingStates(table, 1)), "positive_unate");
}

TEST(LogicSense, UndrivenRowsNeverSensitize) {
    TruthTable table = nand3();
    table.outputs[7] = Level::Unknown;
    EXPECT_TRUE(sensitizingStates(table, 0).empty());
    table.outputs[7] = Level::Float;
    EXPECT_TRUE(sensitizingStates(table, 1).empty());
}

TEST(LogicSense, PinOutOfRangeThrows) {
    EXPECT_THROW(sensitizingStates(nand3(), 3), std::invalid_argument);
}

TEST(LogicSense, EmptyListThrows) {
    EXPECT_THROW(timingSense({}), std::invalid_argument);
}

TEST(LogicSense, OneInputSideIsEmpty) {
    const TruthTable table = makeTable({"A"}, [](std::uint32_t v) { return !bit(v, 0); });
    const std::vector<SideState> states = sensitizingStates(table, 0);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(sideExpression(table.inputs, states[0]), "");
}

TEST(LogicSense, SideStateWithRelatedBitSetThrows) {
    EXPECT_THROW(sideExpression(kNand3Inputs, SideState{0, 7, Sense::Negative}), std::invalid_argument);
}

// Slowest state per edge
TEST(LogicRank, RiseLargerFirstOrLast) {
    EXPECT_EQ(rankPerEdge({2.0, 1.0}, {1.0, 1.5}).rise, 0u);
    EXPECT_EQ(rankPerEdge({1.0, 2.0}, {1.5, 1.0}).rise, 1u);
}

TEST(LogicRank, FallLargerFirstOrLast) {
    EXPECT_EQ(rankPerEdge({1.0, 1.5}, {2.0, 1.0}).fall, 0u);
    EXPECT_EQ(rankPerEdge({1.5, 1.0}, {1.0, 2.0}).fall, 1u);
}

TEST(LogicRank, EdgesRankedApart) {
    const Ranking ranking = rankPerEdge({1.0, 3.0, 2.0}, {5.0, 4.0, 6.0});
    EXPECT_EQ(ranking.rise, 1u);
    EXPECT_EQ(ranking.fall, 2u);
}

TEST(LogicRank, TieGoesToLowerIndex) {
    const Ranking ranking = rankPerEdge({1.0, 2.0, 2.0}, {3.0, 3.0, 1.0});
    EXPECT_EQ(ranking.rise, 1u);
    EXPECT_EQ(ranking.fall, 0u);
}

TEST(LogicRank, MismatchedOrEmptyThrows) {
    EXPECT_THROW(rankPerEdge({1.0, 2.0}, {1.0}), std::invalid_argument);
    EXPECT_THROW(rankPerEdge({}, {}), std::invalid_argument);
}

TEST(LogicRank, NonFiniteFigureThrows) {
    EXPECT_THROW(rankPerEdge({1.0, std::nan("")}, {1.0, 2.0}), std::invalid_argument);
}

TEST(LogicWinners, SlowestAtEveryPointWithoutTolerance) {
    // Two probe points: state 0 slowest rising at the first, state 2 at the second; state 1 slowest falling
    const Winners winners = winnersPerEdge({{3.0, 1.0, 2.0}, {1.0, 1.0, 4.0}}, {{1.0, 5.0, 2.0}, {1.0, 6.0, 2.0}}, 0.0);
    EXPECT_EQ(winners.rise, (std::set<std::size_t>{0, 2}));
    EXPECT_EQ(winners.fall, (std::set<std::size_t>{1}));
}

TEST(LogicWinners, ToleranceOnBothSidesOfTheLimit) {
    // 0.4% below the slowest stands for it at a 0.5% tolerance, 0.6% below does not, in either order
    EXPECT_EQ(winnersPerEdge({{100.0, 99.6}, {99.6, 100.0}}, {{1.0, 1.0}, {1.0, 1.0}}, 0.005).rise,
              (std::set<std::size_t>{0}));
    EXPECT_EQ(winnersPerEdge({{99.6, 100.0}, {100.0, 99.6}}, {{1.0, 1.0}, {1.0, 1.0}}, 0.005).rise,
              (std::set<std::size_t>{0}));
    EXPECT_EQ(winnersPerEdge({{100.0, 99.4}, {99.4, 100.0}}, {{1.0, 1.0}, {1.0, 1.0}}, 0.005).rise,
              (std::set<std::size_t>{0, 1}));
    EXPECT_EQ(winnersPerEdge({{99.4, 100.0}, {100.0, 99.4}}, {{1.0, 1.0}, {1.0, 1.0}}, 0.005).rise,
              (std::set<std::size_t>{0, 1}));
}

TEST(LogicWinners, CandidateServingMostPointsFirst) {
    // State 1 is within tolerance at all three points, so it alone serves, though state 0 wins two of them
    const Winners winners =
        winnersPerEdge({{100.0, 99.8, 90.0}, {100.0, 99.9, 90.0}, {90.0, 100.0, 95.0}}, {{1.0, 1.0, 1.0}, {1.0, 1.0, 1.0}, {1.0, 1.0, 1.0}}, 0.005);
    EXPECT_EQ(winners.rise, (std::set<std::size_t>{1}));
    EXPECT_EQ(winners.fall, (std::set<std::size_t>{0}));
}

TEST(LogicWinners, GarbledInputThrows) {
    EXPECT_THROW(winnersPerEdge({}, {}, 0.0), std::invalid_argument);
    EXPECT_THROW(winnersPerEdge({{1.0, 2.0}}, {{1.0}}, 0.0), std::invalid_argument);
    EXPECT_THROW(winnersPerEdge({{1.0, 2.0}, {1.0}}, {{1.0, 2.0}, {1.0, 2.0}}, 0.0), std::invalid_argument);
    EXPECT_THROW(winnersPerEdge({{1.0, std::nan("")}}, {{1.0, 2.0}}, 0.0), std::invalid_argument);
    EXPECT_THROW(winnersPerEdge({{1.0, 2.0}}, {{1.0, 2.0}}, -0.1), std::invalid_argument);
}
