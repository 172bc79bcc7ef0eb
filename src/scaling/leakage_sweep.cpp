// Leakage sweep over temperature
#include "scaling/leakage_sweep.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cell/logic.h"
#include "char/dc.h"
#include "char/flow.h"
#include "compare/csv.h"
#include "liberty/tree.h"
#include "report/leakage.h"
#include "spice/cache.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace cevtqa::scaling {

namespace {

const std::string kSetupCorner = "typ_1p20V_25C";


std::string figure(double value, int digits) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

// One session: a cell at one models section and supply over a run of temperatures
struct LeakageSession {
    std::size_t cell = 0;
    std::string models;
    double vdd = 0.0;
    std::vector<LeakageTemperature> temperatures;
};

void writeFile(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out.flush()) throw std::runtime_error("cannot write " + path.string());
}

void writeTables(const LeakageSweepResult& result, const fs::path& folder) {
    std::ostringstream points, fits;
    std::string command = result.options.commandLine;
    std::replace(command.begin(), command.end(), '\n', ' ');
    std::string comment = "# " + command + "\n";

    // Every simulated point
    points << comment << std::setprecision(9)
           << "cell,state,models,vdd_v,temperature_c,watts,role,session,point\n";
    for (const auto& point : result.points)
        points << point.cell << "," << compare::csvField(point.state) << "," << point.models << "," << point.vdd << ","
               << point.temperature << "," << point.watts << "," << roleName(point.role) << ","
               << compare::csvField(point.session) << "," << point.point << "\n";

    // One fit per state, models section and supply; a state that missed goes to its own file, so the fit
    // table holds only fits that passed
    std::ostringstream misses;
    const char* header = "cell,state,models,vdd_v,segments,knots_w,fitted_ok,fitted_worst_share,fitted_worst_c,"
                         "held_out_error_pct,held_out_share,held_out_c,held_out_simulated_w,held_out_fitted_w,message\n";
    fits << comment << std::setprecision(9) << header;
    misses << comment << std::setprecision(9) << header;
    for (const auto& row : result.fits) {
        std::ostringstream knots;
        knots << std::setprecision(9);
        for (std::size_t k = 0; k < row.fit.knots.size(); ++k) knots << (k ? " " : "") << row.fit.knots[k];
        auto& out = row.passed() ? fits : misses;
        out << row.cell << "," << compare::csvField(row.state) << "," << row.models << "," << row.vdd << ","
            << row.fit.segments << "," << knots.str() << "," << row.fit.ok << "," << row.fit.worstShare << ","
            << row.fit.worstTemperature << "," << 100.0 * row.gate.worstError << "," << row.gate.worstShare << ","
            << row.gate.worst.temperature << "," << row.gate.worst.watts << "," << row.gate.fittedValue << ","
            << compare::csvField(row.passed() ? "" : missText(row)) << "\n";
    }
    writeFile(folder / "leakage.csv", points.str());
    writeFile(folder / "leakage_fits.csv", fits.str());
    writeFile(folder / "leakage_misses.csv", misses.str());
}

}  // namespace

const char* roleName(LeakageRole role) { return role == LeakageRole::Fitted ? "fitted" : "held_out"; }

std::vector<LeakageTemperature> leakageTemperatures() {
    // Step by index, so the grid does not drift with accumulated steps
    std::vector<LeakageTemperature> temperatures;
    const int steps = static_cast<int>(std::lround((kLeakageHigh - kLeakageLow) / 5.0));
    for (int step = 0; step <= steps; ++step) {
        double grid = kLeakageLow + 5.0 * step;
        temperatures.push_back({grid, LeakageRole::Fitted});
        if (step == steps) break;
        temperatures.push_back({grid + 1.25, LeakageRole::HeldOut});
        temperatures.push_back({grid + 2.5, LeakageRole::HeldOut});
    }
    return temperatures;
}

