// Unconditional groups of the written library against every sensitizing state
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cell/logic.h"
#include "char/arc_deck.h"
#include "char/dc.h"
#include "char/measure.h"
#include "expr/expr.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/shipped.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

// Ranking lumps states within 0.5% of the slowest, and the test's own runs may differ from the product's by a
// few tenths of a percent
constexpr double kLeast = 0.99;
constexpr double kMost = 1.005;
constexpr int kWorkers = 2;
constexpr std::size_t kShownViolations = 10;

const char* const kTables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// What each cell's arc set must show
struct Case {
    std::string cell;
    bool everyStateHasWhen = false;  // no state needs a run of the test's own
    std::string pinWithoutWhen;      // a pin with at least one state that no one-state when group covers
};

// Slowest state for the rising output at the first entry, as the product's probe found it
struct ExpectedSlowest {
    std::string cell, pin, state;
};

const std::vector<Case> kCases = {{"sg13g2_xnor2_1", true, ""}, {"sg13g2_a221oi_1", false, "C1"}};
const ExpectedSlowest kExpected = {"sg13g2_a221oi_1", "C1", "A1 * !A2 * B1 * !B2"};

// Output edge figures of one state at one entry, rising output first
struct EdgeFigures {
    double delay = 0.0;
    double transition = 0.0;
};
using EntryFigures = std::array<EdgeFigures, 2>;

// The four tables of a timing group in the order of kTables
std::array<liberty::Table, 4> groupTables(const liberty::ShippedTiming& timing) {
    std::array<liberty::Table, 4> tables;
    for (std::size_t t = 0; t < 4; ++t) tables[t] = testing_support::timingTable(timing, kTables[t]);
    return tables;
}

bool sameGrid(const std::array<liberty::Table, 4>& tables, const liberty::Table& grid) {
    for (const auto& table : tables)
        if (table.index1 != grid.index1 || table.index2 != grid.index2 || table.values.size() != grid.values.size())
            return false;
    return true;
}

std::vector<EntryFigures> tableFigures(const std::array<liberty::Table, 4>& tables) {
    std::vector<EntryFigures> figures(tables[0].values.size());
    for (std::size_t e = 0; e < figures.size(); ++e)
        figures[e] = {EdgeFigures{tables[0].values[e], tables[1].values[e]},
                      EdgeFigures{tables[2].values[e], tables[3].values[e]}};
    return figures;
}

// One pin of one cell, with what the test needs to run its states
struct PinRuns {
    const kit::Kit& kit;
    const characterise::CellSetup& cell;
    std::size_t pin = 0;
    const kit::Corner& corner;
    const liberty::Header& header;
    const cell::TruthTable& table;
    std::string folder;
};

