// Supply and temperature sweep on real runs
#include <gtest/gtest.h>
#include <sqlite3.h>
#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "scaling/sweep.h"
#include "spice/output.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

const std::string kNand3 = "sg13g2_nand3_1";
constexpr double kCold = -40.0;
constexpr double kLowSupply = 0.30;
constexpr double kSameShare = 0.005;
constexpr double kLevelShare = 0.1;

double secondsSince(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string figure(double value) {
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

std::string readAll(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Deck node of a port: supplies to vdd and ground, signals in lower case
std::string node(const std::string& port) {
    if (port == "VDD") return "vdd";
    if (port == "VSS") return "0";
    std::string name = port;
    for (char& letter : name) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return name;
}

std::string instance(const characterise::CellSetup& setup) {
    std::string line = "xdut";
    for (const auto& port : setup.ports) line += " " + node(port);
    return line + " " + setup.name + "\n";
}

// Sweep of nand3_1 A at mos_ss and -40 C down to 0.30 V, paid once by whichever test asks first
struct Nand3Sweep {
    scaling::SweepResult result;
    std::string cache;
    double seconds = 0.0;
    double cpu = 0.0;
};

const Nand3Sweep& nand3Sweep() {
    static const Nand3Sweep sweep = [] {
        Nand3Sweep run;
        auto start = std::chrono::steady_clock::now();
        double cpu = testing_support::childSeconds();
        std::string folder = testing_support::runFolder("sweep_nand3_ss_cold");
        scaling::SweepOptions options;
        options.cells = {kNand3};
        options.arcs = {kNand3 + ":A"};
        options.models = {"mos_ss"};
        options.temperatures.assign(1, kCold);
        options.top = 1.20;
        options.bottom = kLowSupply;
        options.workers = 2;
        options.out = folder;
        options.cache = folder + "/cache.sqlite";
        std::cout << "sweeping nand3_1 A at mos_ss and -40 C from 1.20 V to 0.30 V into " << folder << std::endl;
        run.result = scaling::runSweep(options);
        run.cache = options.cache;
        run.seconds = secondsSince(start);
        run.cpu = testing_support::childSeconds() - cpu;
        std::cout << "sweep done in " << std::setprecision(3) << run.seconds << " s, " << run.result.transients
                  << " transients, " << run.cpu << " s of ngspice CPU" << std::setprecision(6) << std::endl;
        return run;
    }();
    return sweep;
}

// One row of the sessions table
struct CachedSession {
    std::string key, name, output;
    int points = 0;
};

// Cache file opened with the plain SQLite API, so the tests can read and damage its rows
class CacheFile {
public:
    explicit CacheFile(const std::string& path) {
        if (sqlite3_open_v2(path.c_str(), &database_, SQLITE_OPEN_READWRITE, nullptr) != SQLITE_OK) {
            std::string message = database_ ? sqlite3_errmsg(database_) : "out of memory";
            sqlite3_close(database_);
            throw std::runtime_error("cannot open " + path + ": " + message);
        }
    }
    ~CacheFile() { sqlite3_close(database_); }
    CacheFile(const CacheFile&) = delete;
    CacheFile& operator=(const CacheFile&) = delete;

    // Rows whose name starts with prefix, by name
    std::vector<CachedSession> sessions(const std::string& prefix) {
        sqlite3_stmt* statement = prepare("SELECT key, name, output, points FROM sessions ORDER BY name");
        std::vector<CachedSession> rows;
        while (sqlite3_step(statement) == SQLITE_ROW) {
            CachedSession row{text(statement, 0), text(statement, 1), text(statement, 2),
                              sqlite3_column_int(statement, 3)};
            if (row.name.rfind(prefix, 0) == 0) rows.push_back(row);
        }
        sqlite3_finalize(statement);
        return rows;
    }

    void setOutput(const std::string& key, const std::string& output) {
        sqlite3_stmt* statement = prepare("UPDATE sessions SET output = ? WHERE key = ?");
        sqlite3_bind_text(statement, 1, output.data(), static_cast<int>(output.size()), SQLITE_TRANSIENT);
        sqlite3_bind_text(statement, 2, key.data(), static_cast<int>(key.size()), SQLITE_TRANSIENT);
        int code = sqlite3_step(statement);
        sqlite3_finalize(statement);
        if (code != SQLITE_DONE) throw std::runtime_error(std::string("update failed: ") + sqlite3_errmsg(database_));
        if (sqlite3_changes(database_) != 1) throw std::runtime_error("no row with key " + key);
    }

private:
    sqlite3_stmt* prepare(const char* query) {
        sqlite3_stmt* statement = nullptr;
        if (sqlite3_prepare_v2(database_, query, -1, &statement, nullptr) != SQLITE_OK)
            throw std::runtime_error(std::string("cannot prepare ") + query + ": " + sqlite3_errmsg(database_));
        return statement;
    }

    static std::string text(sqlite3_stmt* statement, int column) {
        const unsigned char* value = sqlite3_column_text(statement, column);
        return value ? std::string(reinterpret_cast<const char*>(value), sqlite3_column_bytes(statement, column)) : "";
    }

    sqlite3* database_ = nullptr;
};

// Fourth slew and fourth load of the shipped A to Y groups of nand3_1
struct ReferencePoint {
    double slew = 0.0;
    double load = 0.0;
};

ReferencePoint referencePoint(const kit::Kit& kit) {
    std::string path = kit.shippedLiberty("typ_1p20V_25C");
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);
    auto cell = liberty::readCell(library, header, kNand3);
    for (const auto& pin : cell.pins)
        for (const auto& timing : pin.timings) {
            if (pin.name != "Y" || timing.relatedPin != "A") continue;
            const auto& table = testing_support::timingTable(timing, "cell_rise");
            return {table.index1.at(3), table.index2.at(3)};
        }
    throw std::runtime_error(path + " has no A to Y group of " + kNand3);
}

// Session name and point index of an edge point's "NAME point P"
std::pair<std::string, int> sessionAndPoint(const std::string& text) {
    auto at = text.rfind(" point ");
    if (at == std::string::npos) throw std::runtime_error("no point in session '" + text + "'");
    return {text.substr(0, at), std::stoi(text.substr(at + 7))};
}

// Text names "point P" or "point=P", not as the start of a longer number
bool namesPoint(const std::string& text, int point) {
    for (const std::string& name : {"point " + std::to_string(point), "point=" + std::to_string(point)})
        for (auto at = text.find(name); at != std::string::npos; at = text.find(name, at + 1)) {
            auto end = at + name.size();
            if (end == text.size() || !std::isdigit(static_cast<unsigned char>(text[end]))) return true;
        }
    return false;
}

// Run cevtqa with its output and errors in files of the folder; returns its exit status, or -1
int runCevtqa(const std::vector<std::string>& args, const fs::path& folder, const std::string& label) {
    std::string command = "'" + std::string(CEVTQA_BINARY) + "'";
    for (const auto& arg : args) command += " '" + arg + "'";
    command += " > '" + (folder / (label + ".out")).string() + "' 2> '" + (folder / (label + ".err")).string() + "'";
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// One sweep point against a deck of the test's own with .temp -40
void checkSlowColdPoint() {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    const auto& sweep = nand3Sweep();
    auto kit = testing_support::openKit();
    auto setup = testing_support::nand3(kit);
    auto header = testing_support::shippedHeader(kit, "typ_1p20V_25C");
    auto reference = referencePoint(kit);
    const double vdd = kLowSupply;

    // Take both output edges at 0.30 V
    const scaling::EdgePoint* rise = nullptr;
    const scaling::EdgePoint* fall = nullptr;
    for (const auto& point : sweep.result.points)
        if (point.cell == kNand3 && point.related == "A" && point.models == "mos_ss" &&
            point.temperature == kCold && std::fabs(point.vdd - vdd) < 1e-6)
            (point.edge == "rise" ? rise : fall) = &point;
    ASSERT_TRUE(rise && fall) << "the sweep has no rise and fall point at 0.30 V";
    ASSERT_EQ(rise->state, scaling::PointState::Ok) << rise->message;
    ASSERT_EQ(fall->state, scaling::PointState::Ok) << fall->message;
    std::cout << "sweep at 0.30 V: rise " << rise->delay << " s (slew " << rise->slew << " s), fall " << fall->delay
              << " s (slew " << fall->slew << " s), from " << rise->session << std::endl;

    // Check the side levels and the load as the sweep ran them
    auto located = sessionAndPoint(rise->session);
    const std::string name = located.first;
    const int index = located.second;
    ASSERT_EQ(fall->session, rise->session);
    std::vector<CachedSession> rows;
    {
        CacheFile cache(sweep.cache);
        rows = cache.sessions(name);
    }
    auto row = std::find_if(rows.begin(), rows.end(), [&](const CachedSession& r) { return r.name == name; });
    ASSERT_NE(row, rows.end()) << "cache " << sweep.cache << " has no session " << name;
    auto stored = spice::parseOutput(row->output, row->points).at(index);
    auto sideB = stored.get("side_b"), sideC = stored.get("side_c"), load = stored.get("cl");
    ASSERT_TRUE(sideB && sideC && load) << name << " printed no side level or load";
    std::cout << "sweep side levels B " << *sideB << " V, C " << *sideC << " V, load " << *load << " F" << std::endl;
    ASSERT_NEAR(*sideB, vdd, 1e-6) << "B is not held high";
    ASSERT_NEAR(*sideC, vdd, 1e-6) << "C is not held high";
    ASSERT_NEAR(*load / reference.load, 1.0, 1e-6);

    // Set the ramps from the shipped thresholds and the time scale from the sweep's own figures
    const auto& thresholds = header.thresholds;
    double rampUp = reference.slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    double rampDown = reference.slew * header.slewDerate / (thresholds.slewUpperFall - thresholds.slewLowerFall);
    double settle = 30.0 * std::max(rise->delay, fall->delay);
    double step = std::min(rise->slew, fall->slew) / 200.0;
    double first = rampUp;
    double second = first + rampUp + settle;
    double stop = second + rampDown + settle;
    std::cout << "hand deck: slew " << reference.slew << " s, ramps " << rampUp << " and " << rampDown << " s, load "
              << reference.load << " F, edges at " << first << " and " << second << " s, stop " << stop
              << " s, step " << step << " s" << std::endl;

    // Write the deck: A rises, then falls, with B and C held high
    std::ostringstream deck;
    deck << "* nand3_1 A at 0.30 V, mos_ss, -40 C, both input edges in one transient\n"
         << ".temp -40\n.lib cornerMOSlv.lib mos_ss\n.include sg13g2_stdcell.spice\n"
         << "vdd vdd 0 " << figure(vdd) << "\n"
         << "va a 0 pwl(0 0 " << figure(first) << " 0 " << figure(first + rampUp) << " " << figure(vdd) << " "
         << figure(second) << " " << figure(vdd) << " " << figure(second + rampDown) << " 0)\n";
    for (const auto& input : setup.inputs)
        if (input != "A") deck << "v" << node(input) << " " << node(input) << " 0 " << figure(vdd) << "\n";
    deck << instance(setup) << "cload y 0 " << figure(reference.load) << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
         << "tran " << figure(step) << " " << figure(stop) << " 0 " << figure(step) << "\n"
         << "meas tran m_lv1 find v(y) at=" << figure(first) << "\n"
         << "meas tran m_lv2 find v(y) at=" << figure(second) << "\n"
         << "let m_lv3 = v(y)[length(v(y)) - 1]\n"
         << "meas tran m_fall trig v(a) val=" << figure(thresholds.inputRise * vdd) << " rise=1 targ v(y) val="
         << figure(thresholds.outputFall * vdd) << " fall=1\n"
         << "meas tran m_rise trig v(a) val=" << figure(thresholds.inputFall * vdd) << " fall=1 targ v(y) val="
         << figure(thresholds.outputRise * vdd) << " rise=1\n"
         << "echo \"cevtqa point=0 lv1=$&m_lv1 lv2=$&m_lv2 lv3=$&m_lv3 rise=$&m_rise fall=$&m_fall\"\n"
         << "quit\n.endc\n.end\n";

    // Run it and read the one line
    auto ran = std::chrono::steady_clock::now();
    auto result = spice::runSession(kit, testing_support::runFolder("sweep_nand3_hand_transient"),
                                    {"nand3_hand_transient", deck.str(), 1});
    ASSERT_TRUE(result.ok) << result.message;
    const auto& point = result.points.at(0);
    auto lv1 = point.get("lv1"), lv2 = point.get("lv2"), lv3 = point.get("lv3");
    auto ownRise = point.get("rise"), ownFall = point.get("fall");
    ASSERT_TRUE(lv1 && lv2 && lv3) << "hand deck printed no output level";
    ASSERT_TRUE(ownRise && ownFall) << "hand deck found no crossing";
    std::cout << "hand deck in " << std::setprecision(3) << secondsSince(ran) << std::setprecision(6)
              << " s: Y at " << *lv1 << ", " << *lv2 << " and " << *lv3 << " V before each edge and at the end"
              << std::endl;
    EXPECT_TRUE(characterise::settled(*lv1, vdd, vdd)) << "Y starts at " << *lv1 << " V";
    EXPECT_TRUE(characterise::settled(*lv2, 0.0, vdd)) << "Y is at " << *lv2 << " V before A falls";
    EXPECT_TRUE(characterise::settled(*lv3, vdd, vdd)) << "Y ends at " << *lv3 << " V";

    // Compare both edges
    for (auto [label, own, swept] :
         {std::tuple{"rise", *ownRise, rise->delay}, std::tuple{"fall", *ownFall, fall->delay}}) {
        double difference = own / swept - 1.0;
        std::cout << "Y " << label << ": hand deck " << own << " s, sweep " << swept << " s, difference "
                  << std::setprecision(3) << 100.0 * difference << "%" << std::setprecision(6) << std::endl;
        EXPECT_NEAR(own / swept, 1.0, kSameShare) << "Y " << label;
    }
    std::cout << "test took " << std::setprecision(3) << secondsSince(start) << " s and "
              << testing_support::childSeconds() - cpu << " s of child CPU, a sweep run here among them"
              << std::setprecision(6) << std::endl;
}

// The functional floor against operating points of the test's own, at the floor and 25 mV below
void checkFunctionalFloor() {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    const auto& sweep = nand3Sweep();
    auto kit = testing_support::openKit();
    auto setup = testing_support::nand3(kit);

    // Take the floor at mos_ss and -40 C
    const scaling::FloorRow* row = nullptr;
    for (const auto& candidate : sweep.result.floors)
        if (candidate.cell == kNand3 && candidate.models == "mos_ss" && candidate.temperature == kCold)
            row = &candidate;
    ASSERT_NE(row, nullptr) << "the sweep has no floor of nand3_1 at mos_ss and -40 C";
    ASSERT_TRUE(row->floor.found) << row->floor.message;
    ASSERT_GT(row->floor.vdd, 0.10);
    std::cout << "sweep floor of nand3_1 at mos_ss and -40 C: " << row->floor.vdd << " V; " << row->floor.message
              << std::endl;

    // Run all eight vectors at the floor and one step below
    const std::uint32_t vectors = 1u << setup.inputs.size();
    const std::uint32_t allHigh = vectors - 1;
    std::string folder = testing_support::runFolder("sweep_nand3_hand_floor");
    std::vector<int> misses;
    for (double vdd : {row->floor.vdd, row->floor.vdd - 0.025}) {
        std::ostringstream deck;
        deck << "* nand3_1 operating points at " << figure(vdd) << " V, mos_ss, -40 C\n"
             << ".temp -40\n.lib cornerMOSlv.lib mos_ss\n.include sg13g2_stdcell.spice\n"
             << "vdd vdd 0 " << figure(vdd) << "\n";
        for (const auto& input : setup.inputs) deck << "vin_" << node(input) << " " << node(input) << " 0 0\n";
        deck << instance(setup) << ".control\nset num_threads=1\necho \"cevtqa ready\"\n";
        for (std::uint32_t vector = 0; vector < vectors; ++vector) {
            for (std::size_t k = 0; k < setup.inputs.size(); ++k)
                deck << "alter vin_" << node(setup.inputs[k]) << " dc = " << figure((vector >> k) & 1u ? vdd : 0.0)
                     << "\n";
            deck << "op\nlet level = v(" << node(setup.output) << ")\n"
                 << "echo \"cevtqa point=" << vector << " out=$&level\"\n";
        }
        deck << "quit\n.endc\n.end\n";

        std::string name = "nand3_floor_" + figure(vdd) + "V";
        std::replace(name.begin(), name.end(), '.', 'p');
        auto result = spice::runSession(kit, folder + "/" + name, {name, deck.str(), static_cast<int>(vectors)});
        ASSERT_TRUE(result.ok) << result.message;

        // Judge every vector against its rail, NAND3 low only with every input high
        int missed = 0;
        std::uint32_t worst = 0;
        double worstShare = -1.0, worstLevel = 0.0;
        for (std::uint32_t vector = 0; vector < vectors; ++vector) {
            auto level = result.points.at(vector).get("out");
            ASSERT_TRUE(level.has_value()) << name << " printed no level for vector " << vector;
            double rail = vector == allHigh ? 0.0 : vdd;
            double share = std::fabs(*level - rail) / vdd;
            if (share > kLevelShare) ++missed;
            if (share > worstShare) {
                worstShare = share;
                worst = vector;
                worstLevel = *level;
            }
        }
        std::cout << "hand operating points at " << vdd << " V: " << missed << " of " << vectors
                  << " vectors miss; worst vector " << worst << " at " << worstLevel << " V, "
                  << std::setprecision(3) << 100.0 * worstShare << "% of vdd from its rail" << std::setprecision(6)
                  << std::endl;
        misses.push_back(missed);
    }
    EXPECT_EQ(misses[0], 0) << "a vector misses at the floor";
    EXPECT_GT(misses[1], 0) << "every vector still meets 25 mV below the floor";
    std::cout << "test took " << std::setprecision(3) << secondsSince(start) << " s and "
              << testing_support::childSeconds() - cpu << " s of child CPU" << std::setprecision(6) << std::endl;
}

}  // namespace

// Both checks share one sweep, because ctest runs every test in a process of its own
TEST(SweepSecondSimulation, Nand3SlowColdPointAndFunctionalFloor) {
    checkSlowColdPoint();
    checkFunctionalFloor();
}

TEST(SweepResult, GarbledAndMissingCachedPointsFailWithSessionAndPoint) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    fs::path folder = testing_support::runFolder("sweep_cached_points");
    std::string cachePath = (folder / "cache.sqlite").string();
    const std::vector<std::string> args{"sweep", "--cells", "sg13g2_inv_8", "--arcs", "sg13g2_inv_8:A",
                                        "--models", "mos_tt", "--temperatures", "25", "--top", "1.20",
                                        "--bottom", "1.15", "-j", "2", "--out", folder.string(),
                                        "--cache", cachePath};
    const std::string prefix = "sg13g2_inv_8_A_mos_tt_";

    // Fill the cache
    std::cout << "first sweep of inv_8 A into " << folder.string() << std::endl;
    int status = runCevtqa(args, folder, "first");
    ASSERT_EQ(status, 0) << readAll(folder / "first.err");

    // Pick two sweep rows with a d1 field
    std::vector<CachedSession> rows;
    {
        CacheFile cache(cachePath);
        for (const auto& row : cache.sessions(prefix))
            if (row.output.find("d1=") != std::string::npos) rows.push_back(row);
    }
    ASSERT_GE(rows.size(), 2u) << "fewer than two sweep sessions with d1 in " << cachePath;
    const auto& garbled = rows[0];
    const auto& shortened = rows[1];

    // Garble the first d1 value of one row
    auto at = garbled.output.find("d1=") + 3;
    auto end = std::min(garbled.output.find_first_of(" \n", at), garbled.output.size());
    std::string output = garbled.output.substr(0, at) + "x" + garbled.output.substr(end);
    auto lineStart = garbled.output.rfind('\n', at);
    lineStart = lineStart == std::string::npos ? 0 : lineStart + 1;
    auto pointAt = garbled.output.find("point=", lineStart);
    ASSERT_LT(pointAt, at) << "the d1 line of " << garbled.name << " has no point number";
    int garbledPoint = std::stoi(garbled.output.substr(pointAt + 6));
    CacheFile(cachePath).setOutput(garbled.key, output);
    std::cout << "garbled d1 of " << garbled.name << " point " << garbledPoint << std::endl;

    // Run again on the garbled row
    status = runCevtqa(args, folder, "garbled");
    std::string errors = readAll(folder / "garbled.err");
    std::cout << "garbled row: exit status " << status << ", " << errors;
    EXPECT_NE(status, 0);
    EXPECT_NE(errors.find(garbled.name), std::string::npos) << "the error does not name " << garbled.name;
    EXPECT_TRUE(namesPoint(errors, garbledPoint)) << "the error does not name point " << garbledPoint;

    // Restore it and drop point 0 from another row
    CacheFile(cachePath).setOutput(garbled.key, garbled.output);
    const std::string pointLine = "cevtqa point=0 ";
    auto line = shortened.output.find(pointLine);
    ASSERT_NE(line, std::string::npos) << shortened.name << " has no point 0 line";
    auto lineEnd = shortened.output.find('\n', line);
    lineEnd = lineEnd == std::string::npos ? shortened.output.size() : lineEnd + 1;
    CacheFile(cachePath).setOutput(shortened.key, shortened.output.substr(0, line) + shortened.output.substr(lineEnd));
    std::cout << "removed point 0 of " << shortened.name << std::endl;

    // Run again on the row without its point
    status = runCevtqa(args, folder, "missing");
    errors = readAll(folder / "missing.err");
    std::cout << "missing point: exit status " << status << ", " << errors;
    EXPECT_NE(status, 0);
    EXPECT_NE(errors.find(shortened.name), std::string::npos) << "the error does not name " << shortened.name;
    EXPECT_TRUE(namesPoint(errors, 0)) << "the error does not name point 0";
    std::cout << "test took " << std::setprecision(3) << secondsSince(start) << " s and "
              << testing_support::childSeconds() - cpu << " s of child CPU" << std::setprecision(6) << std::endl;
}
