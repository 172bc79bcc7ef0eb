// Result cache on real runs: a killed run resumed, a second corner, a changed model file
#include <gtest/gtest.h>

#include <csignal>
#include <cstdio>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include "char/dc.h"
#include "kit/kit.h"
#include "spice/cache.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

std::string readAll(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Figures of a corner's summary.txt; a missing one throws
std::map<std::string, double> summary(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("no summary " + path.string());
    std::map<std::string, double> figures;
    std::string name;
    double value = 0.0;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        if (words >> name >> value) figures[name] = value;
    }
    for (const auto& wanted : {"sessions", "transients", "cached_sessions", "cached_transients"})
        if (!figures.count(wanted)) throw std::runtime_error(path.string() + " has no " + wanted);
    return figures;
}

// Start cevtqa in a process group of its own, output into log
pid_t start(const std::vector<std::string>& args, const fs::path& log) {
    pid_t child = fork();
    if (child == 0) {
        setpgid(0, 0);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || dup2(out, STDOUT_FILENO) < 0 || dup2(out, STDERR_FILENO) < 0) _exit(126);
        std::vector<char*> argv;
        std::string program = CEVTQA_BINARY;
        argv.push_back(program.data());
        std::vector<std::string> copies(args);
        for (auto& arg : copies) argv.push_back(arg.data());
        argv.push_back(nullptr);
        execv(program.c_str(), argv.data());
        _exit(127);
    }
    return child;
}

int finish(pid_t child) {
    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR) return -1;
    return status;
}

std::vector<std::string> characteriseArgs(const std::string& corner, const fs::path& folder, const std::string& lib) {
    return {"characterise", "--corner", corner, "--cells", "sg13g2_inv_8", "-j", "2", "--lib-root",
            (folder / lib).string(), "--run-root", (folder / "run").string(), "--cache", (folder / "cache.sqlite").string()};
}

int rows(const fs::path& path) {
    return spice::ResultCache(path.string(), testing_support::openKit(), spice::ngspiceVersion()).rows();
}

std::string withoutFirstLine(const std::string& text) { return text.substr(text.find('\n') + 1); }

}  // namespace

TEST(CacheRuns, KilledRunResumesThenAnotherCornerSharesNoRow) {
    fs::path folder = testing_support::runFolder("cache_resume");
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::path cache = folder / "cache.sqlite";

    // Kill the first run in its grid rounds, with ngspice running
    pid_t child = start(characteriseArgs("typ_1p20V_25C", folder, "killed"), folder / "killed.log");
    bool reached = false;
    for (int poll = 0; poll < 20000 && !reached; ++poll) {
        usleep(10000);
        reached = readAll(folder / "killed.log").find("round 4 done") != std::string::npos;
        if (waitpid(child, nullptr, WNOHANG) == child) FAIL() << "the run ended before it could be killed";
    }
    ASSERT_TRUE(reached) << "the run never finished its fourth round";
    kill(-child, SIGKILL);
    int status = finish(child);
    ASSERT_TRUE(WIFSIGNALED(status));
    int stored = rows(cache);
    std::printf("killed after round 4 with %d sessions stored\n", stored);
    ASSERT_GE(stored, 4);

    // Resume: only the sessions without a row run
    int code = finish(start(characteriseArgs("typ_1p20V_25C", folder, "resumed"), folder / "resumed.log"));
    ASSERT_TRUE(WIFEXITED(code) && WEXITSTATUS(code) == 0) << readAll(folder / "resumed.log");
    auto resumed = summary(folder / "resumed/typ_1p20V_25C/summary.txt");
    int after = rows(cache);
    int simulated = static_cast<int>(resumed["sessions"] - resumed["cached_sessions"]);
    std::printf("resumed: %g sessions, %g replayed, %d simulated; %d rows\n", resumed["sessions"],
                resumed["cached_sessions"], simulated, after);
    EXPECT_EQ(resumed["cached_sessions"], stored);
    EXPECT_EQ(after, stored + simulated);
    EXPECT_GT(simulated, 0);

    // Replay the whole corner
    code = finish(start(characteriseArgs("typ_1p20V_25C", folder, "replayed"), folder / "replayed.log"));
    ASSERT_TRUE(WIFEXITED(code) && WEXITSTATUS(code) == 0) << readAll(folder / "replayed.log");
    auto replayed = summary(folder / "replayed/typ_1p20V_25C/summary.txt");
    EXPECT_EQ(replayed["cached_sessions"], replayed["sessions"]);
    EXPECT_EQ(replayed["cached_transients"], resumed["transients"]);
    EXPECT_EQ(rows(cache), after);
    EXPECT_EQ(withoutFirstLine(readAll(folder / "replayed/typ_1p20V_25C/cells/sg13g2_inv_8.lib")),
              withoutFirstLine(readAll(folder / "resumed/typ_1p20V_25C/cells/sg13g2_inv_8.lib")));

    // Another corner finds no row of this one
    code = finish(start(characteriseArgs("fast_1p32V_m40C", folder, "fast"), folder / "fast.log"));
    ASSERT_TRUE(WIFEXITED(code) && WEXITSTATUS(code) == 0) << readAll(folder / "fast.log");
    auto fast = summary(folder / "fast/fast_1p32V_m40C/summary.txt");
    std::printf("fast_1p32V_m40C: %g sessions, %g replayed\n", fast["sessions"], fast["cached_sessions"]);
    EXPECT_EQ(fast["cached_sessions"], 0);
    EXPECT_EQ(rows(cache), after + static_cast<int>(fast["sessions"]));
}

