// Committed delay fits against runs of their own
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "compare/csv.h"
#include "scaling/fits.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
namespace fs = std::filesystem;

namespace {

const std::string kFits = std::string(CEVTQA_SOURCE_DIR) + "/reports/delay_fits.csv";

std::string figure(double value) {
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

const scaling::FitRow& rowOf(const std::vector<scaling::FitRow>& rows, const std::string& cell, const std::string& edge,
                             const std::string& models, double temperature) {
    for (const auto& row : rows)
        if (row.cell == cell && row.related == "A" && row.edge == edge && row.models == models &&
            !row.interpolated && std::fabs(row.temperature - temperature) < 1e-9)
            return row;
    throw std::runtime_error(kFits + " has no " + cell + " A " + edge + " " + models + " fit at " +
                             std::to_string(temperature) + " C");
}

// Run cevtqa with its output in files of the folder; returns its exit status, or -1
int runCevtqa(const std::vector<std::string>& args, const fs::path& folder, const std::string& label) {
    std::string command = "'" + std::string(CEVTQA_BINARY) + "'";
    for (const auto& arg : args) command += " '" + arg + "'";
    command += " > '" + (folder / (label + ".out")).string() + "' 2>&1";
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string readAll(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

// nand3_1 A at 40 C and 0.575 V, a held-out temperature and a midpoint, from the fits at 25 C and 55 C
TEST(FitSecondSimulation, HeldOutDelayAgainstOwnDeck) {
    const double vdd = 0.575, temperature = 40.0;
    auto rows = scaling::readFits(kFits);
    auto kit = testing_support::openKit();
    auto setup = testing_support::nand3(kit);
    auto header = testing_support::shippedHeader(kit, "typ_1p20V_25C");
    auto library = liberty::parseFile(kit.shippedLiberty("typ_1p20V_25C"));
    auto cell = liberty::readCell(library, header, setup.name);
    double slew = 0.0, load = 0.0;
    for (const auto& pin : cell.pins)
        for (const auto& timing : pin.timings)
            if (pin.name == "Y" && timing.relatedPin == "A") {
                const auto& table = testing_support::timingTable(timing, "cell_rise");
                slew = table.index1.at(3);
                load = table.index2.at(3);
            }
    ASSERT_GT(slew, 0.0) << "no A to Y group";

    // Predict both edges
    double predicted[2];
    const char* edges[] = {"rise", "fall"};
    for (int e = 0; e < 2; ++e) {
        const auto& lower = rowOf(rows, setup.name, edges[e], "mos_tt", 25.0);
        const auto& upper = rowOf(rows, setup.name, edges[e], "mos_tt", 55.0);
        predicted[e] = scaling::interpolatedDelay(lower.fit, upper.fit, vdd, temperature);
        std::cout << "fits predict Y " << edges[e] << " " << predicted[e] << " s at " << vdd << " V and " << temperature
                  << " C" << std::endl;
    }

    // Write a deck of the test's own: A rises, then falls, with B and C held high
    const auto& thresholds = header.thresholds;
    double rampUp = slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    double rampDown = slew * header.slewDerate / (thresholds.slewUpperFall - thresholds.slewLowerFall);
    double settle = 30.0 * std::max(predicted[0], predicted[1]);
    double step = std::min(predicted[0], predicted[1]) / 300.0;
    double first = rampUp, second = first + rampUp + settle, stop = second + rampDown + settle;
    std::ostringstream deck;
    deck << "* nand3_1 A at 0.575 V, mos_tt, 40 C\n"
         << ".temp 40\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
         << "vdd vdd 0 " << figure(vdd) << "\n"
         << "va a 0 pwl(0 0 " << figure(first) << " 0 " << figure(first + rampUp) << " " << figure(vdd) << " "
         << figure(second) << " " << figure(vdd) << " " << figure(second + rampDown) << " 0)\n";
    for (const auto& input : setup.inputs)
        if (input != "A")
            deck << "v" << spice::nodeName(input) << " " << spice::nodeName(input) << " 0 " << figure(vdd) << "\n";
    deck << "xdut " << spice::portNodes(setup.ports) << " " << setup.name << "\ncload y 0 " << figure(load) << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
         << "tran " << figure(step) << " " << figure(stop) << " 0 " << figure(step) << "\n"
         << "meas tran m_lv2 find v(y) at=" << figure(second) << "\n"
         << "let m_lv3 = v(y)[length(v(y)) - 1]\n"
         << "meas tran m_fall trig v(a) val=" << figure(thresholds.inputRise * vdd) << " rise=1 targ v(y) val="
         << figure(thresholds.outputFall * vdd) << " fall=1\n"
         << "meas tran m_rise trig v(a) val=" << figure(thresholds.inputFall * vdd) << " fall=1 targ v(y) val="
         << figure(thresholds.outputRise * vdd) << " rise=1\n"
         << "echo \"cevtqa point=0 lv2=$&m_lv2 lv3=$&m_lv3 rise=$&m_rise fall=$&m_fall\"\n"
         << "quit\n.endc\n.end\n";
    auto result = spice::runSession(kit, testing_support::runFolder("fit_held_out_delay"),
                                    {"fit_held_out_delay", deck.str(), 1});
    ASSERT_TRUE(result.ok) << result.message;
    const auto& point = result.points.at(0);
    auto lv2 = point.get("lv2"), lv3 = point.get("lv3"), rise = point.get("rise"), fall = point.get("fall");
    ASSERT_TRUE(lv2 && lv3 && rise && fall) << "the deck printed no level or crossing";
    EXPECT_TRUE(characterise::settled(*lv2, 0.0, vdd)) << "Y is at " << *lv2 << " V before A falls";
    EXPECT_TRUE(characterise::settled(*lv3, vdd, vdd)) << "Y ends at " << *lv3 << " V";

    // Judge both edges by the gate's bound
    double measured[2] = {*rise, *fall};
    for (int e = 0; e < 2; ++e) {
        scaling::GatePoint gatePoint{predicted[e], measured[e], edges[e]};
        std::cout << "Y " << edges[e] << ": own deck " << measured[e] << " s, fits " << predicted[e] << " s, "
                  << std::setprecision(3) << 100.0 * (predicted[e] / measured[e] - 1.0) << "%, "
                  << scaling::boundShare(gatePoint) << " of the bound" << std::setprecision(6) << std::endl;
        EXPECT_LE(scaling::boundShare(gatePoint), 1.0) << edges[e];
    }
}

// The fresh check on inv_8 A at mos_tt passes with the committed rows and misses with every K ten times larger
TEST(FreshCheck, CommittedRowsPassAndTenfoldKMisses) {
    fs::path folder = testing_support::runFolder("fresh_check");
    std::ifstream in(kFits);
    ASSERT_TRUE(in) << kFits;
    std::ofstream clean(folder / "clean.csv"), tenfold(folder / "tenfold.csv");
    int kept = 0;
    for (std::string line; std::getline(in, line);) {
        bool keep = line.rfind("#", 0) == 0 || line.rfind("cell,", 0) == 0 ||
                    (line.rfind("sg13g2_inv_8,A,combinational,", 0) == 0 && line.find(",mos_tt,") != std::string::npos);
        if (!keep) continue;
        clean << line << "\n";
        if (line.rfind("sg13g2_inv_8", 0) != 0) {
            tenfold << line << "\n";
            continue;
        }
        ++kept;

        // Scale K of every part
        auto fields = compare::splitCsvRow(line, "tenfold");
        for (std::size_t p = 0; 19 + 4 * p < fields.size(); ++p)
            if (!fields[19 + 4 * p].empty()) fields[19 + 4 * p] = figure(10.0 * std::stod(fields[19 + 4 * p]));
        for (std::size_t f = 0; f < fields.size(); ++f) tenfold << (f ? "," : "") << fields[f];
        tenfold << "\n";
    }
    clean.close();
    tenfold.close();
    ASSERT_GE(kept, 14) << "inv_8 A at mos_tt has too few rows in " << kFits;

    std::string pending = std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending";
    std::string cache = (folder / "cache.sqlite").string();
    int status = runCevtqa({"heldout", "--fits", (folder / "clean.csv").string(), "--pending", pending, "--out",
                            (folder / "clean").string(), "-j", "2", "--cache", cache}, folder, "clean");
    std::string out = readAll(folder / "clean.out");
    std::cout << out;
    EXPECT_EQ(status, 0) << out;
    EXPECT_NE(out.find("edges judged"), std::string::npos);

    status = runCevtqa({"heldout", "--fits", (folder / "tenfold.csv").string(), "--pending", pending, "--out",
                        (folder / "tenfold").string(), "-j", "2", "--cache", cache}, folder, "tenfold");
    out = readAll(folder / "tenfold.out");
    std::cout << out;
    EXPECT_EQ(status, 3) << out;
    EXPECT_NE(out.find("held-out check: missed: sg13g2_inv_8 A"), std::string::npos) << out;
}
