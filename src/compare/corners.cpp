// Shipped corners against each other
#include "compare/corners.h"

#include <cmath>
#include <stdexcept>

#include "compare/stats.h"
#include "liberty/header.h"

namespace cevtqa::compare {

namespace {

using liberty::ShippedCell;
using liberty::ShippedPin;
using liberty::ShippedTable;
using liberty::ShippedTiming;

// Transitions of a disable group are written from cevtqa's own definition, so they are left out
std::vector<std::string> comparedKinds(const ShippedTiming& timing) {
    if (timing.timingType == "three_state_disable") return {"cell_rise", "cell_fall"};
    return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
}

std::string groupText(const ShippedTiming& timing) {
    std::string text = "timing (related_pin " + timing.relatedPin + ", timing_type " + timing.timingType;
    if (!timing.when.empty()) text += ", when \"" + timing.when + "\"";
    return text + ")";
}

// Where a fault lies, from the library down to the table
struct Place {
    const Library* library = nullptr;
    std::string cell, pin;
    const ShippedTiming* timing = nullptr;
    std::string table;

    [[noreturn]] void fail(const std::string& what) const {
        std::string text = "corner " + library->corner + " (" + library->path + "): " + cell;
        if (!pin.empty()) text += " pin " + pin;
        if (timing) text += " " + groupText(*timing);
        if (!table.empty()) text += " " + table;
        throw std::runtime_error(text + ": " + what);
    }
};

// Check that a table runs over slew and load, in that order
void checkAxes(const Place& place, const ShippedTable& table) {
    const auto& templates = place.library->header.templates;
    const auto found = templates.find(table.templateName);
    if (found == templates.end()) place.fail("template " + table.templateName + " is not in the header");
    const liberty::Template& shape = found->second;
    if (shape.variable1 != "input_net_transition" || shape.variable2 != "total_output_net_capacitance")
        place.fail("template " + shape.name + " runs over " + shape.variable1 + " and " + shape.variable2 +
                   ", not input_net_transition and total_output_net_capacitance");
    if (table.table.index1.empty() || table.table.index2.empty()) place.fail("table is not two-dimensional");
}

const ShippedCell& cellOf(const Library& library, const std::string& name) {
    const ShippedCell* cell = library.cell(name);
    if (!cell) Place{&library, name, "", nullptr, ""}.fail("cell is missing");
    return *cell;
}

const ShippedPin& pinOf(const Library& library, const ShippedCell& cell, const std::string& name) {
    const ShippedPin* pin = findPin(cell, name);
    if (!pin) Place{&library, cell.name, name, nullptr, ""}.fail("pin is missing");
    return *pin;
}

const ShippedTiming& timingOf(const Library& library, const std::string& cell, const ShippedPin& pin,
                              const ShippedTiming& wanted) {
    const ShippedTiming* timing = matchingTiming(pin, wanted);
    if (!timing) Place{&library, cell, pin.name, &wanted, ""}.fail("group is missing");
    return *timing;
}

const ShippedTable& tableOf(const Place& place) {
    const ShippedTable* table = findTable(*place.timing, place.table);
    if (!table) place.fail("table is missing");
    return *table;
}

// One corner's side of a table: the shipped table, cevtqa's, and the offset to cevtqa's load axis
struct Side {
    const ShippedTable* shipped = nullptr;
    const ShippedTable* written = nullptr;
    double offset = 0.0;
};

// A three-state output's shipped values hold the index as the external capacitor, while cevtqa's
// index is the total net capacitance, so cevtqa is read at the index plus its own pin capacitance.
Side sideOf(const Library& shippedLibrary, const Library& writtenLibrary, const std::string& cell,
            const ShippedPin& shippedPin, const ShippedTiming& shippedTiming, const std::string& kind) {
    const ShippedPin& writtenPin = pinOf(writtenLibrary, cellOf(writtenLibrary, cell), shippedPin.name);
    const ShippedTiming& writtenTiming = timingOf(writtenLibrary, cell, writtenPin, shippedTiming);

    Side side;
    Place shippedPlace{&shippedLibrary, cell, shippedPin.name, &shippedTiming, kind};
    Place writtenPlace{&writtenLibrary, cell, shippedPin.name, &writtenTiming, kind};
    side.shipped = &tableOf(shippedPlace);
    side.written = &tableOf(writtenPlace);
    checkAxes(shippedPlace, *side.shipped);
    checkAxes(writtenPlace, *side.written);

    if (shippedPin.threeState.empty() != writtenPin.threeState.empty())
        writtenPlace.fail(std::string("three_state is ") + (writtenPin.threeState.empty() ? "missing" : "present") +
                          " in the written pin but " + (shippedPin.threeState.empty() ? "missing" : "present") +
                          " in the shipped one");
    side.offset = ownCapacitance(writtenPin, kind);
    if (!writtenPin.threeState.empty() && !(side.offset > 0.0))
        writtenPlace.fail(std::string("three-state pin has no ") +
                          (risingTable(kind) ? "rise_capacitance" : "fall_capacitance"));
    return side;
}

// Every group of one shipped cell must be in the other, so that neither corner drops one unseen
void checkSameGroups(const ShippedCell& cell, const Library& to) {
    const ShippedCell& other = cellOf(to, cell.name);
    for (const ShippedPin& pin : cell.pins) {
        if (pin.timings.empty()) continue;
        const ShippedPin& otherPin = pinOf(to, other, pin.name);
        for (const ShippedTiming& timing : pin.timings) timingOf(to, cell.name, otherPin, timing);
    }
}

struct SupplyPair {
    bool sameSection = false;
    bool firstIsLower = false;
};

SupplyPair supplyPair(const Library& first, const Library& second) {
    auto parse = [](const Library& library) {
        try {
            return liberty::parseCornerName(library.corner);
        } catch (const std::exception& error) {
            throw std::runtime_error("corner " + library.corner + " (" + library.path + "): " + error.what());
        }
    };
    const liberty::CornerName a = parse(first);
    const liberty::CornerName b = parse(second);
    SupplyPair pair;
    pair.sameSection = a.prefix == b.prefix && a.temperature == b.temperature && a.voltage != b.voltage;
    pair.firstIsLower = a.voltage < b.voltage;
    return pair;
}

bool large(double value) { return value >= smallestValue; }

// Accumulates one pair of corners
struct PairRun {
    const Library& first;
    const Library& second;
    SupplyPair supply;
    PairFigure figure;
    std::vector<double> errors;
    CornerComparison& out;

