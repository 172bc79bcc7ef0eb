// Option values and report tables
#include <gtest/gtest.h>

#include "command_line.h"
#include "kit/kit.h"
#include "report/markdown.h"

using namespace cevtqa;

TEST(CommandLine, NumbersWholeOrNotAtAll) {
    EXPECT_DOUBLE_EQ(cli::number("-40", "--temperatures"), -40.0);
    EXPECT_THROW(cli::number("", "--top"), cli::UsageError);
    EXPECT_THROW(cli::number("1.2V", "--top"), cli::UsageError);
    EXPECT_THROW(cli::number("nan", "--top"), cli::UsageError);
    EXPECT_EQ(cli::positive("1", "-j"), 1);
    EXPECT_THROW(cli::positive("0", "-j"), cli::UsageError);
    EXPECT_THROW(cli::positive("", "-j"), cli::UsageError);
    EXPECT_EQ(cli::split("a,,b"), (std::vector<std::string>{"a", "b"}));
}

TEST(Markdown, HeadRuleAndRow) {
    EXPECT_EQ(report::markdown::tableHead({"cell", "models"}), "| cell | models |\n|---|---|\n");
    EXPECT_EQ(report::markdown::tableRow({"inv_8", "mos_tt"}), "| inv_8 | mos_tt |\n");
    EXPECT_EQ(report::markdown::fixed(0.57499, 3), "0.575");
}

TEST(KitNames, SupplyToATenthOfAMillivolt) {
    EXPECT_EQ(kit::supplyText(1.2), "1p2000V");
    EXPECT_EQ(kit::supplyText(0.23654), "0p2365V");
}
