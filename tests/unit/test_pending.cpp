// Pending list
#include <gtest/gtest.h>

#include "report/pending.h"

using namespace cevtqa::report;

namespace {
std::string cases(const std::string& name) { return std::string(CEVTQA_CASES) + "/pending/" + name; }
}  // namespace

TEST(Pending, ProjectListHoldsNoAccuracyGate) {
    auto rows = readPending(std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending");
    std::printf("signoff/pending: %zu rows\n", rows.size());
    for (const auto& row : gateRows(rows)) ADD_FAILURE() << "accuracy gate on the pending list: " << row.key;
}

TEST(Pending, GoodListPasses) {
    auto rows = readPending(cases("good.txt"));
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].reason, "not characterised yet");
    EXPECT_TRUE(gateRows(rows).empty());
}

TEST(Pending, GateRowsAreFound) {
    for (const char* name : {"arcs_row.txt", "reference_row.txt", "wildcard_row.txt", "own_gate_row.txt", "timed_path_row.txt"})
        EXPECT_EQ(gateRows(readPending(cases(name))).size(), 1u) << name;
}

TEST(Pending, ToolRowOfOneArcsItemIsNoGate) {
    EXPECT_TRUE(gateRows(readPending(cases("tool_arcs_row.txt"))).empty());
    for (const char* name : {"tool_reference_row.txt", "tool_wildcard_row.txt", "tool_check_row.txt"})
        EXPECT_EQ(gateRows(readPending(cases(name))).size(), 1u) << name;
}

TEST(Pending, GarbledListsFail) {
    for (const char* name : {"no_reason.txt", "twice.txt", "garbled.txt", "missing.txt"})
        EXPECT_THROW(readPending(cases(name)), std::runtime_error) << name;
}
