// Cells and operating points
#include <algorithm>
#include <iostream>

#include "char/flow.h"
#include "expr/expr.h"
#include "kit/kit.h"

namespace cevtqa::characterise {

void readCells(Run& run, const liberty::Group& library) {
    for (const auto& name : run.options.cells) {
        Cell cell;
        cell.setup.name = name;
        cell.setup.ports = kit::subcircuitPorts(run.kit.netlist, name);
        cell.setup.area = kit::lefArea(run.kit.lef, name);
        cell.shipped = liberty::readCell(library, run.header, name);

        // Take pins in port order, skipping supplies
        for (const auto& port : cell.setup.ports) {
            auto pin = std::find_if(cell.shipped.pins.begin(), cell.shipped.pins.end(),
                                    [&](const liberty::ShippedPin& p) { return p.name == port; });
            if (pin == cell.shipped.pins.end()) continue;
            if (pin->direction == "input") cell.setup.inputs.push_back(port);
            if (pin->direction == "output") {
                if (!cell.setup.output.empty()) throw std::runtime_error(name + " has more than one output");
                cell.setup.output = port;
            }
        }
        if (cell.setup.output.empty()) throw std::runtime_error(name + " has no output pin");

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
    auto results = spice::runSessions(run.kit, run.options.runRoot, sessions, run.options.workers);
    for (std::size_t c = 0; c < results.size(); ++c)
        if (results[c].environment) throw std::runtime_error("session " + sessions[c].name + ": " + results[c].message);

    // Read truth tables and leakage
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        run.cells[c].dc = readDc(run.cells[c].setup, run.corner, results[c]);
        run.sessions++;
        run.sessionSeconds += results[c].seconds;
        run.cellCost[c].second += results[c].seconds;
    }
}

}  // namespace cevtqa::characterise
