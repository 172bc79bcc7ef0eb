// Delay fits of a sweep and their held-out gate
#include "scaling/fits.h"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <tuple>

#include "compare/csv.h"

namespace cevtqa::scaling {

namespace {

constexpr double kTolerance = 1e-6;
constexpr int kMostParts = kMostKnees + 1;

bool sameTemperature(double a, double b) { return std::fabs(a - b) < 1e-9; }

// On the fitted 50 mV grid
bool onFitGrid(double vdd) {
    double steps = vdd / kFitStep;
    return std::fabs(steps - std::round(steps)) < kTolerance;
}

std::string number(double value, int digits = 6) {
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

using ArcKey = std::tuple<std::string, std::string, std::string, std::string, std::string>;

ArcKey keyOf(const EdgePoint& point) { return {point.cell, point.related, point.kind, point.edge, point.models}; }

FitRow rowOf(const ArcKey& key, double temperature) {
    FitRow row;
    std::tie(row.cell, row.related, row.kind, row.edge, row.models) = key;
    row.temperature = temperature;
    return row;
}

std::string pointLabel(const FitRow& row, double temperature, double vdd) {
    std::ostringstream text;
    text << arcLabel(row) << " " << row.models << " " << temperature << " C " << std::fixed << std::setprecision(3) << vdd
         << " V";
    return text.str();
}

// Fit the fitted temperatures of every arc, spread over the workers
void fitRows(std::vector<FitRow>& rows, const std::vector<std::vector<SupplyDelay>>& data, int workers) {
    std::atomic<std::size_t> next{0};
    auto work = [&] {
        for (std::size_t r = next++; r < rows.size(); r = next++) {
            FitRow& row = rows[r];
            if (!row.message.empty()) continue;
            try {
                row.fit = fitDelays(data[r], row.temperature);
                row.ok = true;
            } catch (const std::exception& error) {
                row.message = error.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int w = 1; w < std::max(workers, 1); ++w) threads.emplace_back(work);
    work();
    for (auto& thread : threads) thread.join();
}

}  // namespace

std::string arcLabel(const FitRow& row) {
    if (row.kind == "three_state_enable") return row.cell + " " + row.related + " enable " + row.edge;
    return row.cell + " " + row.related + " " + row.edge;
}

double predictedDelay(const FitsAt& fits, double vdd, double temperature) {
    if (!fits.lower || !fits.lower->ok) throw std::logic_error("prediction without a fit");
    if (!fits.upper) return fitDelay(fits.lower->fit, vdd);
    if (!fits.upper->ok) throw std::logic_error("prediction without a fit");
    return interpolatedDelay(fits.lower->fit, fits.upper->fit, vdd, temperature);
}

FitResult fitSweep(const std::vector<EdgePoint>& points, const FitOptions& options) {
    FitResult result;
    result.options = options;
    std::vector<double> fitted = options.fitTemperatures;
    std::sort(fitted.begin(), fitted.end());
    if (fitted.size() < 2) throw std::invalid_argument("fit: at least two fitted temperatures are needed");
    auto isFitted = [&](double temperature) {
        return std::any_of(fitted.begin(), fitted.end(), [&](double t) { return sameTemperature(t, temperature); });
    };

    // Group the points by arc, edge, models section and temperature
    std::map<ArcKey, std::map<double, std::vector<const EdgePoint*>>> groups;
    for (const auto& point : points) groups[keyOf(point)][point.temperature].push_back(&point);
    if (groups.empty()) throw std::invalid_argument("fit: no sweep points");

    // Take the fitted points of each fitted temperature
    std::vector<FitRow> rows;
    std::vector<std::vector<SupplyDelay>> data;
    for (const auto& [key, temperatures] : groups) {
        for (double temperature : fitted) {
            FitRow row = rowOf(key, temperature);
            std::vector<SupplyDelay> supplies;
            auto found = temperatures.find(temperature);
            if (found == temperatures.end()) {
                row.message = "no points at " + number(temperature) + " C";
            } else {
                for (const auto* point : found->second) {
                    row.side = point->side;
                    if (point->state == PointState::Failed)
                        row.message = "the sweep point at " + number(point->vdd, 4) + " V failed";
                    if (point->state != PointState::Ok || !onFitGrid(point->vdd)) continue;
                    supplies.push_back({point->vdd, point->delay});
                }
            }
            row.fittedPoints = static_cast<int>(supplies.size());
            if (!supplies.empty()) {
                auto [low, high] = std::minmax_element(supplies.begin(), supplies.end(),
                    [](const SupplyDelay& a, const SupplyDelay& b) { return a.vdd < b.vdd; });
                row.low = low->vdd;
                row.high = high->vdd;
            }
            rows.push_back(row);
            data.push_back(supplies);
        }
    }
    fitRows(rows, data, options.workers);

    // Index the fitted rows
    std::map<std::pair<ArcKey, double>, std::size_t> index;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        const auto& row = rows[r];
        index[{{row.cell, row.related, row.kind, row.edge, row.models}, row.temperature}] = r;
    }

    // Judge the held-out points of each arc
    std::vector<std::vector<GatePoint>> perRow;
    for (const auto& [key, temperatures] : groups) {
        for (const auto& [temperature, list] : temperatures) {
            FitsAt fits;
            std::size_t own = 0;
            double low = 0.0, high = 0.0;
            if (isFitted(temperature)) {
                own = index.at({key, temperature});
                fits.lower = &rows[own];
                low = rows[own].low;
                high = rows[own].high;
            } else {
                auto above = std::upper_bound(fitted.begin(), fitted.end(), temperature);
                if (above == fitted.begin() || above == fitted.end()) continue;  // outside the fitted range
                FitRow row = rowOf(key, temperature);
                row.interpolated = true;
                row.lowerTemperature = *std::prev(above);
                row.upperTemperature = *above;
                const FitRow& lower = rows[index.at({key, row.lowerTemperature})];
                const FitRow& upper = rows[index.at({key, row.upperTemperature})];
                row.side = lower.side;
                row.ok = lower.ok && upper.ok;
                if (!row.ok) row.message = "a neighbouring fit is missing";
                row.low = std::max(lower.low, upper.low);
                row.high = std::min(lower.high, upper.high);
                own = rows.size();
                rows.push_back(row);
                low = row.low;
                high = row.high;
            }
            perRow.resize(rows.size());
            FitRow& row = rows[own];
            if (!row.ok) continue;
            if (row.interpolated) fits = {&rows[index.at({key, row.lowerTemperature})],
                                          &rows[index.at({key, row.upperTemperature})]};

            // Midpoints at a fitted temperature, every supply between fitted ones at a held-out temperature
            for (const auto* point : list) {
                if (point->state != PointState::Ok) {
                    if (point->state == PointState::Failed) {
                        row.ok = false;
                        row.message = "the sweep point at " + number(point->vdd, 4) + " V failed";
                    }
                    continue;
                }
                if (!row.interpolated && onFitGrid(point->vdd)) continue;
                if (point->vdd < low - kTolerance || point->vdd > high + kTolerance) continue;
                double predicted = predictedDelay(fits, point->vdd, temperature);
                GatePoint gatePoint{predicted, point->delay, pointLabel(row, temperature, point->vdd)};
                perRow[own].push_back(gatePoint);
                std::string basis = row.interpolated ? number(row.lowerTemperature) + " C and " +
                                                           number(row.upperTemperature) + " C"
                                                     : number(temperature) + " C";
                result.heldOut.push_back({row.cell, row.related, row.kind, row.edge, row.models, temperature,
                                          point->vdd, point->delay, predicted, boundShare(gatePoint), basis});
            }
        }
    }
    perRow.resize(rows.size());

    // Judge each row, then every point together
    std::vector<GatePoint> all;
    result.pass = true;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        FitRow& row = rows[r];
        if (!row.ok) {
            result.pass = false;
            continue;
        }
        if (perRow[r].empty()) continue;
        row.hasHeldOut = true;
        row.gate = judge(perRow[r]);
        if (!row.gate.pass) result.pass = false;
        all.insert(all.end(), perRow[r].begin(), perRow[r].end());
    }
    if (all.empty()) throw std::runtime_error("fit: no held-out point lies between fitted supplies and temperatures");
    result.gate = judge(all);
    result.rows = std::move(rows);
    return result;
}

void writeFits(const std::string& path, const std::vector<FitRow>& rows, const std::string& madeBy) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": can't be written");
    out << "# " << madeBy << "\n";
    out << "cell,related,kind,edge,side,models,temperature_c,role,lower_c,upper_c,points,low_v,high_v,knees,"
           "loo_pct,residual_pct,held_out,worst_held_out_pct,worst_share";
    for (int p = 1; p <= kMostParts; ++p) out << ",k" << p << ",vt" << p << ",alpha" << p << ",m" << p;
    out << "\n" << std::setprecision(9);
    for (const auto& row : rows) {
        if (!row.ok || (row.hasHeldOut && !row.gate.pass)) continue;
        std::string knees;
        for (double knee : row.fit.knees) knees += (knees.empty() ? "" : " ") + number(knee, 4);
        out << compare::csvField(row.cell) << "," << compare::csvField(row.related) << "," << row.kind << ","
            << row.edge << "," << row.side << "," << row.models << "," << row.temperature << ","
            << (row.interpolated ? "interpolated" : "fitted") << ",";
        if (row.interpolated) out << row.lowerTemperature << "," << row.upperTemperature << ",";
        else out << ",,";
        out << row.fittedPoints << "," << row.low << "," << row.high << "," << knees << ",";
        if (row.interpolated) out << ",,";
        else out << row.fit.looError * 100.0 << "," << row.fit.residual * 100.0 << ",";
        out << (row.hasHeldOut ? row.gate.points : 0) << ",";
        if (row.hasHeldOut) out << row.gate.worstError * 100.0 << "," << row.gate.worstShare;
        else out << ",";
        for (int p = 0; p < kMostParts; ++p) {
            if (!row.interpolated && p < static_cast<int>(row.fit.parts.size())) {
                const auto& model = row.fit.parts[p].model;
                out << "," << model.k << "," << model.vt << "," << model.alpha << "," << model.m;
            } else {
                out << ",,,,";
            }
        }
        out << "\n";
    }
    if (!out) throw std::runtime_error(path + ": write failed");
}