// Runs the chosen states at every entry of the unconditional grid, one session per state, and reruns a point
// whose own edges ask for a finer step, as the product does; complete turns false when a point fails
std::map<std::size_t, std::vector<EntryFigures>> simulateStates(const PinRuns& runs,
                                                                const std::vector<cell::SideState>& states,
                                                                const std::vector<std::size_t>& chosen,
                                                                const std::array<liberty::Table, 4>& unconditional,
                                                                bool& complete) {
    const auto& grid = unconditional[0];
    const auto& thresholds = runs.header.thresholds;
    const double derate = runs.header.slewDerate;
    std::size_t entries = grid.values.size();

    // Plan each window from the unconditional tables
    std::map<std::size_t, std::vector<characterise::ArcDeckPoint>> points;
    for (std::size_t s : chosen)
        for (std::size_t e = 0; e < entries; ++e) {
            double slew = grid.index1[e / grid.columns()];
            double load = grid.index2[e % grid.columns()];
            double rise = characterise::fullRamp(slew, thresholds.slewLowerRise, thresholds.slewUpperRise, derate);
            double fall = characterise::fullRamp(slew, thresholds.slewLowerFall, thresholds.slewUpperFall, derate);
            double delay = std::max(unconditional[0].values[e], unconditional[2].values[e]);
            double slow = std::max(unconditional[1].values[e], unconditional[3].values[e]) * derate;
            double fast = std::min(unconditional[1].values[e], unconditional[3].values[e]) * derate;
            characterise::ArcDeckPoint point;
            point.slew = slew;
            point.load = load;
            point.side = states[s].vector;
            point.outputStartsHigh = runs.table.at(states[s].vector) == cell::Level::High;
            point.window = characterise::windowFor(rise, fall, delay, slow, fast);
            points[s].push_back(point);
        }

    complete = true;
    std::map<std::size_t, std::vector<EntryFigures>> figures;
    for (std::size_t s : chosen) figures[s].resize(entries);
    std::map<std::size_t, std::vector<std::size_t>> pending;
    for (std::size_t s : chosen)
        for (std::size_t e = 0; e < entries; ++e) pending[s].push_back(e);
    const std::string& pinName = runs.cell.inputs[runs.pin];

    for (int attempt = 0; !pending.empty(); ++attempt) {
        // Render one session per state
        std::vector<spice::Session> sessions;
        std::vector<std::pair<std::size_t, std::vector<std::size_t>>> members;
        std::size_t count = 0;
        for (const auto& [s, wanted] : pending) {
            std::vector<characterise::ArcDeckPoint> run;
            for (std::size_t e : wanted) run.push_back(points[s][e]);
            std::string name = runs.cell.name + "_" + pinName + "_state" + std::to_string(states[s].vector) + "_" +
                               std::to_string(attempt);
            sessions.push_back(characterise::arcSession(runs.cell, runs.pin, runs.corner, runs.header, run, name));
            members.push_back({s, wanted});
            count += wanted.size();
        }
        std::printf("%s %s: %zu transients in %zu sessions%s\n", runs.cell.name.c_str(), pinName.c_str(), count,
                    sessions.size(), attempt ? (" (finer step, retry " + std::to_string(attempt) + ")").c_str() : "");
        std::fflush(stdout);
        auto results = spice::runSessions(runs.kit, runs.folder, sessions, kWorkers);

        // Judge every point
        pending.clear();
        for (std::size_t k = 0; k < sessions.size(); ++k) {
            const auto& [s, wanted] = members[k];
            if (!results[k].ok) {
                complete = false;
                ADD_FAILURE() << "session " << sessions[k].name << ": " << results[k].message;
                continue;
            }
            for (std::size_t p = 0; p < wanted.size(); ++p) {
                std::size_t e = wanted[p];
                auto& point = points[s][e];
                std::vector<std::pair<std::string, double>> sides;
                for (std::size_t side = 0; side < runs.cell.inputs.size(); ++side)
                    if (side != runs.pin)
                        sides.push_back({"side_" + spice::nodeName(runs.cell.inputs[side]),
                                         (point.side >> side) & 1u ? runs.corner.vdd : 0.0});
                characterise::Planned planned{runs.corner.vdd, point.outputStartsHigh, derate, point.slew * derate,
                                              point.load,      point.window.stop,      sides,
                                              point.window.second};
                auto verdict = characterise::judgeArcPoint(results[k].points[p], planned);
                if (verdict.status != characterise::PointStatus::Ok) {
                    complete = false;
                    ADD_FAILURE() << sessions[k].name << " point at " << point.slew << " s, " << point.load
                                  << " F: " << verdict.message;
                    continue;
                }
                double needed = characterise::stepFor(
                    verdict.figures, derate,
                    characterise::fullRamp(point.slew, thresholds.slewLowerRise, thresholds.slewUpperRise, derate),
                    characterise::fullRamp(point.slew, thresholds.slewLowerFall, thresholds.slewUpperFall, derate));
                if (point.window.step > characterise::kStepSlack * needed) {
                    if (attempt < characterise::kMostStepCorrections) {
                        point.window.step = needed;
                        pending[s].push_back(e);
                    } else {
                        complete = false;
                        ADD_FAILURE() << sessions[k].name << " point at " << point.slew << " s, " << point.load
                                      << " F: step still coarse after " << attempt << " corrections";
                    }
                    continue;
                }

                // Edge 1 follows the rising input; it is a rising output when the output starts low
                const auto& measured = verdict.figures;
                EdgeFigures first{measured.delay1, measured.slew1}, second{measured.delay2, measured.slew2};
                figures[s][e] = point.outputStartsHigh ? EntryFigures{second, first} : EntryFigures{first, second};
            }
        }
    }
    return figures;
}

std::string stateName(const characterise::CellSetup& cell, const cell::SideState& state) {
    return cell::sideExpression(cell.inputs, state);
}

