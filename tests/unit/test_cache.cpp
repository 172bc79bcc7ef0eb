// Result cache: keys, reached kit files and unreadable files
#include <gtest/gtest.h>
#include <sqlite3.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>
#include <vector>

#include "spice/cache.h"
#include "spice/output.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

const std::string kVersion = "******\n** ngspice-45 : Circuit level simulation program";

std::string readAll(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Made-up kit of tests/cases/cache, copied so that a test may change its files
kit::Kit copiedKit(const std::string& name) {
    fs::path root = fs::temp_directory_path() / ("cevtqa_cache_" + name);
    fs::remove_all(root);
    fs::copy(fs::path(CEVTQA_CASES) / "cache/kit", root, fs::copy_options::recursive);
    kit::Kit kit;
    kit.pdkRoot = root.string();
    kit.pdk = "ihp-sg13g2";
    kit.spiceinit = (root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").string();
    return kit;
}

fs::path modelFile(const kit::Kit& kit, const std::string& name) {
    return fs::path(kit.pdkRoot) / "ihp-sg13g2/libs.tech/ngspice/models" / name;
}

void changeOneByte(const fs::path& path) {
    std::string text = readAll(path);
    text[0] = text[0] == '*' ? '$' : '*';
    std::ofstream(path, std::ios::binary) << text;
}

std::string deck(const std::string& corner, const std::string& models, double temperature) {
    return "* cevtqa operating points: sg13g2_inv_1 at " + corner + "\n.lib cornerMOSlv.lib " + models +
           "\n.include sg13g2_stdcell.spice\n.control\noption temp=" + std::to_string(temperature) + "\n.endc\n";
}

spice::SessionResult finished(const fs::path& folder, const std::string& log, bool ok) {
    fs::create_directories(folder);
    std::ofstream(folder / "session.log") << log;
    spice::SessionResult result;
    result.ok = ok;
    result.message = ok ? "" : "ngspice exited with status 1";
    result.seconds = 0.5;
    result.log = (folder / "session.log").string();
    return result;
}

fs::path freshFile(const std::string& name) {
    fs::path path = fs::temp_directory_path() / ("cevtqa_cache_" + name + ".sqlite");
    fs::remove(path);
    return path;
}

}  // namespace

TEST(Sha256, StandardVectors) {
    EXPECT_EQ(spice::sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(spice::sha256Hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(ReachedFiles, OnlyTheNamedSectionAndWhatItIncludes) {
    auto kit = copiedKit("reach");
    auto files = spice::reachedFiles(kit, deck("typ_1p20V_25C", "mos_tt", 25));
    auto has = [&](const std::string& end) {
        for (const auto& file : files)
            if (file.size() >= end.size() && file.compare(file.size() - end.size(), end.size(), end) == 0) return true;
        return false;
    };

    // Check the typical section's files
    for (const auto& end : {"/.spiceinit", "/osdi/device.osdi", "/cornerMOSlv.lib", "/tt_only.lib", "/shared.lib",
                            "/parm.lib", "/sg13g2_stdcell.spice"})
        EXPECT_TRUE(has(end)) << end;
    EXPECT_FALSE(has("/ss_only.lib"));
    EXPECT_FALSE(has("/unreached.lib"));
    EXPECT_FALSE(has("/commented.osdi"));
    EXPECT_EQ(files.size(), 7u);

    // Check the slow section's own file
    auto slow = spice::reachedFiles(kit, deck("slow_1p08V_125C", "mos_ss", 125));
    EXPECT_EQ(slow.size(), 7u);
    EXPECT_NE(files, slow);
}

TEST(ReachedFiles, MissingSectionFileOrBinaryFails) {
    auto kit = copiedKit("missing");
    EXPECT_THROW(spice::reachedFiles(kit, deck("typ_1p20V_25C", "mos_xx", 25)), spice::CacheError);
    EXPECT_THROW(spice::reachedFiles(kit, deck("typ_1p20V_25C", "mos_gone", 25)), spice::CacheError);
    EXPECT_THROW(spice::reachedFiles(kit, ".include nowhere.spice\n"), spice::CacheError);
    kit.spiceinit = (fs::path(kit.pdkRoot) / "ihp-sg13g2/libs.tech/ngspice/missing_osdi.spiceinit").string();
    EXPECT_THROW(spice::reachedFiles(kit, deck("typ_1p20V_25C", "mos_tt", 25)), spice::CacheError);
}

TEST(ResultCache, SamePointAtTwoCornersGivesTwoKeys) {
    auto kit = copiedKit("corners");
    spice::ResultCache cache(freshFile("corners").string(), kit, kVersion);
    spice::Session typical{"typ", deck("typ_1p20V_25C", "mos_tt", 25), 1};
    spice::Session again{"typ again", deck("typ_1p20V_25C", "mos_tt", 25), 1};
    spice::Session slow{"slow", deck("slow_1p08V_125C", "mos_ss", 125), 1};
    spice::Session sameModels{"other temperature", deck("typ_1p20V_m40C", "mos_tt", -40), 1};
    EXPECT_EQ(cache.key(typical), cache.key(again));
    EXPECT_NE(cache.key(typical), cache.key(slow));
    EXPECT_NE(cache.key(typical), cache.key(sameModels));

    // Store the typical point and look up the others
    cache.store(typical, finished(fs::temp_directory_path() / "cevtqa_cache_corners_run", "cevtqa ready\ncevtqa point=0 delay=1e-10\n", true));
    EXPECT_TRUE(cache.find(again).has_value());
    EXPECT_FALSE(cache.find(slow).has_value());
    EXPECT_FALSE(cache.find(sameModels).has_value());
    EXPECT_EQ(cache.rows(), 1);
}

TEST(ResultCache, KeyFollowsNgspiceVersionAndPointCount) {
    auto kit = copiedKit("version");
    spice::ResultCache first(freshFile("version1").string(), kit, kVersion);
    spice::ResultCache second(freshFile("version2").string(), kit, "** ngspice-44 : Circuit level simulation program");
    spice::Session session{"s", deck("typ_1p20V_25C", "mos_tt", 25), 1};
    spice::Session more{"s", session.deck, 2};
    EXPECT_NE(first.key(session), second.key(session));
    EXPECT_NE(first.key(session), first.key(more));
}

TEST(ResultCache, ChangedByteInAReachedFileChangesTheKey) {
    auto kit = copiedKit("byte");
    spice::Session typical{"typ", deck("typ_1p20V_25C", "mos_tt", 25), 1};
    spice::Session slow{"slow", deck("slow_1p08V_125C", "mos_ss", 125), 1};
    std::string typicalKey, slowKey;
    {
        spice::ResultCache cache(freshFile("byte").string(), kit, kVersion);
        typicalKey = cache.key(typical);
        slowKey = cache.key(slow);
    }

    // Change a file that neither section reaches, then one that only the slow section reaches
    changeOneByte(modelFile(kit, "unreached.lib"));
    {
        spice::ResultCache cache(freshFile("byte").string(), kit, kVersion);
        EXPECT_EQ(cache.key(typical), typicalKey);
        EXPECT_EQ(cache.key(slow), slowKey);
    }
    changeOneByte(modelFile(kit, "ss_only.lib"));
    {
        spice::ResultCache cache(freshFile("byte").string(), kit, kVersion);
        EXPECT_EQ(cache.key(typical), typicalKey);
        EXPECT_NE(cache.key(slow), slowKey);
        slowKey = cache.key(slow);
    }

    // Change a file that both reach
    changeOneByte(modelFile(kit, "parm.lib"));
    spice::ResultCache cache(freshFile("byte").string(), kit, kVersion);
    EXPECT_NE(cache.key(typical), typicalKey);
    EXPECT_NE(cache.key(slow), slowKey);
}

TEST(ResultCache, ReplaysPointsAndStoresNoFailedSession) {
    auto kit = copiedKit("replay");
    fs::path path = freshFile("replay");
    spice::Session good{"good", deck("typ_1p20V_25C", "mos_tt", 25), 2};
    spice::Session bad{"bad", deck("slow_1p08V_125C", "mos_ss", 125), 1};
    {
        spice::ResultCache cache(path.string(), kit, kVersion);
        fs::path run = fs::temp_directory_path() / "cevtqa_cache_replay_run";
        cache.store(good, finished(run / "good",
                                   "cevtqa ready\nsome ngspice chatter\ncevtqa point=0 delay=1e-10\n"
                                   "Error: step too small\ncevtqa point=1 delay=\n",
                                   true));
        cache.store(bad, finished(run / "bad", "cevtqa ready\n", false));

        // Leave out sessions that did not run to their end
        spice::Session killed{"killed", deck("typ_1p50V_25C", "mos_tt", 25), 1};
        auto environment = finished(run / "killed", "", false);
        environment.environment = true;
        cache.store(killed, environment);
        EXPECT_EQ(cache.rows(), 1);
    }

    // Reopen and replay
    spice::ResultCache cache(path.string(), kit, kVersion);
    auto replayed = cache.find(good);
    ASSERT_TRUE(replayed.has_value());
    EXPECT_TRUE(replayed->cached);
    EXPECT_TRUE(replayed->ok);
    ASSERT_EQ(replayed->points.size(), 2u);
    EXPECT_DOUBLE_EQ(*replayed->points[0].get("delay"), 1e-10);
    EXPECT_FALSE(replayed->points[1].get("delay").has_value());
    ASSERT_EQ(replayed->points[1].messages.size(), 1u);
    EXPECT_EQ(replayed->points[1].messages[0], "Error: step too small");

    // A failed session runs again, so a retry after a crash meets ngspice, not its stored failure
    EXPECT_FALSE(cache.find(bad).has_value());
}

TEST(ResultCache, RowMissingAPointFails) {
    auto kit = copiedKit("count");
    spice::ResultCache cache(freshFile("count").string(), kit, kVersion);
    spice::Session session{"s", deck("typ_1p20V_25C", "mos_tt", 25), 2};
    cache.store(session, finished(fs::temp_directory_path() / "cevtqa_cache_count_run", "cevtqa point=0 a=1\n", true));
    EXPECT_THROW(cache.find(session), spice::CacheError);
}

TEST(ResultCache, GarbledFileFailsWithItsPathAndStaysAsItIs) {
    auto kit = copiedKit("garbled");
    for (const std::string& text : {std::string("this is no database, and it is long enough to be read as a header\n"),
                                   std::string("SQLite format 3")}) {
        fs::path path = freshFile("garbled");
        std::ofstream(path, std::ios::binary) << text;
        try {
            spice::ResultCache cache(path.string(), kit, kVersion);
            ADD_FAILURE() << "a garbled cache opened";
        } catch (const spice::CacheError& error) {
            EXPECT_NE(std::string(error.what()).find(path.string()), std::string::npos) << error.what();
        }
        EXPECT_EQ(readAll(path), text);
    }
}

TEST(ResultCache, TruncatedCacheFails) {
    auto kit = copiedKit("truncated");
    fs::path path = freshFile("truncated");
    {
        spice::ResultCache cache(path.string(), kit, kVersion);
        fs::path run = fs::temp_directory_path() / "cevtqa_cache_truncated_run";
        std::string lines;
        for (int point = 0; point < 400; ++point) lines += "cevtqa point=" + std::to_string(point) + " delay=1e-10\n";
        for (int session = 0; session < 20; ++session)
            cache.store({"s", deck("typ_1p20V_25C", "mos_tt", session), 400}, finished(run, lines, true));
    }

    // Cut the file in half
    std::string text = readAll(path);
    std::ofstream(path, std::ios::binary) << text.substr(0, text.size() / 2);
    EXPECT_THROW(spice::ResultCache(path.string(), kit, kVersion), spice::CacheError);
}

TEST(ResultCache, ForeignDatabaseFails) {
    auto kit = copiedKit("foreign");
    auto execute = [](const fs::path& path, const char* statement) {
        sqlite3* database = nullptr;
        ASSERT_EQ(sqlite3_open(path.string().c_str(), &database), SQLITE_OK);
        EXPECT_EQ(sqlite3_exec(database, statement, nullptr, nullptr, nullptr), SQLITE_OK);
        sqlite3_close(database);
    };

    // Another program's database
    fs::path foreign = freshFile("foreign");
    execute(foreign, "CREATE TABLE results (name TEXT, value REAL)");
    EXPECT_THROW(spice::ResultCache(foreign.string(), kit, kVersion), spice::CacheError);

    // Another schema number
    fs::path other = freshFile("schema");
    { spice::ResultCache cache(other.string(), kit, kVersion); }
    execute(other, "UPDATE meta SET value = '7' WHERE name = 'schema'");
    EXPECT_THROW(spice::ResultCache(other.string(), kit, kVersion), spice::CacheError);
}

TEST(ResultCache, EmptyVersionLineFails) {
    auto kit = copiedKit("noversion");
    EXPECT_THROW(spice::ResultCache(freshFile("noversion").string(), kit, ""), spice::CacheError);
}

TEST(ResultCache, ZeroByteFileBecomesACache) {
    auto kit = copiedKit("zero");
    fs::path path = freshFile("zero");
    std::ofstream(path, std::ios::binary).flush();
    {
        spice::ResultCache cache(path.string(), kit, kVersion);
        EXPECT_EQ(cache.rows(), 0);
    }
    EXPECT_NO_THROW(spice::ResultCache(path.string(), kit, kVersion));
}

TEST(ResultCache, TwoRunsOnANewFileAtOnce) {
    auto kit = copiedKit("two");
    fs::path path = freshFile("two");
    fs::path run = fs::temp_directory_path() / "cevtqa_cache_two_run";
    fs::create_directories(run);
    std::ofstream(run / "session.log") << "cevtqa point=0 delay=1e-10\n";

    // Open and store from two connections at once, each its own rows
    std::vector<std::string> errors(2);
    auto work = [&](int worker) {
        try {
            spice::ResultCache cache(path.string(), kit, kVersion);
            for (int session = 0; session < 40; ++session) {
                spice::SessionResult result;
                result.ok = true;
                result.log = (run / "session.log").string();
                cache.store({"s", deck("typ_1p20V_25C", "mos_tt", 100 * worker + session), 1}, result);
            }
        } catch (const std::exception& error) {
            errors[worker] = error.what();
        }
    };
    std::thread first(work, 0), second(work, 1);
    first.join();
    second.join();
    EXPECT_EQ(errors[0], "");
    EXPECT_EQ(errors[1], "");
    EXPECT_EQ(spice::ResultCache(path.string(), kit, kVersion).rows(), 80);
}
