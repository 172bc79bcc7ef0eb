// Libraries read for comparison
#include "compare/library.h"

#include <stdexcept>

#include "liberty/tree.h"

namespace cevtqa::compare {

const liberty::ShippedCell* Library::cell(const std::string& name) const {
    for (const auto& c : cells)
        if (c.name == name) return &c;
    return nullptr;
}

Library readLibrary(const std::string& path, const std::string& corner, const std::vector<std::string>& cells) {
    Library library;
    library.corner = corner;
    library.path = path;
    liberty::Group root = liberty::parseFile(path);
    library.header = liberty::readHeader(root, path);
    std::vector<std::string> names = cells;
    if (names.empty())
        for (const auto* cell : root.children("cell"))
            if (!cell->args.empty()) names.push_back(cell->args.front());
    for (const auto& name : names) library.cells.push_back(liberty::readCell(root, library.header, name));
    return library;
}

const liberty::ShippedTiming* matchingTiming(const liberty::ShippedPin& pin, const liberty::ShippedTiming& timing) {
    for (const auto& t : pin.timings)
        if (t.relatedPin == timing.relatedPin && t.timingType == timing.timingType && t.when == timing.when) return &t;
    return nullptr;
}

std::vector<std::string> inputPins(const liberty::ShippedCell& cell) {
    std::vector<std::string> inputs;
    for (const auto& pin : cell.pins)
        if (pin.direction == "input") inputs.push_back(pin.name);
    return inputs;
}

const liberty::ShippedPin* findPin(const liberty::ShippedCell& cell, const std::string& name) {
    for (const auto& p : cell.pins)
        if (p.name == name) return &p;
    return nullptr;
}

const liberty::ShippedTable* findTable(const liberty::ShippedTiming& timing, const std::string& kind) {
    for (const auto& t : timing.tables)
        if (t.kind == kind) return &t;
    return nullptr;
}

bool risingTable(const std::string& kind) {
    if (kind == "cell_rise" || kind == "rise_transition") return true;
    if (kind == "cell_fall" || kind == "fall_transition") return false;
    throw std::invalid_argument("no output edge for table " + kind);
}

double ownCapacitance(const liberty::ShippedPin& pin, const std::string& kind) {
    if (pin.threeState.empty()) return 0.0;
    return risingTable(kind) ? pin.riseCapacitance : pin.fallCapacitance;
}

}  // namespace cevtqa::compare
