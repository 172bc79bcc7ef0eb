// Cells and operating points
#include <iostream>

#include "char/flow.h"
#include "expr/expr.h"
#include "kit/kit.h"

namespace cevtqa::characterise {

void readCells(Run& run, const liberty::Group& library) {
    for (const auto& name : run.options.cells) {
        Cell cell;
        cell.shipped = liberty::readCell(library, run.header, name);
        cell.setup = cellSetup(run.kit, cell.shipped);

        // Parse every shipped expression first
        for (const auto& pin : cell.shipped.pins) {
            if (!pin.function.empty()) expr::parse(pin.function, name + " pin " + pin.name + " function");
            if (!pin.threeState.empty()) expr::parse(pin.threeState, name + " pin " + pin.name + " three_state");
            for (const auto& timing : pin.timings)
                if (!timing.when.empty())
                    expr::parse(timing.when, name + " pin " + pin.name + " timing " + timing.relatedPin + " when");
        }
        run.cells.push_back(cell);
    }
}

void operatingPoints(Run& run) {
    // Run one session per cell
    std::vector<spice::Session> sessions;
    for (const auto& cell : run.cells) sessions.push_back(dcSession(cell.setup, run.corner));
    std::cout << "cevtqa: operating points: " << sessions.size() << " sessions" << std::endl;
    auto results = runRound(run, sessions, "operating points");
    for (std::size_t c = 0; c < results.size(); ++c)
        if (results[c].environment) throw std::runtime_error("session " + sessions[c].name + ": " + results[c].message);

    // Read truth tables and leakage
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        run.cells[c].dc = readDc(run.cells[c].setup, run.corner, results[c]);
        run.cellCost[c].second += results[c].seconds;
    }
}

}  // namespace cevtqa::characterise
