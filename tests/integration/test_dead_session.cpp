// Sessions that die
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "char/corner.h"
#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

std::string deck(const std::string& control) {
    return "* dead session case\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
           "vdd vdd 0 1.2\nva a 0 0\nxdut y a vdd 0 sg13g2_inv_8\n.control\nset num_threads=1\n" +
           control + "\nquit\n.endc\n.end\n";
}

std::string read(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST(DeadSession, BeforeLoadingIsTheMachine) {
    auto kit = testing_support::openKit();
    std::string folder = testing_support::runFolder("dead_before_ready");
    auto result = spice::runSession(kit, folder, {"dead", deck("echo \"cevtqa point=0 x=1\""), 1});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.environment) << result.message;
}

TEST(DeadSession, KilledBySignalIsTheMachine) {
    auto kit = testing_support::openKit();
    std::string folder = testing_support::runFolder("dead_by_signal");
    // ngspice expands $ in its own commands, so a script walks up to ngspice and kills it
    std::ofstream(folder + "/kill.sh")
        << "p=$PPID\nwhile [ \"$(ps -o comm= -p $p)\" != ngspice ]; do p=$(ps -o ppid= -p $p | tr -d ' '); done\n"
           "kill -9 $p\n";
    auto result = spice::runSession(kit, folder, {"killed", deck("echo \"cevtqa ready\"\nshell sh kill.sh"), 1});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(result.environment) << result.message;
}

TEST(DeadSession, MissingPointIsTheSession) {
    auto kit = testing_support::openKit();
    std::string folder = testing_support::runFolder("dead_mid_loop");
    auto result = spice::runSession(kit, folder, {"short", deck("echo \"cevtqa ready\"\necho \"cevtqa point=0 x=1\""), 2});
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.environment) << result.message;
}

TEST(DeadSession, PointThatKillsItsSessionFailsAlone) {
    // A copy of the arc template quits at the probe point of the last slew and load
    std::string root = testing_support::runFolder("dead_point");
    fs::create_directories(root + "/decks");
    for (const char* name : {"arc", "dc"}) {
        std::string text = spice::loadTemplate(name);
        if (std::string(name) == "arc") {
            std::string hook = "while i < @COUNT@\n  let c_ramp = p_ramp[i]\n";
            auto at = text.find(hook);
            ASSERT_NE(at, std::string::npos);
            text.insert(at + hook.size(), "  if p_load[i] > 2e-12\n    if p_ramp[i] > 4e-9\n      quit\n    end\n  end\n");
        }
        std::ofstream(root + "/decks/" + name + ".sp.in") << text;
    }
    std::string previous = std::getenv("CEVTQA_DECKS") ? std::getenv("CEVTQA_DECKS") : "";
    setenv("CEVTQA_DECKS", (root + "/decks").c_str(), 1);

    characterise::Options options;
    options.corner = "typ_1p20V_25C";
    options.cells = {"sg13g2_inv_8"};
    options.libRoot = root + "/lib";
    options.runRoot = root + "/run";
    options.workers = 2;
    int status = characterise::characteriseCorner(options);
    if (previous.empty()) unsetenv("CEVTQA_DECKS");
    else setenv("CEVTQA_DECKS", previous.c_str(), 1);

    // The point fails on its own; the other eight probe points of the state ran
    EXPECT_EQ(status, characterise::kLeftOut);
    std::string leftOut = read(root + "/lib/typ_1p20V_25C/left_out.txt");
    std::printf("left out: %s", leftOut.c_str());
    EXPECT_NE(leftOut.find("failed twice on this point alone"), std::string::npos);
    EXPECT_EQ(leftOut.find("probe of A failed", leftOut.find("probe of A failed") + 1), std::string::npos);
    EXPECT_TRUE(fs::exists(root + "/lib/typ_1p20V_25C/complete"));
}
