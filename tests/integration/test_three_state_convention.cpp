// Sign-off's ebufn_4 items at the consistent load
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <nlohmann/json.hpp>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "char/measure.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/table.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;
using json = nlohmann::json;

namespace {

const std::string kCell = "sg13g2_ebufn_4";
const std::string kTypical = "typ_1p20V_25C";

// Sign-off's bound: 5% of the simulated figure or 2 ps, whichever is larger
constexpr double kShare = 0.05;
constexpr double kLeast = 2e-12;
constexpr std::size_t kFewestItems = 8;

// Sign-off prints 4 significant digits, so a printed slew or load this close to an index value or to the middle of
// two neighbours is taken to be that value
constexpr double kPrintedShare = 6e-4;

// The report's table figure must be the library's own at the point
constexpr double kTableShare = 1e-4;
constexpr double kTableLeast = 0.02e-12;

// Start of the input ramp
constexpr double kQuiet = 50e-12;

enum class Arc { Data, Enable };

// One delay or slew item of sign-off
struct Item {
    std::string name;
    std::string quantity;  // delay or slew
    Arc arc = Arc::Data;
    bool rises = false;
    double printedSlew = 0.0;  // SI, as the text gives them
    double printedLoad = 0.0;
    double slew = 0.0;  // SI, on the written index where the printed figure rounds it
    double load = 0.0;
    bool onIndex = true;
    double table = 0.0;
    std::optional<double> signoff;
    std::size_t point = 0;
    std::size_t indexPoint = 0;  // the same point with the index as the capacitor, as sign-off runs it
};

// One transient: both figures of an edge at one slew and load
struct Point {
    Arc arc = Arc::Data;
    bool rises = false;
    double slew = 0.0;
    double load = 0.0;
    double capacitor = 0.0;
    bool atIndex = false;
    double ramp = 0.0;
    double step = 0.0;
    double stop = 0.0;
    std::size_t session = 0;
    std::size_t line = 0;  // point number within its session
};

std::string reportPath() {
    const char* chosen = std::getenv("CEVTQA_SIGNOFF_REPORT");
    if (chosen && *chosen) return chosen;
    return std::string(CEVTQA_SOURCE_DIR) + "/build/signoff/cevtqa/report.json";
}

std::string arcName(Arc arc) { return arc == Arc::Data ? "A-Z" : "TE_B-Z~neg"; }

// Index value or middle of two neighbours that the printed figure rounds, else the printed figure
double onIndex(double printed, const std::vector<double>& index, bool& found) {
    std::vector<double> candidates = index;
    for (std::size_t k = 0; k + 1 < index.size(); ++k) candidates.push_back(0.5 * (index[k] + index[k + 1]));
    double nearest = printed;
    double distance = std::numeric_limits<double>::infinity();
    for (double candidate : candidates)
        if (std::fabs(candidate - printed) < distance) {
            distance = std::fabs(candidate - printed);
            nearest = candidate;
        }
    found = distance <= kPrintedShare * std::fabs(nearest);
    return found ? nearest : printed;
}

bool sameValue(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

// Z group of the arc in the written cell
const liberty::ShippedTiming* findGroup(const liberty::ShippedPin& pin, Arc arc) {
    for (const auto& timing : pin.timings) {
        if (arc == Arc::Data && timing.relatedPin == "A" && timing.timingType == "combinational") return &timing;
        if (arc == Arc::Enable && timing.relatedPin == "TE_B" && timing.timingType == "three_state_enable")
            return &timing;
    }
    return nullptr;
}

// Deck of one arc, one transient per point. The data arc starts from the operating point with TE_B low; the enable
// arc holds A at the level that drives the edge and sets Z to the other rail, since the driver is off before TE_B falls.
spice::Session arcSession(Arc arc, const std::vector<Point>& points, const std::vector<std::size_t>& chosen,
                          const std::vector<std::string>& ports, const liberty::Header& header, const kit::Corner& corner) {
    auto number = [](double value) { return spice::number(value); };
    const auto& t = header.thresholds;
    const double vdd = corner.vdd;

    std::ostringstream deck;
    deck << "* " << kCell << " " << arcName(arc) << " at the capacitor of the consistent load\n"
         << ".param vdd=" << number(vdd) << " ta=" << number(kQuiet)
         << " ramp=1e-10 cz=1e-15 a0=0 a1=0 te0=0 te1=0 zstart=0\n"
         << ".lib cornerMOSlv.lib " << corner.models << "\n"
         << ".include sg13g2_stdcell.spice\n\n"
         << "vdd vdd 0 {vdd}\n"
         << "va a 0 pwl(0 {a0} {ta} {a0} {ta+ramp} {a1})\n"
         << "vte te_b 0 pwl(0 {te0} {ta} {te0} {ta+ramp} {te1})\n"
         << "xdut " << spice::portNodes(ports) << " " << kCell << "\n"
         << "cz z 0 {cz}\n";
    if (arc == Arc::Enable) deck << ".ic v(z)={zstart}\n";
    deck << "\n.control\nset num_threads=1\necho \"cevtqa ready\"\n";

    for (std::size_t k : chosen) {
        const Point& p = points[k];
        double a0 = 0.0, a1 = 0.0, te0 = 0.0, te1 = 0.0;
        std::string input = "a", inputEdge = p.rises ? "rise" : "fall";
        if (arc == Arc::Data) {
            a0 = p.rises ? 0.0 : vdd;
            a1 = vdd - a0;
        } else {
            a0 = a1 = p.rises ? vdd : 0.0;
            te0 = vdd;
            input = "te_b";
            inputEdge = "fall";
        }
        std::string edge = p.rises ? "rise" : "fall";
        double in = (inputEdge == "rise" ? t.inputRise : t.inputFall) * vdd;
        double out = (p.rises ? t.outputRise : t.outputFall) * vdd;
        double first = (p.rises ? t.slewLowerRise : t.slewUpperFall) * vdd;
        double last = (p.rises ? t.slewUpperRise : t.slewLowerFall) * vdd;
        double rampLow = (inputEdge == "rise" ? t.slewLowerRise : t.slewUpperFall) * vdd;
        double rampHigh = (inputEdge == "rise" ? t.slewUpperRise : t.slewLowerFall) * vdd;

        deck << "\n* point " << p.line << ": " << (p.rises ? "rising" : "falling") << " Z, slew "
             << number(p.slew) << ", load " << number(p.load) << "\n"
             << "alterparam ramp = " << number(p.ramp) << "\n"
             << "alterparam cz = " << number(p.capacitor) << "\n"
             << "alterparam a0 = " << number(a0) << "\nalterparam a1 = " << number(a1) << "\n"
             << "alterparam te0 = " << number(te0) << "\nalterparam te1 = " << number(te1) << "\n"
             << "alterparam zstart = " << number(p.rises ? 0.0 : vdd) << "\n"
             << "reset\noption temp=" << number(corner.temperature) << "\n"
             << "tran " << number(p.step) << " " << number(p.stop) << " 0 " << number(p.step) << "\n"
             << "meas tran m_lv1 find v(z) at=" << number(kQuiet) << "\n"
             << "let m_lv2 = v(z)[length(v(z)) - 1]\n"
             << "meas tran m_delay trig v(" << input << ") val=" << number(in) << " " << inputEdge
             << "=1 targ v(z) val=" << number(out) << " " << edge << "=1\n"
             << "meas tran m_slew trig v(z) val=" << number(first) << " " << edge << "=1 targ v(z) val="
             << number(last) << " " << edge << "=1\n"
             << "meas tran m_ramp trig v(" << input << ") val=" << number(rampLow) << " " << inputEdge
             << "=1 targ v(" << input << ") val=" << number(rampHigh) << " " << inputEdge << "=1\n"
             << "let m_cl = @cz[capacitance]\n"
             << "echo \"cevtqa point=" << p.line
             << " lv1=$&m_lv1 lv2=$&m_lv2 delay=$&m_delay slew=$&m_slew ramp=$&m_ramp cl=$&m_cl\"\n"
             << "destroy all\n";
    }
    deck << "quit\n.endc\n.end\n";
    return {kCell + "_" + (arc == Arc::Data ? "data" : "enable") + "_consistent", deck.str(),
            static_cast<int>(chosen.size())};
}

// Items, misses and run time of one corner
struct CornerSummary {
    std::string corner;
    std::size_t items = 0;
    int misses = 0;
    bool judged = false;
    double seconds = 0.0;
    double cpu = 0.0;
};

// Re-simulate one corner's delay and slew items against that corner's own written library. Every item whose
// point was simulated is added to simulated; a fatal failure ends this corner only.
void judgeCorner(const kit::Kit& kit, const std::string& cornerName, const std::vector<const json*>& entries,
                 std::vector<std::string>& simulated, CornerSummary& summary) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    summary.corner = cornerName;
    std::printf("\n%s: %zu %s items in the report\n", cornerName.c_str(), entries.size(), kCell.c_str());

    // Take the corner's models, supply and temperature
    kit::Corner corner;
    try {
        corner = kit::cornerFromName(cornerName);
    } catch (const std::exception& error) {
        FAIL() << "the report names the corner " << cornerName << ", which is no corner: " << error.what();
    }

    // Read Z of the corner's written library
    std::string libraryPath =
        cornerName == kTypical ? testing_support::writtenLibrary() : testing_support::writtenLibrary(cornerName);
    std::printf("%s: written library %s\n", cornerName.c_str(), libraryPath.c_str());
    ASSERT_TRUE(std::filesystem::is_regular_file(libraryPath))
        << "the report holds " << kCell << " items of " << cornerName << ", but its written library "
        << libraryPath << " is missing";
    liberty::Header header;
    liberty::ShippedCell cell;
    try {
        auto library = liberty::parseFile(libraryPath);
        header = liberty::readHeader(library, libraryPath);
        cell = liberty::readCell(library, header, kCell);
    } catch (const std::exception& error) {
        FAIL() << "cannot read " << kCell << " from " << libraryPath << ": " << error.what();
    }
    ASSERT_DOUBLE_EQ(header.nomVoltage, corner.vdd) << libraryPath << " is not a library of " << cornerName;
    ASSERT_DOUBLE_EQ(header.nomTemperature, corner.temperature) << libraryPath << " is not a library of " << cornerName;
    auto z = std::find_if(cell.pins.begin(), cell.pins.end(), [](const auto& pin) { return pin.name == "Z"; });
    ASSERT_NE(z, cell.pins.end()) << kCell << " has no pin Z in " << libraryPath;
    ASSERT_GT(z->riseCapacitance, 0.0) << "Z has no rise_capacitance in " << libraryPath;
    ASSERT_GT(z->fallCapacitance, 0.0) << "Z has no fall_capacitance in " << libraryPath;
    std::printf("%s: Z rise_capacitance %.5g fF, fall_capacitance %.5g fF\n", cornerName.c_str(),
                z->riseCapacitance * 1e15, z->fallCapacitance * 1e15);
    const liberty::ShippedTiming* groups[2] = {findGroup(*z, Arc::Data), findGroup(*z, Arc::Enable)};
    const char* groupNames[2] = {"combinational group of A", "three_state_enable group of TE_B"};
    for (int g = 0; g < 2; ++g)
        if (!groups[g]) std::printf("%s: Z has no %s\n", cornerName.c_str(), groupNames[g]);

    // Parse the items of both arcs
    const std::regex namePattern("^" + kCell + "/([^/]+)/(delay|slew)/([^/]+)/(rise|fall)(/between)?$");
    const std::string numberPattern = "([-+]?[0-9]*\\.?[0-9]+(?:[eE][-+]?[0-9]+)?)";
    const std::regex textPattern("at slew " + numberPattern + " ps \\(a straight ramp\\), load " + numberPattern +
                                 " fF(?:, Z starting at " + numberPattern + " V)?;");
    const std::regex fromPattern("from A=([01]) TE_B=([01])");
    std::vector<Item> items;
    for (const json* entry : entries) {
        std::string name = entry->value("name", "");
        std::smatch parts;
        if (!std::regex_match(name, parts, namePattern)) continue;
        if (parts[3] != "A-Z" && parts[3] != "TE_B-Z~neg") {
            std::printf("  not judged here: %s\n", name.c_str());
            continue;
        }
        Item item;
        item.name = name;
        item.quantity = parts[2];
        item.arc = parts[3] == "A-Z" ? Arc::Data : Arc::Enable;
        item.rises = parts[4] == "rise";
        const auto* group = groups[item.arc == Arc::Data ? 0 : 1];
        if (!group) {
            ADD_FAILURE() << name << ": the report judges an arc that " << libraryPath << " does not hold";
            continue;
        }

        std::string text = entry->value("text", "");
        std::smatch figures;
        if (!std::regex_search(text, figures, textPattern) || !entry->contains("table_ps") ||
            !(*entry)["table_ps"].is_number()) {
            ADD_FAILURE() << name << ": cannot read slew, load and table from '" << text << "'";
            continue;
        }
        item.printedSlew = std::stod(figures[1]) * 1e-12;
        item.printedLoad = std::stod(figures[2]) * 1e-15;
        item.table = (*entry)["table_ps"].get<double>() * 1e-12;
        const json& ngspice = entry->value("ngspice_ps", json::array());
        if (ngspice.is_array() && !ngspice.empty() && ngspice[0].is_number())
            item.signoff = ngspice[0].get<double>() * 1e-12;

        // Check that sign-off starts from the state of this deck
        double zStart = item.rises ? 0.0 : corner.vdd;
        if (item.arc == Arc::Enable &&
            (!figures[3].matched || std::fabs(std::stod(figures[3]) - zStart) > 0.01 * corner.vdd)) {
            ADD_FAILURE() << name << ": sign-off does not start Z at " << zStart << " V: '" << text << "'";
            continue;
        }
        std::smatch from;
        if (std::regex_search(text, from, fromPattern)) {
            bool a = from[1] == "1", enable = from[2] == "1";
            bool aExpected = item.arc == Arc::Data ? !item.rises : item.rises;
            if (a != aExpected || enable != (item.arc == Arc::Enable)) {
                ADD_FAILURE() << name << ": sign-off starts from another state than this deck: '" << text << "'";
                continue;
            }
        }

        // Put the point on the written index, and hold the report to the library
        std::string kind = item.quantity == "delay" ? std::string("cell_") + (item.rises ? "rise" : "fall")
                                                    : std::string(item.rises ? "rise" : "fall") + "_transition";
        const auto& table = testing_support::timingTable(*group, kind);
        bool slewFound = false, loadFound = false;
        item.slew = onIndex(item.printedSlew, table.index1, slewFound);
        item.load = onIndex(item.printedLoad, table.index2, loadFound);
        item.onIndex = slewFound && loadFound;
        double written = liberty::interpolate(table, item.slew, item.load).value;
        EXPECT_LE(std::fabs(written - item.table), std::max(kTableShare * std::fabs(written), kTableLeast))
            << name << ": the report gives " << item.table * 1e12 << " ps, " << libraryPath << " "
            << written * 1e12 << " ps, so the report does not judge this library";
        items.push_back(item);
    }
    summary.items = items.size();
    std::printf("%s: %zu delay and slew items of %s A-Z and TE_B-Z~neg\n", cornerName.c_str(), items.size(),
                kCell.c_str());
    ASSERT_GE(items.size(), kFewestItems) << "the report holds too few " << kCell << " delay and slew items of "
                                          << cornerName;

    // Share one transient between the delay and slew items of a point; run each point at the consistent
    // capacitor and again with the index as the capacitor, as sign-off runs it
    const auto& t = header.thresholds;
    std::vector<Point> points;
    for (auto& item : items)
        for (bool atIndex : {false, true}) {
            std::size_t& slot = atIndex ? item.indexPoint : item.point;
            auto same = std::find_if(points.begin(), points.end(), [&](const Point& p) {
                return p.arc == item.arc && p.rises == item.rises && p.atIndex == atIndex &&
                       sameValue(p.slew, item.slew) && sameValue(p.load, item.load);
            });
            if (same != points.end()) {
                slot = same - points.begin();
                continue;
            }
            Point p;
            p.arc = item.arc;
            p.rises = item.rises;
            p.slew = item.slew;
            p.load = item.load;
            p.atIndex = atIndex;
            p.capacitor = atIndex ? item.load : item.load - (item.rises ? z->riseCapacitance : z->fallCapacitance);
            bool inputRises = item.arc == Arc::Data && item.rises;
            p.ramp = characterise::fullRamp(item.slew, inputRises ? t.slewLowerRise : t.slewLowerFall,
                                            inputRises ? t.slewUpperRise : t.slewUpperFall, header.slewDerate);

            // Size step and window from the written figures of the point
            const auto* group = groups[item.arc == Arc::Data ? 0 : 1];
            std::string edge = item.rises ? "rise" : "fall";
            double delay = liberty::interpolate(testing_support::timingTable(*group, "cell_" + edge), p.slew, p.load).value;
            double transition =
                liberty::interpolate(testing_support::timingTable(*group, edge + "_transition"), p.slew, p.load).value;
            p.step = std::max(0.05e-12, std::min(p.ramp, transition) / 100.0);
            p.stop = kQuiet + p.ramp + std::max(1e-9, 4.0 * (std::fabs(delay) + transition));
            slot = points.size();
            points.push_back(p);
        }
    for (const auto& item : items)
        ASSERT_GT(points[item.point].capacitor, 0.0) << item.name << ": load below Z's own capacitance";

    // Run one session per arc
    auto ports = kit::subcircuitPorts(kit.netlist, kCell);
    std::vector<spice::Session> sessions;
    for (Arc arc : {Arc::Data, Arc::Enable}) {
        std::vector<std::size_t> chosen;
        for (std::size_t k = 0; k < points.size(); ++k)
            if (points[k].arc == arc) {
                points[k].session = sessions.size();
                points[k].line = chosen.size();
                chosen.push_back(k);
            }
        if (chosen.empty()) continue;
        sessions.push_back(arcSession(arc, points, chosen, ports, header, corner));
    }
    std::printf("%s: %zu points in %zu sessions\n", cornerName.c_str(), points.size(), sessions.size());
    std::fflush(stdout);
    auto results =
        spice::runSessions(kit, testing_support::runFolder("three_state_convention_" + cornerName), sessions, 2);
    for (std::size_t s = 0; s < sessions.size(); ++s) ASSERT_TRUE(results[s].ok) << results[s].message;

    // Check the stimulus and read the figures of each point
    std::vector<double> delays(points.size()), slews(points.size());
    for (std::size_t k = 0; k < points.size(); ++k) {
        const Point& p = points[k];
        const auto& out = results[p.session].points[p.line];
        std::string label = cornerName + " " + arcName(p.arc) + (p.rises ? " rise" : " fall") + " point " +
                            std::to_string(p.line);
        auto lv1 = out.get("lv1"), lv2 = out.get("lv2"), delay = out.get("delay"), slew = out.get("slew");
        auto ramp = out.get("ramp"), cl = out.get("cl");
        ASSERT_TRUE(lv1 && lv2 && delay && slew && ramp && cl) << label << " found no crossing";
        double from = p.rises ? 0.0 : corner.vdd;
        ASSERT_TRUE(characterise::settled(*lv1, from, corner.vdd)) << label << ": Z starts at " << *lv1 << " V";
        ASSERT_TRUE(characterise::settled(*lv2, corner.vdd - from, corner.vdd)) << label << ": Z ends at " << *lv2
                                                                                << " V";
        ASSERT_NEAR(*cl / p.capacitor, 1.0, 1e-4) << label << ": capacitor " << *cl << " F";
        ASSERT_NEAR(*ramp / (p.slew * header.slewDerate), 1.0, characterise::kStimulusFraction)
            << label << ": input slew " << *ramp << " s";
        delays[k] = *delay;
        slews[k] = *slew / header.slewDerate;
    }

    // Compare every item with sign-off's bound
    std::printf("%-48s %8s %8s %8s %9s %9s %8s %7s %9s\n", "item", "slew ps", "load fF", "cap fF", "table ps",
                "resim ps", "err ps", "err %", "signoff");
    for (const auto& item : items) {
        const Point& p = points[item.point];
        double simulated = item.quantity == "delay" ? delays[item.point] : slews[item.point];
        double error = item.table - simulated;
        double allowed = std::max(kShare * std::fabs(simulated), kLeast);
        bool within = std::fabs(error) <= allowed;
        if (!within) ++summary.misses;
        std::printf("%-48s %8.5g %8.5g %8.4g %9.4f %9.4f %8.3f %6.1f%% %9.4g%s%s\n",
                    item.name.substr(kCell.size() + 1).c_str(), p.slew * 1e12, p.load * 1e15, p.capacitor * 1e15,
                    item.table * 1e12, simulated * 1e12, error * 1e12, 100.0 * error / std::fabs(simulated),
                    item.signoff ? *item.signoff * 1e12 : NAN, item.onIndex ? "" : " (off index)",
                    within ? "" : " MISS");
        EXPECT_LE(std::fabs(error), allowed)
            << item.name << ": table " << item.table * 1e12 << " ps, re-simulated " << simulated * 1e12
            << " ps at a " << p.capacitor * 1e15 << " fF capacitor, allowed " << allowed * 1e12 << " ps";
    }

    // Print this deck with the index as the capacitor beside sign-off's figure, for the reasons of the tool: rows
    for (const auto& item : items) {
        double atIndex = item.quantity == "delay" ? delays[item.indexPoint] : slews[item.indexPoint];
        std::printf("%-48s index as capacitor: this deck %9.4f ps, sign-off %9.4g ps\n",
                    item.name.substr(kCell.size() + 1).c_str(), atIndex * 1e12,
                    item.signoff ? *item.signoff * 1e12 : NAN);
        simulated.push_back(item.name);
    }

    summary.judged = true;
    summary.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    summary.cpu = testing_support::childSeconds() - cpu;
    std::printf("%s: %d of %zu items miss at the consistent capacitor; %.0f s, %.1f s of ngspice CPU\n",
                cornerName.c_str(), summary.misses, items.size(), summary.seconds, summary.cpu);
}

}  // namespace