    void table(const EntryKey& group, const Side& a, const Side& b) {
        const liberty::Table& tableA = a.shipped->table;
        const liberty::Table& tableB = b.shipped->table;
        for (std::size_t i = 0; i < tableA.rows(); ++i) {
            for (std::size_t j = 0; j < tableA.columns(); ++j) {
                EntryKey key = group;
                key.row = i;
                key.column = j;
                key.slew = tableA.index1[i];
                key.load = tableA.index2[j];

                // Read both corners at their own shipped index
                const double shippedA = tableA.at(i, j);
                const double shippedB = tableB.at(i, j);
                const liberty::Lookup cevtqaA =
                    liberty::interpolate(a.written->table, tableA.index1[i], tableA.index2[j] + a.offset);
                const liberty::Lookup cevtqaB =
                    liberty::interpolate(b.written->table, tableB.index1[i], tableB.index2[j] + b.offset);
                entry(key, shippedA, shippedB, cevtqaA.value, cevtqaB.value, cevtqaA.outside || cevtqaB.outside);
            }
        }
    }

    void entry(const EntryKey& key, double shippedA, double shippedB, double cevtqaA, double cevtqaB,
               bool outside) {
        if (large(shippedA) && large(shippedB) && large(cevtqaA) && large(cevtqaB)) {
            ++figure.entries;
            if (outside) ++figure.entriesOutside;
            errors.push_back(std::fabs((shippedA / shippedB) / (cevtqaA / cevtqaB) - 1.0));
        } else {
            ++figure.entriesSmall;
        }
        if (orderedOtherWay(shippedA, shippedB, cevtqaA, cevtqaB))
            out.order.push_back({first.corner, second.corner, key, shippedA, shippedB, cevtqaA, cevtqaB});

        // Check the supply order of each source alone
        if (!supply.sameSection) return;
        const Library& lower = supply.firstIsLower ? first : second;
        const Library& higher = supply.firstIsLower ? second : first;
        const double shippedLower = supply.firstIsLower ? shippedA : shippedB;
        const double shippedHigher = supply.firstIsLower ? shippedB : shippedA;
        const double cevtqaLower = supply.firstIsLower ? cevtqaA : cevtqaB;
        const double cevtqaHigher = supply.firstIsLower ? cevtqaB : cevtqaA;
        if (lowerSupplyFaster(shippedLower, shippedHigher))
            out.supply.push_back({"shipped", lower.corner, higher.corner, key, shippedLower, shippedHigher});
        if (lowerSupplyFaster(cevtqaLower, cevtqaHigher))
            out.supply.push_back({"cevtqa", lower.corner, higher.corner, key, cevtqaLower, cevtqaHigher});
    }
};

void comparePair(const Library& shippedA, const Library& writtenA, const Library& shippedB,
                 const Library& writtenB, CornerComparison& out) {
    PairRun run{shippedA, shippedB, supplyPair(shippedA, shippedB), {}, {}, out};
    run.figure.first = shippedA.corner;
    run.figure.second = shippedB.corner;

    for (const ShippedCell& cell : shippedB.cells) checkSameGroups(cell, shippedA);
    for (const ShippedCell& cell : shippedA.cells) {
        cellOf(writtenA, cell.name);
        cellOf(writtenB, cell.name);
    }

    for (const ShippedCell& cellA : shippedA.cells) {
        checkSameGroups(cellA, shippedB);
        const ShippedCell& cellB = cellOf(shippedB, cellA.name);
        for (const ShippedPin& pinA : cellA.pins) {
            if (pinA.timings.empty()) continue;
            const ShippedPin& pinB = pinOf(shippedB, cellB, pinA.name);
            for (const ShippedTiming& timingA : pinA.timings) {
                const ShippedTiming& timingB = timingOf(shippedB, cellA.name, pinB, timingA);
                for (const std::string& kind : comparedKinds(timingA)) {
                    // Skip a table that neither corner ships, stop on one that only one corner ships
                    const bool inA = findTable(timingA, kind) != nullptr;
                    const bool inB = findTable(timingB, kind) != nullptr;
                    if (!inA && !inB) continue;
                    if (!inB) Place{&shippedB, cellA.name, pinA.name, &timingB, kind}.fail(
                            "table is missing, but corner " + shippedA.corner + " has it");
                    if (!inA) Place{&shippedA, cellA.name, pinA.name, &timingA, kind}.fail(
                            "table is missing, but corner " + shippedB.corner + " has it");

                    const Side a = sideOf(shippedA, writtenA, cellA.name, pinA, timingA, kind);
                    const Side b = sideOf(shippedB, writtenB, cellA.name, pinB, timingB, kind);

                    // Pair entries by position, so the two grids must have the same shape
                    if (a.shipped->table.rows() != b.shipped->table.rows() ||
                        a.shipped->table.columns() != b.shipped->table.columns())
                        Place{&shippedB, cellA.name, pinA.name, &timingB, kind}.fail(
                            std::to_string(b.shipped->table.rows()) + " by " +
                            std::to_string(b.shipped->table.columns()) + " entries, against " +
                            std::to_string(a.shipped->table.rows()) + " by " +
                            std::to_string(a.shipped->table.columns()) + " at corner " + shippedA.corner);

                    EntryKey group;
                    group.cell = cellA.name;
                    group.output = pinA.name;
                    group.related = timingA.relatedPin;
                    group.when = timingA.when;
                    group.timingType = timingA.timingType;
                    group.table = kind;
                    run.table(group, a, b);
                }
            }
        }
    }

    if (run.errors.empty())
        throw std::runtime_error("corners " + shippedA.corner + " and " + shippedB.corner +
                                 ": no entry has all four values at least 10 ps");
    run.figure.median = median(run.errors);
    run.figure.p95 = percentile(run.errors, 0.95);
    out.pairs.push_back(run.figure);
}

}  // namespace

bool orderedOtherWay(double shippedFirst, double shippedSecond, double cevtqaFirst, double cevtqaSecond) {
    if (!(large(shippedFirst) && large(shippedSecond) && large(cevtqaFirst) && large(cevtqaSecond))) return false;
    const double above = 1.0 + orderMargin;
    const double shipped = shippedFirst / shippedSecond;
    const double cevtqa = cevtqaFirst / cevtqaSecond;
    return (shipped > above && cevtqa < 1.0 / above) || (shipped < 1.0 / above && cevtqa > above);
}

bool lowerSupplyFaster(double atLower, double atHigher) {
    if (!(large(atLower) && large(atHigher))) return false;
    return atHigher / atLower > 1.0 + orderMargin;
}

CornerComparison compareCorners(const std::vector<Library>& shipped, const std::vector<Library>& written) {
    if (shipped.size() != written.size())
        throw std::runtime_error("corner comparison: " + std::to_string(shipped.size()) + " shipped libraries but " +
                                 std::to_string(written.size()) + " written ones");
    if (shipped.size() < 2)
        throw std::runtime_error("corner comparison: needs at least two corners, got " +
                                 std::to_string(shipped.size()));
    for (std::size_t k = 0; k < shipped.size(); ++k) {
        if (shipped[k].corner != written[k].corner)
            throw std::runtime_error("corner comparison: shipped " + shipped[k].path + " is corner " +
                                     shipped[k].corner + " but written " + written[k].path + " is corner " +
                                     written[k].corner);
        for (std::size_t m = 0; m < k; ++m)
            if (shipped[m].corner == shipped[k].corner)
                throw std::runtime_error("corner comparison: corner " + shipped[k].corner + " is given twice");
    }

    CornerComparison out;
    for (std::size_t a = 0; a < shipped.size(); ++a)
        for (std::size_t b = a + 1; b < shipped.size(); ++b) comparePair(shipped[a], written[a], shipped[b], written[b], out);
    return out;
}

}  // namespace cevtqa::compare
