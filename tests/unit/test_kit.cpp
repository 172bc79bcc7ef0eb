// Kit reader tests
#include "kit/kit.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

using namespace cevtqa::kit;

namespace {

const std::string kCases = std::string(CEVTQA_CASES) + "/kit";
const std::string kNetlist = kCases + "/cells.spice";
const std::string kLef = kCases + "/cells.lef";

// Run the call and expect a kit Error whose message contains fragment
void expectKitError(const std::function<void()>& call, const std::string& fragment) {
    try {
        call();
        ADD_FAILURE() << "no Error thrown, expected one mentioning '" << fragment << "'";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos)
            << "message '" << error.what() << "' lacks '" << fragment << "'";
    }
}

// Set or clear one environment variable for the life of the object
class ScopedVariable {
public:
    ScopedVariable(const char* name, const char* value) : name_(name) {
        if (const char* old = std::getenv(name)) saved_ = old;
        if (value)
            setenv(name, value, 1);
        else
            unsetenv(name);
    }
    ~ScopedVariable() {
        if (saved_)
            setenv(name_, saved_->c_str(), 1);
        else
            unsetenv(name_);
    }

private:
    const char* name_;
    std::optional<std::string> saved_;
};

std::string installedRoot() {
    const char* root = std::getenv("PDK_ROOT");
    return root ? root : "";
}

}  // namespace

// Kit name and root
TEST(KitOpen, UnknownKitNameFailsWithMessage) {
    try {
        openKit(kCases, "nokit");
        FAIL() << "openKit accepted the kit name nokit";
    } catch (const Error& error) {
        EXPECT_STREQ(error.what(), "unknown kit nokit; cevtqa reads ihp-sg13g2");
    }
}

TEST(KitOpen, MissingRootFails) {
    expectKitError([] { openKit(kCases + "/no_such_root", kKitName); }, "no_such_root");
}

TEST(KitOpen, EmptyRootFails) {
    expectKitError([] { openKit("", kKitName); }, "empty");
}

TEST(KitOpen, RootWithoutKitFolderFailsNamingIt) {
    expectKitError([] { openKit(kCases, kKitName); }, kCases + "/ihp-sg13g2");
}

TEST(KitOpen, MissingEnvironmentRootFails) {
    ScopedVariable root("PDK_ROOT", nullptr);
    expectKitError([] { openKitFromEnvironment(); }, "PDK_ROOT");
}

TEST(KitOpen, ShippedLibertyPath) {
    Kit kit;
    kit.libertyDir = "/kits/lib";
    EXPECT_EQ(kit.shippedLiberty("typ_1p20V_25C"), "/kits/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

// Corner names
TEST(KitCorner, TypicalPrefix) {
    const Corner corner = cornerFromName("typ_1p20V_25C");
    EXPECT_EQ(corner.name, "typ_1p20V_25C");
    EXPECT_EQ(corner.models, "mos_tt");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.2);
    EXPECT_DOUBLE_EQ(corner.temperature, 25.0);
}

TEST(KitCorner, SlowPrefix) {
    const Corner corner = cornerFromName("slow_1p08V_125C");
    EXPECT_EQ(corner.models, "mos_ss");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.08);
    EXPECT_DOUBLE_EQ(corner.temperature, 125.0);
}

TEST(KitCorner, FastPrefixWithNegativeTemperature) {
    const Corner corner = cornerFromName("fast_1p32V_m40C");
    EXPECT_EQ(corner.models, "mos_ff");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.32);
    EXPECT_DOUBLE_EQ(corner.temperature, -40.0);
}

TEST(KitCorner, BadNamesFail) {
    for (const std::string name :
         {"nominal_1p20V_25C", "typ_1p20V", "typ_1.20V_25C", "typ_1p20V_25", "typ_p20V_25C",
          "typ_1p20V_-40C", "TYP_1p20V_25C", "typ_1p20V_25C_x", ""}) {
        SCOPED_TRACE(name);
        expectKitError([&] { cornerFromName(name); }, "corner");
    }
}

// Netlist ports
TEST(KitPorts, SingleLineHeader) {
    EXPECT_EQ(subcircuitPorts(kNetlist, "tiny_inv"), (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
}

TEST(KitPorts, ContinuationLineAndParameters) {
    EXPECT_EQ(subcircuitPorts(kNetlist, "tiny_nand2"),
              (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
}

TEST(KitPorts, MissingCellFails) {
    expectKitError([] { subcircuitPorts(kNetlist, "tiny_nor2"); }, "tiny_nor2");
}

TEST(KitPorts, CellNameMatchesExactly) {
    expectKitError([] { subcircuitPorts(kNetlist, "TINY_INV"); }, "TINY_INV");
    expectKitError([] { subcircuitPorts(kNetlist, "tiny"); }, "tiny");
}

TEST(KitPorts, MissingNetlistFails) {
    expectKitError([] { subcircuitPorts(kCases + "/absent.spice", "tiny_inv"); }, "absent.spice");
}

// LEF areas
TEST(KitArea, SizeAfterPinBlock) {
    EXPECT_DOUBLE_EQ(lefArea(kLef, "tiny_inv"), 0.96 * 3.78);
}

TEST(KitArea, MacroNameMatchesExactly) {
    EXPECT_DOUBLE_EQ(lefArea(kLef, "tiny_inv_2"), 1.44 * 3.78);
}

TEST(KitArea, GarbledSizeFails) {
    expectKitError([] { lefArea(kLef, "tiny_bad"); }, "0.9x6");
}

TEST(KitArea, MissingSizeFails) {
    expectKitError([] { lefArea(kLef, "tiny_nosize"); }, "no SIZE");
}

TEST(KitArea, MissingMacroFails) {
    expectKitError([] { lefArea(kLef, "tiny_nor2"); }, "tiny_nor2");
}

TEST(KitArea, MissingLefFails) {
    expectKitError([] { lefArea(kCases + "/absent.lef", "tiny_inv"); }, "absent.lef");
}

// Installed kit
TEST(KitInstalled, Nand3Ports) {
    ASSERT_FALSE(installedRoot().empty()) << "PDK_ROOT must point at the folder holding ihp-sg13g2";
    const Kit kit = openKitFromEnvironment();
    EXPECT_EQ(kit.pdk, kKitName);
    EXPECT_EQ(subcircuitPorts(kit.netlist, "sg13g2_nand3_1"),
              (std::vector<std::string>{"Y", "A", "B", "C", "VDD", "VSS"}));
}

TEST(KitInstalled, Inv8Area) {
    ASSERT_FALSE(installedRoot().empty()) << "PDK_ROOT must point at the folder holding ihp-sg13g2";
    const Kit kit = openKitFromEnvironment();
    EXPECT_NEAR(lefArea(kit.lef, "sg13g2_inv_8"), 18.144, 1e-9);
}

TEST(KitInstalled, PdkVariableIsIgnored) {
    ASSERT_FALSE(installedRoot().empty()) << "PDK_ROOT must point at the folder holding ihp-sg13g2";
    ScopedVariable pdk("PDK", "nokit");
    const Kit kit = openKitFromEnvironment();
    EXPECT_EQ(kit.pdk, kKitName);
    EXPECT_TRUE(std::filesystem::is_regular_file(kit.shippedLiberty("typ_1p20V_25C")));
}