std::vector<FitRow> readFits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read (make sweep writes it)");
    std::string line;
    int number = 0;
    auto next = [&]() {
        while (std::getline(in, line)) {
            ++number;
            if (!line.empty() && line.back() == '\r') line.pop_back();
            if (!line.empty() && line[0] != '#') return true;
        }
        return false;
    };
    if (!next() || line.rfind("cell,related,kind,edge,side,models,temperature_c,role,", 0) != 0)
        throw std::runtime_error(path + ": no header line");
    const std::size_t fields = 19 + 4 * kMostParts;

    std::vector<FitRow> rows;
    while (next()) {
        const std::string where = path + ":" + std::to_string(number);
        auto cells = compare::splitCsvRow(line, where);
        if (cells.size() != fields)
            throw std::runtime_error(where + ": " + std::to_string(cells.size()) + " fields, expected " +
                                     std::to_string(fields));
        auto figure = [&](std::size_t field, const char* name) {
            double value = 0.0;
            if (!compare::readNumber(cells[field], value))
                throw std::runtime_error(where + ": " + name + " '" + cells[field] + "' is not a number");
            return value;
        };
        FitRow row;
        row.cell = cells[0];
        row.related = cells[1];
        row.kind = cells[2];
        row.edge = cells[3];
        row.side = static_cast<std::uint32_t>(figure(4, "side"));
        row.models = cells[5];
        row.temperature = figure(6, "temperature_c");
        if (cells[7] != "fitted" && cells[7] != "interpolated")
            throw std::runtime_error(where + ": role '" + cells[7] + "' is neither fitted nor interpolated");
        row.interpolated = cells[7] == "interpolated";
        row.ok = true;
        row.fittedPoints = static_cast<int>(figure(10, "points"));
        row.low = figure(11, "low_v");
        row.high = figure(12, "high_v");
        if (row.interpolated) {
            row.lowerTemperature = figure(8, "lower_c");
            row.upperTemperature = figure(9, "upper_c");
            rows.push_back(row);
            continue;
        }

        // Knees and parts of a fitted row
        row.fit.temperature = row.temperature;
        std::istringstream knees(cells[13]);
        for (std::string knee; knees >> knee;) {
            double value = 0.0;
            if (!compare::readNumber(knee, value)) throw std::runtime_error(where + ": knee '" + knee + "' is not a number");
            row.fit.knees.push_back(value);
        }
        row.fit.looError = figure(14, "loo_pct") / 100.0;
        row.fit.residual = figure(15, "residual_pct") / 100.0;
        for (std::size_t p = 0; p <= row.fit.knees.size(); ++p) {
            std::size_t base = 19 + 4 * p;
            DelayModel model{figure(base, "k"), figure(base + 1, "vt"), figure(base + 2, "alpha"), figure(base + 3, "m")};
            if (!(model.k > 0.0) || !(model.alpha > 0.0) || !(model.m > 0.0))
                throw std::runtime_error(where + ": part " + std::to_string(p + 1) + " has a parameter that is not positive");
            double high = p == 0 ? row.high : row.fit.knees[p - 1];
            double low = p == row.fit.knees.size() ? row.low : row.fit.knees[p];
            row.fit.parts.push_back({model, low, high});
        }
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + ": no fit rows");
    return rows;
}

void writeHeldOut(const std::string& path, const std::vector<HeldOutRow>& rows, const std::string& madeBy) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": can't be written");
    out << "# " << madeBy << "\n";
    out << "cell,related,kind,edge,models,temperature_c,vdd_v,measured_s,predicted_s,error_pct,bound_share,basis\n"
        << std::setprecision(6);
    for (const auto& row : rows)
        out << compare::csvField(row.cell) << "," << compare::csvField(row.related) << "," << row.kind << ","
            << row.edge << "," << row.models << "," << row.temperature << "," << row.vdd << "," << row.measured << ","
            << row.predicted << "," << (row.predicted / row.measured - 1.0) * 100.0 << "," << row.share << ","
            << compare::csvField(row.basis) << "\n";
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace cevtqa::scaling
