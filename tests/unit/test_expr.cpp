// Liberty expression parser tests
#include "expr/expr.h"

#include <gtest/gtest.h>

#include <cstdint>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

using namespace cevtqa::expr;

namespace {

const std::vector<std::string> kPins{"A", "B", "C"};

bool bit(std::uint32_t vector, std::size_t index) { return (vector >> index) & 1u; }

std::vector<bool> table(const std::string& text) {
    Expression expression = parse(text, "test");
    std::vector<bool> rows;
    for (std::uint32_t vector = 0; vector < (1u << kPins.size()); ++vector)
        rows.push_back(expression.evaluate(kPins, vector));
    return rows;
}

std::vector<bool> table(const std::function<bool(bool, bool, bool)>& function) {
    std::vector<bool> rows;
    for (std::uint32_t vector = 0; vector < (1u << kPins.size()); ++vector)
        rows.push_back(function(bit(vector, 0), bit(vector, 1), bit(vector, 2)));
    return rows;
}

// Parses text, expecting an Error at column whose problem holds text
void expectError(const std::string& text, int column, const std::string& problem) {
    const std::string where = "sg13g2_test pin Y function";
    try {
        parse(text, where);
        ADD_FAILURE() << "no error for \"" << text << "\", expected column " << column << " " << problem;
    } catch (const Error& e) {
        const std::string what = e.what();
        std::printf("\"%s\" -> %s\n", text.c_str(), what.c_str());
        EXPECT_EQ(e.column(), column) << what;
        EXPECT_EQ(what.rfind(where + ": column " + std::to_string(column) + ": ", 0), 0u) << what;
        EXPECT_NE(what.find(problem), std::string::npos) << what;
    }
}

}  // namespace

TEST(Expr, OrBindsLooserThanAnd) {
    EXPECT_EQ(table("A+B*C"), table([](bool a, bool b, bool c) { return a || (b && c); }));
    EXPECT_NE(table("A+B*C"), table("(A+B)*C"));
}

TEST(Expr, XorBindsTighterThanAnd) {
    EXPECT_EQ(table("A*B^C"), table([](bool a, bool b, bool c) { return a && (b != c); }));
    EXPECT_NE(table("A*B^C"), table("(A*B)^C"));
    EXPECT_EQ(table("A^B+C"), table([](bool a, bool b, bool c) { return (a != b) || c; }));
}

TEST(Expr, InversionBindsTightest) {
    EXPECT_EQ(table("!A*B"), table([](bool a, bool b, bool) { return !a && b; }));
    EXPECT_NE(table("!A*B"), table("!(A*B)"));
    EXPECT_EQ(table("!A^B"), table([](bool a, bool b, bool) { return !a != b; }));
    EXPECT_EQ(table("A*B'"), table([](bool a, bool b, bool) { return a && !b; }));
    EXPECT_EQ(table("!!A"), table("A"));
    EXPECT_EQ(table("A''"), table("A"));
}

TEST(Expr, PostfixInversion) {
    EXPECT_EQ(table("A'"), table([](bool a, bool, bool) { return !a; }));
    EXPECT_EQ(table("(A+B)'"), table([](bool a, bool b, bool) { return !(a || b); }));
    EXPECT_EQ(table("A'B"), table([](bool a, bool b, bool) { return !a && b; }));
}

TEST(Expr, JuxtapositionIsAnd) {
    EXPECT_EQ(table("A B+C"), table([](bool a, bool b, bool c) { return (a && b) || c; }));
    EXPECT_EQ(table("A(B+C)"), table([](bool a, bool b, bool c) { return a && (b || c); }));
    EXPECT_EQ(table("(A)(B)"), table([](bool a, bool b, bool) { return a && b; }));
    EXPECT_EQ(table("A !B C"), table([](bool a, bool b, bool c) { return a && !b && c; }));
    EXPECT_EQ(table("A B^C"), table("A*(B^C)"));
}

TEST(Expr, OperatorSpellingsAgree) {
    const auto conjunction = table([](bool a, bool b, bool) { return a && b; });
    for (const char* text : {"A*B", "A&B", "A B", "A(B)", "(A)(B)", " A * B "})
        EXPECT_EQ(table(text), conjunction) << text;
    const auto disjunction = table([](bool a, bool b, bool) { return a || b; });
    for (const char* text : {"A+B", "A|B", "(A)+(B)", "A\t|\nB"}) EXPECT_EQ(table(text), disjunction) << text;
    EXPECT_EQ(table("A^B"), table([](bool a, bool b, bool) { return a != b; }));
    EXPECT_EQ(table("!A"), table("A'"));
}

TEST(Expr, Constants) {
    EXPECT_EQ(table("0"), table([](bool, bool, bool) { return false; }));
    EXPECT_EQ(table("1"), table([](bool, bool, bool) { return true; }));
    EXPECT_EQ(table("A*0"), table("0"));
    EXPECT_EQ(table("A+1"), table("1"));
    EXPECT_EQ(table("!0"), table("1"));
    EXPECT_EQ(table("1'"), table("0"));
    EXPECT_EQ(table("A^1"), table("!A"));
    EXPECT_TRUE(parse("1", "test").names().empty());
}

