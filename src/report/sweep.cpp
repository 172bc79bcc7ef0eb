// Supply and temperature report
#include "report/sweep.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <tuple>
#include <sstream>
#include <stdexcept>

#include "compare/csv.h"
#include "report/markdown.h"

namespace cevtqa::report {

namespace {

using scaling::CrossingRow;
using scaling::EdgePoint;
using scaling::PickRow;
using scaling::SweepResult;

constexpr double kSameVolts = 1e-6;
constexpr double kSameDegrees = 1e-9;

using markdown::fixed;
using markdown::tableHead;

std::string supply(double vdd) { return fixed(vdd, 3); }

std::string degrees(double temperature) { return std::to_string(std::lround(temperature)) + " C"; }

std::string percent(double share) { return fixed(share * 100.0, 1) + "%"; }

// A margin past 100% reads better as a factor
std::string marginText(double margin) {
    if (margin < 1.0) return percent(margin);
    return fixed(1.0 + margin, margin < 9.0 ? 2 : 0) + " times";
}

std::string figure(double value) {
    std::ostringstream out;
    out << std::setprecision(9) << value;
    return out.str();
}

// Keep a table cell on one line and its bars out of the table
std::string cellText(const std::string& text) {
    std::string out;
    for (char c : text) {
        if (c == '|') out += "\\|";
        else out += c == '\n' || c == '\r' ? ' ' : c;
    }
    return out;
}

std::string joined(const std::vector<std::string>& items, const std::string& separator) {
    std::string out;
    for (std::size_t index = 0; index < items.size(); ++index) out += (index ? separator : "") + items[index];
    return out;
}

// Names in prose: "a, b and c"
std::string listed(const std::vector<std::string>& items) {
    if (items.empty()) return "";
    if (items.size() == 1) return items[0];
    std::vector<std::string> head(items.begin(), items.end() - 1);
    return joined(head, ", ") + " and " + items.back();
}

bool sameVolts(double a, double b) { return std::fabs(a - b) <= kSameVolts; }
bool sameDegrees(double a, double b) { return std::fabs(a - b) <= kSameDegrees; }

// One arc, and one output edge of it
struct Arc {
    std::string cell, related, kind;
    bool operator==(const Arc& other) const {
        return cell == other.cell && related == other.related && kind == other.kind;
    }
};

struct ArcEdge {
    Arc arc;
    std::string edge;
    bool operator==(const ArcEdge& other) const { return arc == other.arc && edge == other.edge; }
};

std::string arcName(const Arc& arc) {
    return arc.cell + " " + arc.related + (arc.kind == "three_state_enable" ? " enable" : "");
}

std::string edgeLabel(const ArcEdge& arcEdge) {
    EdgePoint point;
    point.cell = arcEdge.arc.cell;
    point.related = arcEdge.arc.related;
    point.kind = arcEdge.arc.kind;
    point.edge = arcEdge.edge;
    return scaling::arcLabel(point);
}

template <typename Row>
ArcEdge arcEdgeOf(const Row& row) {
    return {{row.cell, row.related, row.kind}, row.edge};
}

template <typename Item>
void addOnce(std::vector<Item>& items, const Item& item) {
    if (std::find(items.begin(), items.end(), item) == items.end()) items.push_back(item);
}

// Arcs and edges in sweep order
std::vector<ArcEdge> arcEdges(const SweepResult& result) {
    std::vector<ArcEdge> found;
    for (const auto& row : result.crossings) addOnce(found, arcEdgeOf(row));
    for (const auto& row : result.swings) addOnce(found, arcEdgeOf(row));
    for (const auto& row : result.picks) addOnce(found, arcEdgeOf(row));
    for (const auto& point : result.points) addOnce(found, arcEdgeOf(point));
    return found;
}

std::vector<Arc> arcs(const SweepResult& result) {
    std::vector<Arc> found;
    for (const auto& arcEdge : arcEdges(result)) addOnce(found, arcEdge.arc);
    return found;
}

std::vector<double> ascending(std::vector<double> temperatures) {
    std::sort(temperatures.begin(), temperatures.end());
    temperatures.erase(std::unique(temperatures.begin(), temperatures.end(), sameDegrees), temperatures.end());
    return temperatures;
}

std::string pairText(const scaling::Pair& pair) { return pair.models + " " + degrees(pair.temperature); }

std::string slowestText(const scaling::Pick& pick) {
    return pairText(pick.slowest) + (pick.slowestWorks ? "" : " (below functional floor)");
}

// Picks of one arc and edge, top down
std::vector<const PickRow*> picksOf(const SweepResult& result, const ArcEdge& arcEdge) {
    std::vector<const PickRow*> picks;
    for (const auto& row : result.picks)
        if (arcEdgeOf(row) == arcEdge) picks.push_back(&row);
    std::stable_sort(picks.begin(), picks.end(), [](const PickRow* a, const PickRow* b) { return a->vdd > b->vdd; });
    return picks;
}

// Consecutive flagged supplies of one arc and edge
struct SlowRange {
    std::vector<const PickRow*> picks;
    std::vector<std::string> pairs;
    std::vector<std::string> leftOut;  // pairs below their swing floor somewhere in the range
    const PickRow* largest = nullptr;  // both sides work
};

std::vector<SlowRange> slowRanges(const SweepResult& result, const ArcEdge& arcEdge) {
    std::vector<SlowRange> ranges;
    bool open = false;
    for (const PickRow* row : picksOf(result, arcEdge)) {
        if (!row->pick.ok || !row->pick.flagged) {
            open = false;
            continue;
        }
        if (open && !sameVolts(ranges.back().picks.back()->vdd - row->vdd, scaling::kSweepStep)) open = false;
        if (open && slowestText(ranges.back().picks.back()->pick) != slowestText(row->pick)) open = false;
        if (!open) ranges.emplace_back();
        open = true;
        ranges.back().picks.push_back(row);
    }

    // Name the pairs and find the largest margin, the higher supply on a tie
    for (auto& range : ranges)
        for (const PickRow* row : range.picks) {
            addOnce(range.pairs, slowestText(row->pick));
            for (const auto& pair : row->pick.leftOut) addOnce(range.leftOut, pairText(pair));
            if (!row->pick.hasMargin) continue;
            if (!range.largest || row->pick.margin > range.largest->pick.margin) range.largest = row;
        }
    return ranges;
}

std::string rangeSupplies(const SlowRange& range) {
    const double high = range.picks.front()->vdd, low = range.picks.back()->vdd;
    return sameVolts(high, low) ? supply(high) : supply(high) + " to " + supply(low);
}

bool shippedSlowSwept(const SweepResult& result) {
    return std::any_of(result.picks.begin(), result.picks.end(),
                       [](const PickRow& row) { return row.pick.shippedSlowSwept; });
}

// Verdict of a row with no crossing
std::string noCrossingVerdict(const CrossingRow& row) {
    if (row.ratios.empty()) return "no usable ratio";
    bool coldSlower = true, hotSlower = true;
    for (const auto& point : row.ratios) {
        coldSlower = coldSlower && point.ratio > 1.0;
        hotSlower = hotSlower && point.ratio < 1.0;
    }
    if (coldSlower) return "-40 C slower";
    if (hotSlower) return "125 C slower";
    return "neither slower throughout";
}

double directRatio(const CrossingRow& row, std::size_t index) {
    return index < row.confirmation.size() ? row.confirmation[index] : NAN;
}

std::string runMessage(const CrossingRow& row, std::size_t index) {
    return index < row.messages.size() ? row.messages[index] : "";
}

std::string noCrossingText(const SweepResult& result) {
    return "none between the floor and " + fixed(result.options.top, 2) + " V";
}

// Row with every cell escaped for a table
std::string tableRow(std::vector<std::string> cells) {
    for (auto& cell : cells) cell = cellText(cell);
    return markdown::tableRow(cells);
}

void writeIntroduction(std::ostringstream& md, const SweepResult& result) {
    const auto& options = result.options;
    std::vector<std::string> arcNames, temperatures;
    for (const auto& arc : arcs(result)) arcNames.push_back(arcName(arc));
    for (double temperature : ascending(options.temperatures)) temperatures.push_back(std::to_string(std::lround(temperature)));

    md << "Generated by cevtqa sweep (src/report/sweep.cpp): " << options.commandLine << "; " << result.transients
       << " transients in " << result.sessions << " sessions (" << result.cachedTransients
       << " transients replayed from the cache), " << fixed(result.sessionSeconds, 1) << " s of ngspice run now and "
       << fixed(result.cachedSeconds, 1) << " s stored with the replayed sessions\n\n"
       << "# Supply and temperature sweep\n\n"
       << "This sweep covers the " << (arcNames.size() == 1 ? "arc " : "arcs ") << listed(arcNames) << " with the models sections " << listed(options.models)
       << " at " << listed(temperatures) << " C. Every pair of models section and temperature is run from "
       << supply(options.top) << " V down to its own floor in 25 mV steps. Each arc is placed at its reference point, "
       << "the fourth slew and fourth load of the shipped " << result.setupCorner << " grid, and each output edge "
       << "is driven from the side state that is slowest there at " << result.setupCorner
       << ". You will find the delay of every point in the sweep's points.csv, which is not committed.\n";
}

void writeFunctionalFloors(std::ostringstream& md, const SweepResult& result) {
    const auto& models = result.options.models;
    md << "\n## Functional floors\n\n"
       << "A cell's functional floor is the lowest supply, in 25 mV steps from " << supply(scaling::kFloorTop)
       << " V down to " << supply(scaling::kFloorBottom) << " V, at which every input vector's operating point meets "
       << "the truth table of " << result.setupCorner << ". Driven vectors must lie within 10% of their rail, and "
       << "three-state vectors are judged by the floating rule. Floors are given in V.\n";

    std::vector<std::string> cells;
    for (const auto& row : result.floors) addOnce(cells, row.cell);
    for (const auto& cell : cells) {
        std::vector<double> temperatures;
        for (const auto& row : result.floors)
            if (row.cell == cell) temperatures.push_back(row.temperature);

        std::vector<std::string> columns{"temperature"};
        columns.insert(columns.end(), models.begin(), models.end());
        md << "\n### " << cell << "\n\n" << tableHead(columns);
        for (double temperature : ascending(temperatures)) {
            std::vector<std::string> cellsOfRow{degrees(temperature)};
            for (const auto& section : models) {
                std::string text = "n/a";
                for (const auto& row : result.floors) {
                    if (row.cell != cell || row.models != section || !sameDegrees(row.temperature, temperature)) continue;
                    if (!row.floor.found) text = "above " + supply(scaling::kFloorTop);
                    else if (row.floor.atBottom) text = supply(scaling::kFloorBottom) + " or lower";
                    else text = supply(row.floor.vdd);
                }
                cellsOfRow.push_back(text);
            }
            md << tableRow(cellsOfRow);
        }
    }
}

void writeSwingFloors(std::ostringstream& md, const SweepResult& result) {
    const auto& models = result.options.models;
    bool noneSwung = std::any_of(result.swings.begin(), result.swings.end(),
                                 [](const scaling::SwingRow& row) { return !(row.vdd > 0.0); });
    md << "\n## Swing floors\n\n"
       << "Each table gives the lowest supply (V) at which the output swung within 2% of both rails. A supply marked "
       << "(floor) had the next supply down measured short of a rail. An unmarked supply is the lowest that was "
       << "run, which lies at the functional floor or at the bottom of the sweep.";
    if (noneSwung) md << " A series marked none swung fully at no supply.";
    md << "\n";

    // One table per arc, a column per models section and edge
    std::vector<Arc> arcs;
    for (const auto& arcEdge : arcEdges(result))
        if (std::find(arcs.begin(), arcs.end(), arcEdge.arc) == arcs.end()) arcs.push_back(arcEdge.arc);
    for (const auto& arc : arcs) {
        std::vector<double> temperatures;
        std::vector<std::string> edges;
        for (const auto& row : result.swings) {
            if (!(arcEdgeOf(row).arc == arc)) continue;
            temperatures.push_back(row.temperature);
            if (std::find(edges.begin(), edges.end(), row.edge) == edges.end()) edges.push_back(row.edge);
        }
        if (temperatures.empty()) continue;
        std::sort(edges.begin(), edges.end(), [](const std::string& a, const std::string& b) { return a > b; });

        std::vector<std::string> columns{"temperature"};
        for (const auto& section : models)
            for (const auto& edge : edges) columns.push_back(section + " " + edge);
        md << "\n### " << arcName(arc) << "\n\n" << tableHead(columns);
        for (double temperature : ascending(temperatures)) {
            std::vector<std::string> cellsOfRow{degrees(temperature)};
            for (const auto& section : models)
                for (const auto& edge : edges) {
                    std::string text = "n/a";
                    for (const auto& row : result.swings) {
                        if (!(arcEdgeOf(row).arc == arc) || row.edge != edge || row.models != section ||
                            !sameDegrees(row.temperature, temperature))
                            continue;
                        text = row.vdd > 0.0 ? supply(row.vdd) + (row.reached ? " (floor)" : "") : "none";
                    }
                    cellsOfRow.push_back(text);
                }
            md << tableRow(cellsOfRow);
        }
    }
}

void writeSlowestCorner(std::ostringstream& md, const SweepResult& result) {
    const std::string shipped = "(" + scaling::kShippedSlow.models + ", " + degrees(scaling::kShippedSlow.temperature) + ")";
    md << "\n## Slowest corner\n\n"
       << "At every supply, the slowest pair of models section and temperature of each arc and edge is set against "
       << "the shipped slow corner " << shipped << ". A pair below its functional floor counts as slower "
       << "than any pair that works. A pair below its swing floor is left out of the pick and named. A supply is "
       << "flagged when " << shipped << " is not the slowest pair, and the margin is the slowest pair's delay over "
       << "that of " << shipped << ", less one, where both work.\n";

    if (!shippedSlowSwept(result)) {
        md << "\n" << shipped << " is not in this sweep, so no supply is flagged. The slowest pairs at the top and "
           << "bottom supply of each arc and edge are:\n\n";
        for (const auto& arcEdge : arcEdges(result)) {
            std::vector<const PickRow*> made;
            for (const PickRow* row : picksOf(result, arcEdge))
                if (row->pick.ok) made.push_back(row);
            md << "- " << edgeLabel(arcEdge) << ": ";
            if (made.empty()) md << "no pick was made.\n";
            else
                md << slowestText(made.front()->pick) << " at " << supply(made.front()->vdd) << " V, "
                   << slowestText(made.back()->pick) << " at " << supply(made.back()->vdd) << " V.\n";
        }
    } else {
        md << "\nEach table lists the ranges of consecutive flagged supplies, in 25 mV steps, with one slowest pair. "
           << "A range ends at a supply that is not flagged, whose pick failed or whose slowest pair differs. The "
           << "largest margin is taken over the supplies of the range where both pairs work, and a margin past 100% "
           << "is given as the factor of the two delays. Pairs left out below their swing floor are named up to "
           << "three, else counted.\n";
        for (const auto& arcEdge : arcEdges(result)) {
            if (picksOf(result, arcEdge).empty()) continue;
            md << "\n### " << edgeLabel(arcEdge) << "\n\n";
            auto ranges = slowRanges(result, arcEdge);
            if (ranges.empty()) {
                md << shipped << " is the slowest pair at every supply with a pick.\n";
                continue;
            }
            md << tableHead({"supplies (V)", "slowest pair", "largest margin", "left out, below the swing floor"});
            for (const auto& range : ranges) {
                std::string margin = "n/a";
                if (range.largest)
                    margin = marginText(range.largest->pick.margin) + " at " + supply(range.largest->vdd) + " V";
                std::string leftOut = range.leftOut.empty()        ? "none"
                                      : range.leftOut.size() <= 3 ? joined(range.leftOut, ", ")
                                                                  : std::to_string(range.leftOut.size()) + " pairs";
                md << tableRow({rangeSupplies(range), joined(range.pairs, ", "), margin, leftOut});
            }
        }
    }

    // Failed picks
    std::vector<std::vector<std::string>> failed;
    for (const auto& arcEdge : arcEdges(result))
        for (const PickRow* row : picksOf(result, arcEdge))
            if (!row->pick.ok) failed.push_back({edgeLabel(arcEdge), supply(row->vdd), row->pick.message});
    if (failed.empty()) return;
    md << "\nA failed point fails the pick at its supply, so these supplies are neither flagged nor cleared:\n\n"
       << tableHead({"arc", "supply (V)", "message"});
    for (const auto& cells : failed) md << tableRow(cells);
}

// Supply shift that the direct ratio implies along the grid's slope between the bracketing supplies
std::string offsetText(const CrossingRow& row, std::size_t index, double ratio) {
    const auto& crossing = row.crossings[index];
    if (!std::isfinite(ratio) || sameVolts(crossing.upper, crossing.lower)) return "n/a";
    double upper = NAN, lower = NAN;
    for (const auto& point : row.ratios) {
        if (sameVolts(point.vdd, crossing.upper)) upper = point.ratio;
        if (sameVolts(point.vdd, crossing.lower)) lower = point.ratio;
    }
    double slope = (upper - lower) / (crossing.upper - crossing.lower);
    if (!std::isfinite(slope) || slope == 0.0) return "n/a";
    double offset = -(ratio - 1.0) / slope * 1e3;
    return fixed(std::fabs(offset) < 0.05 ? 0.0 : offset, 1);
}

void writeInsensitive(std::ostringstream& md, const SweepResult& result) {
    md << "\n## Temperature-insensitive supply\n\n";
    bool swept = std::all_of(result.crossings.begin(), result.crossings.end(),
                             [](const CrossingRow& row) { return row.swept; });
    if (!swept) {
        md << "-40 C and 125 C are not both in this sweep, so no crossing is searched for.\n";
        return;
    }
    if (result.crossings.empty()) {
        md << "None.\n";
        return;
    }

    md << "The ratio of the -40 C delay to the 125 C delay is taken at each supply of the grid. A crossing is where "
       << "the ratio passes one, placed linearly between the two supplies around it. The band is the unbroken run of "
       << "grid supplies around the crossing whose ratio lies within " << fixed(scaling::kBandShare * 100.0, 0)
       << "% of one. Both temperatures are then run at the crossing itself, and a crossing is confirmed when that "
       << "direct ratio lies within " << fixed(scaling::kConfirmShare * 100.0, 0) << "% of one. A row without a "
       << "crossing names the temperature that is slower at every supply with a ratio. The offset is the shift of "
       << "the supply, in mV, at which the grid's slope between the two bracketing supplies would give the direct "
       << "ratio one.\n\n"
       << tableHead({"arc", "edge", "models", "crossing (V)", "band within 2% (V)", "direct ratio -40/125 C",
                     "offset (mV)", "verdict"});
    for (const auto& row : result.crossings) {
        const std::string arc = arcName({row.cell, row.related, row.kind});
        if (row.crossings.empty()) {
            md << tableRow({arc, row.edge, row.models, noCrossingText(result), "", "", "", noCrossingVerdict(row)});
            continue;
        }
        for (std::size_t index = 0; index < row.crossings.size(); ++index) {
            const auto& crossing = row.crossings[index];
            const double ratio = directRatio(row, index);
            std::string band = crossing.band ? supply(crossing.bandHigh) + " to " + supply(crossing.bandLow)
                                             : "none on the grid";
            std::string direct = std::isfinite(ratio) ? fixed(ratio, 4) : "run failed: " + runMessage(row, index);
            md << tableRow({arc, row.edge, row.models, fixed(crossing.vdd, 4), band, direct,
                            offsetText(row, index, ratio), scaling::confirmed(ratio) ? "confirmed" : "not confirmed"});
        }
    }
}

void writeFailedPoints(std::ostringstream& md, const SweepResult& result) {
    md << "\n## Failed points\n\n";
    std::vector<const EdgePoint*> failed;
    for (const auto& point : result.points)
        if (point.state == scaling::PointState::Failed && !point.session.empty()) failed.push_back(&point);
    if (failed.empty()) {
        md << "None.\n";
        return;
    }
    md << tableHead({"arc", "models", "temperature", "supply (V)", "session", "message"});
    for (const EdgePoint* point : failed)
        md << tableRow({scaling::arcLabel(*point), point->models, degrees(point->temperature), supply(point->vdd),
                        point->session, point->message});
}

void writeRun(std::ostringstream& md, const SweepResult& result) {
    md << "\n## Run\n\n" << tableHead({"item", "value"})
       << tableRow({"transients", std::to_string(result.transients)})
       << tableRow({"transients replayed from the cache", std::to_string(result.cachedTransients)})
       << tableRow({"sessions", std::to_string(result.sessions)})
       << tableRow({"sessions replayed from the cache", std::to_string(result.cachedSessions)})
       << tableRow({"functional floor sessions", std::to_string(result.floorSessions)})
       << tableRow({"ngspice seconds of the sessions run now", fixed(result.sessionSeconds, 1)})
       << tableRow({"ngspice seconds stored with the replayed sessions", fixed(result.cachedSeconds, 1)});

    // Reruns arrive as "COUNT REASON"
    for (const auto& line : result.reruns) {
        auto space = line.find(' ');
        bool counted = space != std::string::npos && space > 0 &&
                       std::all_of(line.begin(), line.begin() + static_cast<std::ptrdiff_t>(space),
                                   [](unsigned char c) { return std::isdigit(c) != 0; });
        if (counted) md << tableRow({"reruns, " + line.substr(space + 1), line.substr(0, space)});
        else md << tableRow({"reruns, " + line, ""});
    }
}

}  // namespace

std::string sweepMarkdown(const scaling::SweepResult& result) {
    std::ostringstream md;
    writeIntroduction(md, result);
    writeFunctionalFloors(md, result);
    writeSwingFloors(md, result);
    writeSlowestCorner(md, result);
    writeInsensitive(md, result);
    writeFailedPoints(md, result);
    writeRun(md, result);
    return md.str();
}

std::string sweepSummaryCsv(const scaling::SweepResult& result) {
    std::ostringstream csv;
    csv << "kind,cell,related,edge,models,temperature_c,from_v,to_v,value,detail\n";
    auto row = [&](const std::vector<std::string>& fields) {
        for (std::size_t index = 0; index < fields.size(); ++index) csv << (index ? "," : "") << compare::csvField(fields[index]);
        csv << "\n";
    };

    // Functional and swing floors
    for (const auto& floor : result.floors) {
        std::string detail = !floor.floor.found ? "above_top" : floor.floor.atBottom ? "at_bottom" : "";
        row({"floor", floor.cell, "", "", floor.models, figure(floor.temperature),
             floor.floor.found ? figure(floor.floor.vdd) : "", "", "", detail});
    }
    for (const auto& swing : result.swings)
        row({"swing", swing.cell, swing.related, swing.edge, swing.models, figure(swing.temperature),
             figure(swing.vdd), "", "", swing.reached ? "floor" : ""});

    // Flagged ranges
    if (shippedSlowSwept(result))
        for (const auto& arcEdge : arcEdges(result))
            for (const auto& range : slowRanges(result, arcEdge)) {
                const PickRow* largest = range.largest;
                row({"slow_range", arcEdge.arc.cell, arcEdge.arc.related, arcEdge.edge,
                     largest ? largest->pick.slowest.models : "",
                     largest ? figure(largest->pick.slowest.temperature) : "", figure(range.picks.front()->vdd),
                     figure(range.picks.back()->vdd), largest ? figure(largest->pick.margin) : "",
                     joined(range.pairs, " ; ")});
            }

    // Crossings
    for (const auto& crossingRow : result.crossings) {
        if (!crossingRow.swept) continue;
        if (crossingRow.crossings.empty()) {
            row({"no_crossing", crossingRow.cell, crossingRow.related, crossingRow.edge, crossingRow.models, "", "", "",
                 "", noCrossingVerdict(crossingRow)});
            continue;
        }
        for (std::size_t index = 0; index < crossingRow.crossings.size(); ++index) {
            const double ratio = directRatio(crossingRow, index);
            std::string detail = !std::isfinite(ratio) ? "run failed: " + runMessage(crossingRow, index)
                                 : scaling::confirmed(ratio) ? "confirmed"
                                                             : "not confirmed";
            row({"crossing", crossingRow.cell, crossingRow.related, crossingRow.edge, crossingRow.models, "",
                 figure(crossingRow.crossings[index].vdd), "", std::isfinite(ratio) ? figure(ratio) : "", detail});
        }
    }
    return csv.str();
}

std::string freshCheckMarkdown(const scaling::FreshCheck& check, const std::string& commandLine) {
    std::ostringstream md;
    md << "## Fresh check of the committed fits\n\n";
    md << "Two points are drawn for each arc, side state and models section of `reports/delay_fits.csv` from a fixed "
          "seed, anywhere between the fitted temperatures and, for the second point, within 0.3 V of the lowest fitted "
          "supply. Each is simulated afresh and judged against the fits within 5% or 2 ps. The check was run by `"
       << commandLine << "`: " << check.transients << " transients in " << check.sessions << " sessions, "
       << fixed(check.sessionSeconds, 0) << " s of ngspice (" << check.cachedTransients << " replayed from the cache).\n\n";
    md << "All " << check.gate.points << " judged edges: worst " << percent(check.gate.worstError) << " ("
       << fixed(check.gate.worstShare, 2) << " of the bound) at " << check.gate.worstLabel << ". The check "
       << (check.pass ? "passes." : "misses.") << "\n\n";
    md << tableHead({"cell", "models", "edges", "worst error", "worst share of the bound"});
    std::map<std::pair<std::string, std::string>, std::tuple<int, double, double>> cells;
    for (const auto& point : check.points) {
        auto& [count, error, share] = cells[{point.cell, point.models}];
        ++count;
        if (point.ok && point.share >= share) {
            share = point.share;
            error = point.predicted / point.measured - 1.0;
        }
    }
    for (const auto& [key, figures] : cells)
        md << tableRow({key.first, key.second, std::to_string(std::get<0>(figures)), percent(std::get<1>(figures)),
                        fixed(std::get<2>(figures), 2)});
    md << "\n";
    int failed = 0;
    for (const auto& point : check.points)
        if (!point.ok) {
            if (!failed++) md << "Points that failed to run:\n\n";
            md << "- " << point.cell << " " << point.related << " " << point.edge << " " << point.models << " "
               << point.temperature << " C " << supply(point.vdd) << " V: " << point.message << "\n";
        }
    for (std::size_t i = 0; i < check.leftOut.size(); ++i) {
        if (!i) md << (failed ? "\n" : "") << "Points drawn where a fit is left out of the table (not judged):\n\n";
        md << "- " << check.leftOut[i].message << " at " << fixed(check.leftOut[i].temperature, 2) << " C\n";
    }
    if (failed || !check.leftOut.empty()) md << "\n";
    return md.str();
}

void writeSweepReport(const scaling::SweepResult& result, const std::string& markdownPath, const std::string& csvPath) {
    auto write = [](const std::string& path, const std::string& text) {
        std::ofstream out(path);
        if (!out) throw std::runtime_error(path + ": can't be written");
        out << text;
        out.close();
        if (!out) throw std::runtime_error(path + ": write failed");
    };
    write(markdownPath, sweepMarkdown(result));
    write(csvPath, sweepSummaryCsv(result));
}

}  // namespace cevtqa::report