std::string leakageState(const std::vector<std::string>& inputs, std::uint32_t vector) {
    return cell::stateExpression(inputs, vector);
}

std::vector<LeakageFitRow> fitStates(const std::vector<LeakagePoint>& points) {
    // Group by cell, models section, supply and state, in the order first seen
    using Key = std::tuple<std::string, std::string, double, std::string>;
    std::vector<Key> order;
    std::map<Key, std::pair<std::vector<LeakageSample>, std::vector<LeakageSample>>> groups;
    for (const auto& point : points) {
        Key key{point.cell, point.models, point.vdd, point.state};
        auto found = groups.find(key);
        if (found == groups.end()) {
            order.push_back(key);
            found = groups.emplace(key, std::pair<std::vector<LeakageSample>, std::vector<LeakageSample>>{}).first;
        }
        auto& list = point.role == LeakageRole::Fitted ? found->second.first : found->second.second;
        list.push_back({point.temperature, point.watts});
    }

    // Choose the count on the fitted points, then gate on the held-out ones
    std::vector<LeakageFitRow> rows;
    for (const auto& key : order) {
        const auto& [cell, models, vdd, state] = key;
        const auto& [fitted, heldOut] = groups.at(key);
        LeakageFitRow row{cell, state, models, vdd, {}, {}};
        try {
            row.fit = chooseSegments(fitted);
            row.gate = leakageGate(row.fit, heldOut);
        } catch (const std::exception& error) {
            throw std::runtime_error("leakage of " + cell + " " + state + " at " + models + " and " + figure(vdd, 4) +
                                     " V: " + error.what());
        }
        rows.push_back(row);
    }
    return rows;
}

std::string missText(const LeakageFitRow& row) {
    std::ostringstream text;
    text << row.cell << " " << row.state << " at " << row.models << " and " << std::fixed << std::setprecision(2)
         << row.vdd << " V: ";
    if (!row.fit.ok) text << row.fit.message << "; ";
    text << "held-out error " << std::showpos << std::setprecision(1) << 100.0 * row.gate.worstError << std::noshowpos
         << "% (" << std::setprecision(2) << row.gate.worstShare << " of the bound) at " << std::setprecision(2)
         << row.gate.worst.temperature << " C, fit " << std::setprecision(4) << std::defaultfloat
         << row.gate.fittedValue << " W against " << row.gate.worst.watts << " W simulated";
    return text.str();
}

