// Charge of three-state outputs and of inputs without a combinational arc
#include <algorithm>
#include <iostream>

#include "char/control_deck.h"
#include "char/flow.h"
#include "spice/deck.h"

namespace cevtqa::characterise {

namespace {

// First window: the settle time doubles until the pin current has died out
constexpr double kChargeSettle = 1e-9;
constexpr double kChargeStepsPerRamp = 20.0;

struct ChargeJob {
    std::size_t cell = 0;
    std::string pin;
    std::vector<ChargeDeckPoint> points;
};

double rampOf(const Run& run, double slew, bool rising) {
    const auto& t = run.header.thresholds;
    return rising ? fullRamp(slew, t.slewLowerRise, t.slewUpperRise, run.header.slewDerate)
                  : fullRamp(slew, t.slewLowerFall, t.slewUpperFall, run.header.slewDerate);
}

Window chargeWindow(double rise, double fall, double settle) {
    Window window;
    window.settle = settle;
    window.step = std::min(rise, fall) / kChargeStepsPerRamp;
    window.start = 0.1 * rise;
    window.second = window.start + rise + settle;
    window.stop = window.start + fall + settle;
    return window;
}

}  // namespace

void measureCharges(Run& run) {
    std::vector<ChargeJob> jobs;
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        const Cell& cell = run.cells[c];
        const auto& inputs = cell.setup.inputs;
        const auto& table = cell.dc.table;

        // Take the first slew and the smallest capacitor of the cell's arcs
        auto arc = std::find_if(run.arcs.begin(), run.arcs.end(), [&](const PinArc& a) { return a.cell == c; });
        if (arc == run.arcs.end()) continue;
        double slew = arc->index1.front(), load = arc->index2.front();
        double rise = rampOf(run, slew, true), fall = rampOf(run, slew, false);

        // Output with its driver off, at every floating vector
        if (threeState(cell)) {
            ChargeJob job{c, cell.setup.output, {}};
            for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector)
                if (table.at(vector) == cell::Level::Float)
                    job.points.push_back({slew, 0.0, vector, chargeWindow(rise, fall, kChargeSettle)});
            jobs.push_back(job);
        }

        // Inputs that sensitize no combinational arc, under every state of the others
        for (std::size_t k = 0; k < inputs.size(); ++k) {
            if (!cell::sensitizingStates(table, k).empty()) continue;
            ChargeJob job{c, inputs[k], {}};
            for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector)
                if (!((vector >> k) & 1u)) job.points.push_back({slew, load, vector, chargeWindow(rise, fall, kChargeSettle)});
            jobs.push_back(job);
        }
    }
    if (jobs.empty()) return;

    std::vector<std::vector<ChargeDeckPoint>> todo;
    std::vector<PinCharge> largest(jobs.size());
    for (const auto& job : jobs) todo.push_back(job.points);
    for (int attempt = 0;; ++attempt) {
        // Run one session per pin
        std::vector<spice::Session> sessions;
        std::vector<std::size_t> owners;
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            if (todo[j].empty()) continue;
            const Cell& cell = run.cells[jobs[j].cell];
            sessions.push_back(chargeSession(cell.setup, jobs[j].pin, run.corner, run.header, todo[j],
                                             cell.setup.name + "_" + jobs[j].pin + "_charge_" + run.corner.name +
                                                 "_" + std::to_string(attempt)));
            owners.push_back(j);
        }
        if (sessions.empty()) break;
        std::cout << "cevtqa: pin charges: " << sessions.size() << " sessions"
                  << (attempt ? " (retry " + std::to_string(attempt) + ")" : "") << std::endl;
        auto results = runRound(run, sessions, "pin charges");

        // Judge every point, doubling unsettled windows
        for (std::size_t s = 0; s < sessions.size(); ++s) {
            std::size_t j = owners[s];
            const ChargeJob& job = jobs[j];
            Cell& cell = run.cells[job.cell];
            bool output = job.pin == cell.setup.output;
            std::vector<ChargeDeckPoint> retry;
            if (results[s].cached) run.cachedTransients += static_cast<int>(todo[j].size());
            run.cellCost[job.cell].first += static_cast<int>(todo[j].size());
            run.cellCost[job.cell].second += results[s].seconds;
            run.transients += static_cast<int>(todo[j].size());
            if (results[s].environment) throw std::runtime_error("session " + sessions[s].name + ": " + results[s].message);
            if (!results[s].ok) {
                cell.leftOut.push_back("charge of " + job.pin + ": " + results[s].message);
                todo[j].clear();
                continue;
            }
            for (std::size_t p = 0; p < todo[j].size(); ++p) {
                const auto& point = todo[j][p];
                std::vector<std::pair<std::string, double>> sides;
                for (std::size_t k = 0; k < cell.setup.inputs.size(); ++k)
                    if (output || cell.setup.inputs[k] != job.pin)
                        sides.push_back({"side_" + spice::nodeName(cell.setup.inputs[k]),
                                         (point.side >> k) & 1u ? run.corner.vdd : 0.0});
                auto verdict = judgeChargePoint(results[s].points[p], run.corner.vdd,
                                                point.slew * run.header.slewDerate, point.window.second,
                                                point.window.stop, sides);
                if (verdict.status == PointStatus::Unsettled && attempt < kMostDoublings) {
                    ChargeDeckPoint longer = point;
                    longer.window = chargeWindow(rampOf(run, point.slew, true), rampOf(run, point.slew, false),
                                                 2.0 * point.window.settle);
                    run.reruns["doubled window"]++;
                    retry.push_back(longer);
                    continue;
                }
                if (verdict.status != PointStatus::Ok) {
                    cell.leftOut.push_back("charge of " + job.pin + " at state " +
                                           cell::stateExpression(cell.setup.inputs, point.side) + ": " +
                                           verdict.message);
                    continue;
                }
                cell.chargeStates[job.pin].push_back({point.side, {verdict.rise, verdict.fall}});
                largest[j].rise = std::max(largest[j].rise, verdict.rise);
                largest[j].fall = std::max(largest[j].fall, verdict.fall);
            }
            todo[j] = retry;
        }
    }

    // Keep the larger figure of each edge
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        Cell& cell = run.cells[jobs[j].cell];
        if (largest[j].rise > 0.0 && largest[j].fall > 0.0) cell.charges[jobs[j].pin] = largest[j];
        std::cout << "cevtqa: " << cell.setup.name << " " << jobs[j].pin << " capacitance " << largest[j].rise * 1e15
                  << " fF rise, " << largest[j].fall * 1e15 << " fF fall"
                  << (jobs[j].pin == cell.setup.output ? " with the driver off" : "") << std::endl;
    }
}

}  // namespace cevtqa::characterise