TEST(ThreeStateConvention, SignoffItemsAtTheConsistentLoad) {
    auto start = std::chrono::steady_clock::now();

    // Read sign-off's report
    std::string path = reportPath();
    std::printf("sign-off report %s\n", path.c_str());
    json report;
    {
        std::ifstream in(path);
        ASSERT_TRUE(in.good()) << "cannot read the sign-off report " << path;
        try {
            report = json::parse(in);
        } catch (const json::exception& error) {
            FAIL() << path << " is no JSON: " << error.what();
        }
    }
    ASSERT_TRUE(report.contains("checks") && report["checks"].contains("arcs") &&
                report["checks"]["arcs"].contains("items") && report["checks"]["arcs"]["items"].is_array())
        << path << " has no checks.arcs.items";

    // Group the cell's delay and slew items by corner, in the report's order
    const std::regex cornerPattern("^" + kCell + "/([^/]+)/(?:delay|slew)/");
    std::vector<std::string> corners;
    std::vector<std::vector<const json*>> entries;
    for (const auto& entry : report["checks"]["arcs"]["items"]) {
        std::string name = entry.value("name", "");
        std::smatch parts;
        if (!std::regex_search(name, parts, cornerPattern)) continue;
        auto found = std::find(corners.begin(), corners.end(), parts[1].str());
        if (found == corners.end()) {
            corners.push_back(parts[1]);
            entries.emplace_back();
            found = corners.end() - 1;
        }
        entries[found - corners.begin()].push_back(&entry);
    }
    std::printf("%zu corners with %s delay and slew items\n", corners.size(), kCell.c_str());
    ASSERT_FALSE(corners.empty()) << path << " holds no " << kCell << " delay and slew items";

    // Judge each corner against its own written library
    auto kit = testing_support::openKit();
    std::vector<std::string> simulated;
    std::vector<CornerSummary> summaries(corners.size());
    for (std::size_t c = 0; c < corners.size(); ++c) {
        SCOPED_TRACE(corners[c]);
        judgeCorner(kit, corners[c], entries[c], simulated, summaries[c]);
    }

    // Hold every tool: arcs row of the pending list to an item re-simulated here
    std::ifstream pending(std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending");
    ASSERT_TRUE(pending.good()) << "cannot read signoff/pending";
    int toolRows = 0, coveredRows = 0;
    for (std::string line; std::getline(pending, line);) {
        std::istringstream words(line);
        std::string key, reason;
        words >> key;
        std::getline(words, reason);
        reason.erase(0, reason.find_first_not_of(" \t"));
        if (key.rfind("cevtqa:arcs:", 0) != 0 || reason.rfind("tool:", 0) != 0) continue;
        ++toolRows;
        std::string name = key.substr(std::string("cevtqa:arcs:").size());
        bool covered = std::find(simulated.begin(), simulated.end(), name) != simulated.end();
        if (covered) ++coveredRows;
        EXPECT_TRUE(covered) << "signoff/pending holds a tool: row for " << name
                             << ", which this test did not re-simulate at the consistent load";
    }
    std::printf("\n%d tool: rows of signoff/pending, %d of them held to an item re-simulated here\n", toolRows,
                coveredRows);

    // Print the corners side by side
    std::printf("\n%-18s %6s %7s %8s %10s\n", "corner", "items", "misses", "time s", "ngspice s");
    for (const auto& summary : summaries)
        if (summary.judged)
            std::printf("%-18s %6zu %7d %8.0f %10.1f\n", summary.corner.c_str(), summary.items, summary.misses,
                        summary.seconds, summary.cpu);
        else
            std::printf("%-18s %6s %7s %8s %10s  not judged\n", summary.corner.c_str(), "-", "-", "-", "-");
    std::printf("%zu corners in %.0f s\n", corners.size(),
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
}