TEST(CacheRuns, ChangedModelByteInvalidatesTheSessionsThatReadIt) {
    auto installed = testing_support::openKit();

    // Copy the models and the set-up; link the rest of the kit
    fs::path root = testing_support::runFolder("cache_kit");
    fs::remove_all(root);
    fs::path base = root / installed.pdk;
    fs::path ngspice = base / "libs.tech/ngspice";
    fs::create_directories(ngspice);
    fs::path source = fs::path(installed.pdkRoot) / installed.pdk;
    fs::create_directory_symlink(source / "libs.ref", base / "libs.ref");
    fs::create_directory_symlink(source / "libs.tech/ngspice/osdi", ngspice / "osdi");
    fs::copy(source / "libs.tech/ngspice/models", ngspice / "models", fs::copy_options::recursive);
    fs::copy_file(installed.spiceinit, ngspice / ".spiceinit");
    auto kit = kit::openKit(root.string(), installed.pdk);

    // One operating-point session at each of two corners, both reading the low-voltage models
    auto cell = testing_support::inv8(kit);
    std::vector<spice::Session> sessions{characterise::dcSession(cell, kit::cornerFromName("typ_1p20V_25C")),
                                         characterise::dcSession(cell, kit::cornerFromName("fast_1p32V_m40C"))};
    fs::path cache = root / "cache.sqlite";
    auto run = [&](const std::string& label) {
        spice::ResultCache results(cache.string(), kit, spice::ngspiceVersion());
        auto out = spice::runSessions(kit, (root / "run").string(), sessions, 2, &results, label);
        int cached = 0;
        for (const auto& result : out) {
            EXPECT_TRUE(result.ok) << result.message;
            cached += result.cached ? 1 : 0;
        }
        std::printf("%s: %d of %zu sessions replayed\n", label.c_str(), cached, out.size());
        return cached;
    };
    auto change = [&](const std::string& name) {
        fs::path path = ngspice / "models" / name;
        std::string text = readAll(path);
        auto at = text.find("* ");
        ASSERT_NE(at, std::string::npos) << name << " has no comment";
        text[at + 1] = '#';
        std::ofstream(path, std::ios::binary) << text;
    };

    EXPECT_EQ(run("first"), 0);
    EXPECT_EQ(run("again"), 2);

    // A file that no low-voltage deck reaches
    change("cornerMOShv.lib");
    EXPECT_EQ(run("after a high-voltage model byte"), 2);

    // A comment byte of the parameters that both sessions read
    change("sg13g2_moslv_parm.lib");
    EXPECT_EQ(run("after a low-voltage parameter byte"), 0);
    EXPECT_EQ(run("and again"), 2);
}