void checkCell(const kit::Kit& kit, const liberty::Group& library, const liberty::Header& header, const Case& which) {
    auto corner = kit::cornerFromName("typ_1p20V_25C");
    characterise::CellSetup setup;
    liberty::ShippedCell written;
    try {
        written = liberty::readCell(library, header, which.cell);
        setup = testing_support::cellSetup(kit, library, which.cell);
    } catch (const std::exception& error) {
        ADD_FAILURE() << error.what();
        return;
    }
    auto output = std::find_if(written.pins.begin(), written.pins.end(),
                               [&](const liberty::ShippedPin& pin) { return pin.name == setup.output; });
    ASSERT_NE(output, written.pins.end()) << which.cell << " has no pin " << setup.output;

    // Simulate the truth table
    std::printf("%s: operating points\n", which.cell.c_str());
    std::fflush(stdout);
    auto dcRun = spice::runSession(kit, testing_support::runFolder(which.cell + "_dc"),
                                   characterise::dcSession(setup, corner));
    ASSERT_TRUE(dcRun.ok) << dcRun.message;
    auto dc = characterise::readDc(setup, corner, dcRun);

    for (std::size_t pin = 0; pin < setup.inputs.size(); ++pin) {
        const std::string& pinName = setup.inputs[pin];
        std::string label = which.cell + " " + pinName;
        auto states = cell::sensitizingStates(dc.table, pin);
        ASSERT_FALSE(states.empty()) << label << " sensitizes nothing";

        // Find the unconditional group and the one-state when groups
        const liberty::ShippedTiming* unconditional = nullptr;
        std::map<std::size_t, const liberty::ShippedTiming*> ownGroups;
        for (const auto& timing : output->timings) {
            if (timing.relatedPin != pinName) continue;
            if (timing.when.empty()) {
                unconditional = &timing;
                continue;
            }
            auto when = expr::parse(timing.when, label + " when");
            std::vector<std::size_t> covered;
            for (std::size_t s = 0; s < states.size(); ++s)
                if (when.evaluate(setup.inputs, states[s].vector)) covered.push_back(s);
            if (covered.size() == 1) ownGroups[covered.front()] = &timing;
        }
        ASSERT_NE(unconditional, nullptr) << label << " has no unconditional group";
        auto tables = groupTables(*unconditional);
        const liberty::Table& grid = tables[0];
        ASSERT_TRUE(sameGrid(tables, grid)) << label << ": unconditional tables differ in their indices";

        std::vector<std::size_t> simulated;
        for (std::size_t s = 0; s < states.size(); ++s)
            if (!ownGroups.count(s)) simulated.push_back(s);
        if (which.everyStateHasWhen) {
            EXPECT_TRUE(simulated.empty())
                << label << ": " << simulated.size() << " states have no one-state when group";
        }
        if (pinName == which.pinWithoutWhen) {
            EXPECT_FALSE(simulated.empty()) << label << ": every state has a one-state when group";
        }

        // Gather the figures of every state
        std::map<std::size_t, std::vector<EntryFigures>> figures;
        for (const auto& [s, timing] : ownGroups) {
            auto own = groupTables(*timing);
            ASSERT_TRUE(sameGrid(own, grid))
                << label << " when " << timing->when << ": indices differ from the unconditional group's";
            figures[s] = tableFigures(own);
        }
        if (!simulated.empty()) {
            std::string folder = testing_support::runFolder(which.cell + "_" + pinName);
            PinRuns runs{kit, setup, pin, corner, header, dc.table, folder};
            bool complete = false;
            auto runFigures = simulateStates(runs, states, simulated, tables, complete);
            if (!complete) continue;
            figures.insert(runFigures.begin(), runFigures.end());
        }

        // Compare every entry and edge
        auto written = tableFigures(tables);
        double delayLow = 1e9, delayHigh = 0.0, transitionHigh = 0.0, transitionLow = 1e9;
        std::string lowest;
        std::vector<std::string> violations;
        std::array<std::size_t, 2> firstSlowest{};
        for (std::size_t e = 0; e < written.size(); ++e)
            for (std::size_t edge = 0; edge < 2; ++edge) {
                std::size_t slowest = states.size();
                double largestDelay = 0.0, largestTransition = 0.0;
                for (const auto& [s, values] : figures) {
                    const auto& value = values[e][edge];
                    if (slowest == states.size() || value.delay > largestDelay) {
                        largestDelay = value.delay;
                        slowest = s;
                    }
                    largestTransition = std::max(largestTransition, value.transition);
                }
                if (e == 0) firstSlowest[edge] = slowest;
                double delay = written[e][edge].delay / largestDelay;
                double transition = written[e][edge].transition / largestTransition;
                double slowestTransition = written[e][edge].transition / figures[slowest][e][edge].transition;
                if (delay < delayLow) {
                    std::ostringstream where;
                    where << grid.index1[e / grid.columns()] * 1e12 << " ps, " << grid.index2[e % grid.columns()] * 1e15
                          << " fF, " << (edge == 0 ? "rising" : "falling") << " output, under "
                          << stateName(setup, states[slowest]);
                    lowest = where.str();
                }
                delayLow = std::min(delayLow, delay);
                delayHigh = std::max(delayHigh, delay);
                transitionHigh = std::max(transitionHigh, transition);
                transitionLow = std::min(transitionLow, slowestTransition);
                if (delay < kLeast || delay > kMost || transition > kMost || slowestTransition < kLeast) {
                    std::ostringstream text;
                    text << (edge == 0 ? "rising" : "falling") << " output at " << grid.index1[e / grid.columns()]
                         << " s, " << grid.index2[e % grid.columns()] << " F: delay " << written[e][edge].delay
                         << " s is " << delay << " of the slowest state " << stateName(setup, states[slowest])
                         << "; transition " << written[e][edge].transition << " s is " << transition
                         << " of the largest and " << slowestTransition << " of the slowest state's";
                    violations.push_back(text.str());
                }
            }

        std::printf("%s: %zu entries, %zu states (%zu from when groups, %zu simulated); unconditional delay over the "
                    "slowest state's %.4f (at %s) to %.4f; transition over the largest at most %.4f, over the "
                    "slowest state's at least %.4f\n",
                    label.c_str(), written.size(), states.size(), ownGroups.size(), simulated.size(), delayLow,
                    lowest.c_str(), delayHigh, transitionHigh, transitionLow);
        for (std::size_t edge = 0; edge < 2; ++edge) {
            std::size_t s = firstSlowest[edge];
            bool run = std::find(simulated.begin(), simulated.end(), s) != simulated.end();
            std::printf("%s at %.4g ps and %.4g fF: %s output slowest under %s (%s), delay %.4g ps\n", label.c_str(),
                        grid.index1[0] * 1e12, grid.index2[0] * 1e15, edge == 0 ? "rising" : "falling",
                        stateName(setup, states[s]).c_str(), run ? "simulated here" : "own when group",
                        figures[s][0][edge].delay * 1e12);
        }
        std::fflush(stdout);

        // Check the named slowest state
        if (which.cell == kExpected.cell && pinName == kExpected.pin) {
            auto expected = expr::parse(kExpected.state, "expected slowest state");
            std::size_t named = states.size();
            for (std::size_t s = 0; s < states.size(); ++s)
                if (expected.evaluate(setup.inputs, states[s].vector)) named = s;
            ASSERT_LT(named, states.size()) << kExpected.state << " does not sensitize " << label;
            if (firstSlowest[0] == named) {
                EXPECT_NE(std::find(simulated.begin(), simulated.end(), named), simulated.end())
                    << kExpected.state << " is slowest but was not simulated here";
            } else {
                std::printf("%s: %s is not the slowest for the rising output at the first entry\n", label.c_str(),
                            kExpected.state.c_str());
            }
        }

        std::ostringstream shown;
        for (std::size_t k = 0; k < std::min(violations.size(), kShownViolations); ++k)
            shown << "\n  " << violations[k];
        EXPECT_TRUE(violations.empty())
            << label << ": " << violations.size() << " entries and edges off the slowest state" << shown.str();
    }
}

}  // namespace

TEST(WrittenLibrary, UnconditionalIsTheSlowestState) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    std::string path = testing_support::writtenLibrary();
    std::printf("written library %s\n", path.c_str());
    auto library = liberty::parseFile(path);
    auto header = liberty::readHeader(library, path);

    for (const auto& which : kCases) checkCell(kit, library, header, which);
    std::printf("%.0f s, %.0f s of ngspice CPU\n",
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}