LeakageSweepResult runLeakageSweep(const LeakageSweepOptions& options) {
    if (options.cells.empty()) throw std::invalid_argument("leakage: no cells");
    if (options.models.empty() || options.supplies.empty()) throw std::invalid_argument("leakage: no models or supplies");
    for (double vdd : options.supplies)
        if (!(vdd > 0.0)) throw std::invalid_argument("leakage: supply " + figure(vdd, 4) + " V is not positive");
    LeakageSweepResult result;
    result.options = options;
    fs::create_directories(options.out);

    // Open the kit and read the cells from the shipped reference library
    characterise::Run run;
    run.options.corner = kSetupCorner;
    run.options.cells = options.cells;
    run.options.pdkRoot = options.pdkRoot;
    run.options.pdk = options.pdk;
    run.options.cache = options.cache;
    liberty::Group library = characterise::openCorner(run);
    characterise::readCells(run, library);

    // Share each cell's temperatures out over sessions of at most kMostSessionPoints
    auto temperatures = leakageTemperatures();
    std::vector<spice::Session> sessions;
    std::vector<LeakageSession> meta;
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        const auto& setup = run.cells[c].setup;
        const std::size_t vectors = std::size_t{1} << setup.inputs.size();
        const std::size_t parts = (temperatures.size() * vectors + kMostSessionPoints - 1) / kMostSessionPoints;
        for (const auto& models : options.models)
            for (double vdd : options.supplies)
                for (std::size_t part = 0; part < parts; ++part) {
                    LeakageSession item{c, models, vdd, {}};
                    item.temperatures.assign(temperatures.begin() + part * temperatures.size() / parts,
                                             temperatures.begin() + (part + 1) * temperatures.size() / parts);
                    std::vector<double> list;
                    for (const auto& temperature : item.temperatures) list.push_back(temperature.temperature);
                    kit::Corner corner{models + "_" + kit::supplyText(vdd), models, vdd, 25.0};
                    auto session = characterise::dcSession(setup, corner, list);
                    session.name = setup.name + "_" + corner.name + "_leakage" +
                                   (parts > 1 ? "_" + std::to_string(part + 1) + "of" + std::to_string(parts) : "");
                    sessions.push_back(session);
                    meta.push_back(item);
                    result.operatingPoints += session.points;
                }
    }

    // Stop before running when the cap would be passed
    if (options.mostPoints > 0 && result.operatingPoints > options.mostPoints)
        throw std::runtime_error("leakage: " + std::to_string(result.operatingPoints) +
                                 " operating points would pass the cap of " + std::to_string(options.mostPoints));
    std::cout << "cevtqa: leakage: " << sessions.size() << " sessions, " << result.operatingPoints
              << " operating points at " << temperatures.size() << " temperatures" << std::endl;
    auto results = spice::runSessions(run.kit, options.out + "/run", sessions, options.workers, run.cache.get(), "leakage");

    // Add up every source of every point; a failed session or a missing field stops the run
    for (std::size_t s = 0; s < sessions.size(); ++s) {
        const auto& outcome = results[s];
        if (!outcome.ok) throw std::runtime_error("leakage session " + sessions[s].name + ": " + outcome.message);
        if (outcome.points.size() != static_cast<std::size_t>(sessions[s].points))
            throw std::runtime_error("leakage session " + sessions[s].name + " gave " +
                                     std::to_string(outcome.points.size()) + " points of " +
                                     std::to_string(sessions[s].points));
        result.sessions++;
        if (outcome.cached) {
            result.cachedSessions++;
            result.cachedPoints += sessions[s].points;
            result.cachedSeconds += outcome.seconds;
        } else {
            result.sessionSeconds += outcome.seconds;
        }

        const auto& item = meta[s];
        const auto& setup = run.cells[item.cell].setup;
        const std::size_t vectors = std::size_t{1} << setup.inputs.size();
        for (std::size_t p = 0; p < outcome.points.size(); ++p) {
            const auto& temperature = item.temperatures.at(p / vectors);
            auto vector = static_cast<std::uint32_t>(p % vectors);
            std::string where = "leakage session " + sessions[s].name + " point " + std::to_string(p);
            LeakagePoint point;
            point.cell = setup.name;
            point.state = leakageState(setup.inputs, vector);
            point.models = item.models;
            point.vdd = item.vdd;
            point.temperature = temperature.temperature;
            point.role = temperature.role;
            point.watts = characterise::sourcePower(setup, item.vdd, vector, outcome.points[p], where);
            point.session = sessions[s].name;
            point.point = static_cast<int>(p);
            result.points.push_back(point);
        }
    }

    result.fits = fitStates(result.points);

    // Write the tables and the report section
    fs::path folder(options.out);
    writeTables(result, folder);
    writeFile(folder / "leakage.md", "Generated by cevtqa leakage: " + options.commandLine + "\n\n" +
                                         report::leakageSection(result));
    int missed = static_cast<int>(std::count_if(result.fits.begin(), result.fits.end(),
                                                [](const LeakageFitRow& row) { return !row.passed(); }));
    std::cout << "cevtqa: leakage: " << result.fits.size() << " states fitted, " << missed << " missed; "
              << result.operatingPoints << " operating points in " << result.sessions << " sessions, "
              << figure(result.sessionSeconds, 4) << " s of ngspice; " << result.cachedPoints
              << " points replayed from the cache" << std::endl;
    return result;
}

}  // namespace cevtqa::scaling