TEST(Expr, SwappedOperandsChangeTheTable) {
    EXPECT_NE(table("!A*B"), table("!B*A"));
    EXPECT_NE(table("A+B'"), table("B+A'"));
    EXPECT_NE(table("A*B^C"), table("C^A*B"));
    EXPECT_NE(table("A*B+C"), table("C*B+A"));
    EXPECT_NE(table("A B'"), table("B A'"));

    // Swap inside one operator
    EXPECT_EQ(table("!A*B"), table("B*!A"));
    EXPECT_EQ(table("A*B^C"), table("(C^B)A"));
    EXPECT_EQ(table("A+B*C"), table("C*B+A"));
}

TEST(Expr, ShippedSpellings) {
    EXPECT_EQ(table("!((A*B)+C)"), table([](bool a, bool b, bool c) { return !((a && b) || c); }));
    EXPECT_EQ(table("!(A^B)"), table([](bool a, bool b, bool) { return a == b; }));
    EXPECT_EQ(table("!A&B&!C"), table([](bool a, bool b, bool c) { return !a && b && !c; }));
    EXPECT_EQ(table("A&!B&!C+!A&B&!C"), table([](bool a, bool b, bool c) { return (a != b) && !c; }));
    EXPECT_EQ(table("(A * !B * C)"), table([](bool a, bool b, bool c) { return a && !b && c; }));
}

TEST(Expr, MissingOperand) {
    expectError("A+", 2, "'+' has no right operand");
    expectError("A+*B", 2, "'+' has no right operand");
    expectError("A^", 2, "'^' has no right operand");
    expectError("(A&)", 3, "'&' has no right operand");
    expectError("*A", 1, "'*' has no left operand");
    expectError("(|A)", 2, "'|' has no left operand");
    expectError("A !", 3, "'!' has no operand");
    expectError("!+A", 1, "'!' has no operand");
    expectError("'A", 1, "''' has no operand");
    expectError("()", 1, "empty parentheses");
}

TEST(Expr, UnbalancedParenthesis) {
    expectError("(A*B", 1, "unbalanced '('");
    expectError("((A*B)", 1, "unbalanced '('");
    expectError("A*(B+(C)", 3, "unbalanced '('");
    expectError("A*B)", 4, "unbalanced ')'");
    expectError("(A))", 4, "unbalanced ')'");
}

TEST(Expr, UnknownCharacter) {
    expectError("A#B", 2, "unknown character '#'");
    expectError("A*B;", 4, "unknown character ';'");
    expectError("A[0]", 2, "unknown character '['");
    expectError("A\x01", 2, "unknown character byte 1");
}

TEST(Expr, EmptyText) {
    expectError("", 1, "empty expression");
    expectError("  \t", 1, "empty expression");
}

TEST(Expr, TrailingGarbage) {
    expectError("A*B) C", 4, "unbalanced ')'");
    expectError("A B 7", 5, "'7' is neither a pin name nor 0 or 1");
    expectError("A+B 10", 5, "'10' is neither a pin name nor 0 or 1");
}

TEST(Expr, ColumnsCountEveryCharacter) {
    expectError("  A +", 5, "'+' has no right operand");
    expectError("A\t+\t", 3, "'+' has no right operand");
    expectError("(A1 * !A2) + ( B1 * C", 14, "unbalanced '('");
}

TEST(Expr, NamesInOrderOfFirstAppearance) {
    Expression expression = parse("B*!A + C*B + A' + 0 + TE_B + A_1", "test");
    EXPECT_EQ(expression.names(), (std::vector<std::string>{"B", "A", "C", "TE_B", "A_1"}));
    EXPECT_EQ(expression.text(), "B*!A + C*B + A' + 0 + TE_B + A_1");
    EXPECT_EQ(parse("A1&!A2&B1", "test").names(), (std::vector<std::string>{"A1", "A2", "B1"}));
}

TEST(Expr, EvaluatesByName) {
    Expression expression = parse("A1 * !A2 + _b", "test");
    EXPECT_TRUE(expression.evaluate({{"A1", true}, {"A2", false}, {"_b", false}}));
    EXPECT_FALSE(expression.evaluate({{"A1", true}, {"A2", true}, {"_b", false}}));
    EXPECT_TRUE(expression.evaluate({{"A1", false}, {"A2", true}, {"_b", true}, {"Y", false}}));
}

TEST(Expr, MissingPinFails) {
    Expression expression = parse("A + B", "sg13g2_test pin Y function");
    try {
        expression.evaluate({{"A", false}});
        ADD_FAILURE() << "no error for a missing level of B";
    } catch (const Error& e) {
        std::printf("%s\n", e.what());
        EXPECT_EQ(e.column(), 5);
        EXPECT_EQ(std::string(e.what()), "sg13g2_test pin Y function: column 5: pin B has no level");
    }
    try {
        expression.evaluate({"A", "C"}, 0u);
        ADD_FAILURE() << "no error for B outside the pins";
    } catch (const Error& e) {
        std::printf("%s\n", e.what());
        EXPECT_EQ(e.column(), 5);
    }

    // A short circuit does not hide the missing pin
    EXPECT_THROW(expression.evaluate({{"A", true}}), Error);
}

TEST(Expr, DefaultExpressionHasNoValue) {
    Expression expression;
    EXPECT_TRUE(expression.names().empty());
    EXPECT_TRUE(expression.text().empty());
    EXPECT_THROW(expression.evaluate(std::map<std::string, bool>{}), Error);
}
