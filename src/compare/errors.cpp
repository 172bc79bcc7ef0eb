// Error of each shipped table against cevtqa's at one corner
#include "compare/errors.h"

#include <cmath>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "expr/expr.h"

namespace cevtqa::compare {

namespace {

// Sign-off prints six significant digits of picoseconds
constexpr double kPrintedShare = 1e-4;
constexpr double kPrintedLeast = 1e-16;

struct ArcName {
    std::string related, output, when;
};

// Split sign-off's arc name, RELATED-OUTPUT or RELATED-OUTPUT@WHEN
bool parseArcName(const std::string& name, ArcName& arc) {
    const auto at = name.find('@');
    const std::string pins = name.substr(0, at);
    arc.when = at == std::string::npos ? "" : name.substr(at + 1);
    const auto dash = pins.find('-');
    if (dash == std::string::npos || dash == 0 || dash + 1 >= pins.size()) return false;
    arc.related = pins.substr(0, dash);
    arc.output = pins.substr(dash + 1);
    return true;
}

// Two when strings agree at every input vector of the cell
bool sameWhen(const std::vector<std::string>& inputs, const std::string& a, const std::string& b) {
    if (a.empty() || b.empty()) return a.empty() && b.empty();
    auto first = expr::parse(a, "when " + a), second = expr::parse(b, "when " + b);
    for (std::uint32_t vector = 0; vector < (1u << inputs.size()); ++vector)
        if (first.evaluate(inputs, vector) != second.evaluate(inputs, vector)) return false;
    return true;
}

std::string describe(const ArcKey& arc) {
    return arc.cell + " " + arc.related + " -> " + arc.output + (arc.when.empty() ? "" : " when " + arc.when) + " (" +
           arc.timingType + ")";
}

bool disableGroup(const std::string& timingType) { return timingType == "three_state_disable"; }

bool isTimingTable(const std::string& kind) {
    return kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" || kind == "fall_transition";
}

}  // namespace

ThreeStateEntry threeStateEntry(const liberty::Table& shipped, double shippedOwn, const liberty::Table& written,
                                double writtenOwn, double slew, double capacitor, double shippedValue) {
    const auto own = liberty::interpolate(written, slew, capacitor + writtenOwn);
    const auto sta = liberty::interpolate(shipped, slew, capacitor + shippedOwn);
    ThreeStateEntry entry;
    entry.table = {slew, capacitor, shippedValue, own.value, own.outside};
    entry.sta = {slew, capacitor, sta.value, own.value, own.outside || sta.outside};
    return entry;
}

CornerErrors cornerErrors(const Library& written, const Library& shipped, const std::vector<ReferenceRow>& rows,
                          const std::string& rowsFile) {
    CornerErrors errors;
    errors.corner = written.corner;
    std::map<std::pair<const liberty::ShippedTiming*, std::string>, std::size_t> slots;
    std::map<std::tuple<const liberty::ShippedTable*, std::size_t, std::size_t>, int> paired;

    // Pair sign-off's rows with the written groups
    for (const auto& row : rows) {
        auto fail = [&](const std::string& why) {
            return std::runtime_error(rowsFile + ":" + std::to_string(row.line) + ": " + why);
        };
        const auto* cell = written.cell(row.cell);
        if (!cell) throw fail("cell " + row.cell + " is not in " + written.path);
        ArcName name;
        if (!parseArcName(row.arc, name)) throw fail("arc " + row.arc + " is not RELATED-OUTPUT[@WHEN]");
        const auto* pin = findPin(*cell, name.output);
        if (!pin) throw fail("output " + name.output + " is not a pin of " + row.cell);
        const auto inputs = inputPins(*cell);
        const liberty::ShippedTiming* timing = nullptr;
        for (const auto& t : pin->timings)
            if (t.relatedPin == name.related && t.timingType == row.timingType && sameWhen(inputs, t.when, name.when))
                timing = &t;
        if (!timing) throw fail("no written group for " + row.cell + " " + row.arc + " " + row.timingType);
        const auto* table = findTable(*timing, row.table);
        if (!table) throw fail("written group of " + row.arc + " has no " + row.table);

        // Place the entry on the written indices
        const auto& t = table->table;
        const std::size_t i = row.index.at(0), j = row.index.size() > 1 ? row.index[1] : 0;
        if (i >= t.rows() || j >= t.columns() || (row.index.size() > 1) != !t.index2.empty())
            throw fail("entry " + std::to_string(i) + " " + std::to_string(j) + " is not in the written " + row.table);
        const double value = t.at(i, j);
        if (std::fabs(row.own - value) > kPrintedShare * std::fabs(value) + kPrintedLeast)
            throw fail("own value " + std::to_string(row.own * 1e12) + " ps differs from the written " +
                       std::to_string(value * 1e12) + " ps");
        if (!paired.emplace(std::make_tuple(table, i, j), row.line).second)
            throw fail("entry " + std::to_string(i) + " " + std::to_string(j) + " of " + row.arc + " " + row.table +
                       " is paired again (first at line " + std::to_string(paired[{table, i, j}]) + ")");
        const Entry entry{t.index1.empty() ? 0.0 : t.index1[i], t.index2.empty() ? 0.0 : t.index2[j], row.kit, row.own};
        if (!pin->threeState.empty()) {
            errors.signoffThreeState.push_back(entry);
            continue;
        }
        auto key = std::make_pair(timing, row.table);
        auto slot = slots.find(key);
        if (slot == slots.end()) {
            slot = slots.emplace(key, errors.tables.size()).first;
            errors.tables.push_back({{row.cell, name.output, name.related, timing->when, timing->timingType}, row.table, {}});
        }
        errors.tables[slot->second].entries.push_back(entry);
    }

    // Compare three-state outputs on the shipped grid, and check every other group has rows
    for (const auto& cell : written.cells) {
        const auto* shippedCell = shipped.cell(cell.name);
        if (!shippedCell) throw std::runtime_error(shipped.path + ": cell " + cell.name + " is missing");
        for (const auto& pin : cell.pins)
            for (const auto& timing : pin.timings) {
                const ArcKey arc{cell.name, pin.name, timing.relatedPin, timing.when, timing.timingType};
                if (pin.threeState.empty()) {
                    for (const auto& table : timing.tables) {
                        if (!isTimingTable(table.kind)) continue;
                        for (std::size_t i = 0; i < table.table.rows(); ++i)
                            for (std::size_t j = 0; j < table.table.columns(); ++j)
                                if (!paired.count({&table, i, j}))
                                    throw std::runtime_error(rowsFile + ": no row for the written group " + describe(arc) +
                                                             " " + table.kind + " entry " + std::to_string(i) + " " +
                                                             std::to_string(j));
                    }
                    continue;
                }
                const auto* shippedPin = findPin(*shippedCell, pin.name);
                const auto* shippedTiming = shippedPin ? matchingTiming(*shippedPin, timing) : nullptr;
                if (!shippedTiming) throw std::runtime_error(shipped.path + ": no shipped group for " + describe(arc));
                for (const auto& shippedTable : shippedTiming->tables) {
                    if (shippedTable.kind.find("transition") != std::string::npos && disableGroup(timing.timingType)) {
                        if (errors.disableTransitions.empty() || errors.disableTransitions.back().related != arc.related)
                            errors.disableTransitions.push_back(arc);
                        continue;
                    }
                    const auto* own = findTable(timing, shippedTable.kind);
                    if (!own) throw std::runtime_error(written.path + ": " + describe(arc) + " has no " + shippedTable.kind);
                    const auto& s = shippedTable.table;
                    TableErrors tableErrors{arc, shippedTable.kind, {}}, staErrors{arc, shippedTable.kind, {}};
                    for (std::size_t i = 0; i < s.rows(); ++i)
                        for (std::size_t j = 0; j < s.columns(); ++j) {
                            auto entry = threeStateEntry(s, ownCapacitance(*shippedPin, shippedTable.kind), own->table,
                                                         ownCapacitance(pin, shippedTable.kind),
                                                         s.index1.empty() ? 0.0 : s.index1[i],
                                                         s.index2.empty() ? 0.0 : s.index2[j], s.at(i, j));
                            tableErrors.entries.push_back(entry.table);
                            staErrors.entries.push_back(entry.sta);
                        }
                    errors.tables.push_back(tableErrors);
                    errors.staView.push_back(staErrors);
                }
            }
    }
    return errors;
}

}  // namespace cevtqa::compare
