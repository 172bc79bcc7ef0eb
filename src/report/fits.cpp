// Delay fit report
#include "report/fits.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "report/markdown.h"
#include "scaling/insensitive.h"

namespace cevtqa::report {

namespace {

using scaling::FitRow;

// Ratios need both delays at least this long, as the sweep's crossing search does
constexpr double kLeastRatioDelay = 10e-12;
constexpr double kScanStep = 0.001;

// A lowest part this steep is a power law above its own threshold, not a subthreshold exponential
constexpr double kSteepAlpha = 4.0;

using markdown::fixed;
using markdown::tableHead;
using markdown::tableRow;

std::string percent(double share) { return fixed(share * 100.0, 1) + "%"; }
std::string degrees(double temperature) { return std::to_string(std::lround(temperature)) + " C"; }

using EdgeKey = std::tuple<std::string, std::string, std::string, std::string>;

std::string edgeName(const EdgeKey& key) {
    const auto& [cell, related, kind, edge] = key;
    return cell + " " + related + (kind == "three_state_enable" ? " enable " : " ") + edge;
}

// Measured crossings of -40 C and 125 C on the sweep's grid
std::vector<double> measuredCrossings(const std::vector<scaling::EdgePoint>& points, const FitRow& row) {
    std::map<long, double> cold, hot;
    for (const auto& point : points) {
        if (point.cell != row.cell || point.related != row.related || point.kind != row.kind || point.edge != row.edge ||
            point.models != row.models || point.state != scaling::PointState::Ok || point.delay < kLeastRatioDelay)
            continue;
        long step = std::lround(point.vdd / 0.025);
        if (std::fabs(point.temperature + 40.0) < 1e-9) cold[step] = point.delay;
        if (std::fabs(point.temperature - 125.0) < 1e-9) hot[step] = point.delay;
    }
    std::vector<std::vector<scaling::RatioPoint>> runs(1);
    for (auto level = cold.rbegin(); level != cold.rend(); ++level) {
        auto other = hot.find(level->first);
        if (other == hot.end()) continue;
        double vdd = level->first * 0.025;
        if (!runs.back().empty() && std::fabs(runs.back().back().vdd - vdd - 0.025) > 1e-6) runs.emplace_back();
        runs.back().push_back({vdd, level->second / other->second});
    }
    std::vector<double> crossings;
    for (const auto& run : runs) {
        if (run.size() < 2) continue;
        for (const auto& crossing : scaling::findCrossings(run)) crossings.push_back(crossing.vdd);
    }
    return crossings;
}

std::string voltsList(const std::vector<double>& supplies) {
    if (supplies.empty()) return "none";
    std::string text;
    for (double vdd : supplies) text += (text.empty() ? "" : ", ") + fixed(vdd, 3);
    return text;
}

}  // namespace

std::vector<double> fittedCrossings(const FitRow& cold, const FitRow& hot) {
    std::vector<double> crossings;
    if (!cold.ok || !hot.ok || cold.interpolated || hot.interpolated) return crossings;
    double low = std::max(cold.low, hot.low), high = std::min(cold.high, hot.high);
    auto difference = [&](double vdd) {
        return std::log(scaling::fitDelay(cold.fit, vdd) / scaling::fitDelay(hot.fit, vdd));
    };
    int steps = static_cast<int>(std::floor((high - low) / kScanStep + 1e-9));
    double previous = difference(high);
    for (int i = 1; i <= steps; ++i) {
        double vdd = high - i * kScanStep, value = difference(vdd);
        if ((previous < 0.0) != (value < 0.0)) {
            double upper = vdd + kScanStep;
            crossings.push_back(upper - kScanStep * previous / (previous - value));
        }
        previous = value;
    }
    return crossings;
}

std::string fitMarkdown(const scaling::FitResult& result, const std::vector<scaling::EdgePoint>& points,
                        const std::string& commandLine) {
    std::ostringstream md;
    md << "## Delay fits\n\n";
    md << "Each arc, edge and models section is fitted at";
    for (std::size_t t = 0; t < result.options.fitTemperatures.size(); ++t)
        md << (t ? ", " : " ") << degrees(result.options.fitTemperatures[t]);
    md << " on the 50 mV supplies down to its swing floor, as d(V) = K V / I(V) with I(V) = (n ln(1 + exp((V - Vt)/n)))^alpha "
          "and n = alpha m vT. A fit whose leave-one-out error passes 4% is split at a knee. The 25 mV midpoints between "
          "fitted supplies and every point of the other swept temperatures are held out. At those temperatures the "
          "log of the delay is interpolated in 1/T between the two fitted neighbours. A held-out point passes within 5% or 2 ps, "
          "whichever is larger. The fits were made by `" << commandLine << "`.\n\n";
    int missed = 0;
    for (const auto& row : result.rows)
        if (!row.ok || (row.hasHeldOut && !row.gate.pass)) ++missed;
    md << "All " << result.gate.points << " held-out points: worst " << percent(result.gate.worstError) << " ("
       << fixed(result.gate.worstShare, 2) << " of the bound) at " << result.gate.worstLabel << ". ";
    if (missed)
        md << missed << " of " << result.rows.size() << " rows miss. They are left out of `delay_fits.csv` and listed "
           << "under Misses below.\n\n";
    else
        md << "Every row passes.\n\n";

    // Quality per cell and models section
    struct Quality {
        int fits = 0, once = 0, twice = 0;
        double loo = 0.0, fitted = 0.0, interpolated = 0.0;
        std::string fittedWhere, interpolatedWhere;
        std::set<double> knees;
    };
    std::map<std::pair<std::string, std::string>, Quality> quality;
    for (const auto& row : result.rows) {
        if (!row.ok) continue;
        auto& q = quality[{row.cell, row.models}];
        if (!row.interpolated) {
            ++q.fits;
            if (row.fit.knees.size() == 1) ++q.once;
            if (row.fit.knees.size() == 2) ++q.twice;
            q.loo = std::max(q.loo, row.fit.looError);
            for (double knee : row.fit.knees) q.knees.insert(std::round(knee * 1000.0) / 1000.0);
        }
        if (!row.hasHeldOut) continue;
        double error = std::fabs(row.gate.worstError);
        double& worst = row.interpolated ? q.interpolated : q.fitted;
        if (error > worst) {
            worst = error;
            (row.interpolated ? q.interpolatedWhere : q.fittedWhere) = row.gate.worstLabel;
        }
    }
    md << "### Fit quality\n\n";
    md << tableHead({"cell", "models", "fits", "split once", "split twice", "worst leave-one-out", "knees",
                     "worst held-out at fitted temperatures", "worst held-out at interpolated temperatures"});
    for (const auto& [key, q] : quality) {
        std::vector<double> knees(q.knees.begin(), q.knees.end());
        std::string kneeRange = knees.empty() ? "none" : fixed(knees.front(), 2) + " to " + fixed(knees.back(), 2) + " V";
        md << tableRow({key.first, key.second, std::to_string(q.fits), std::to_string(q.once), std::to_string(q.twice),
                        percent(q.loo), kneeRange, percent(q.fitted) + " (" + q.fittedWhere + ")",
                        q.interpolatedWhere.empty() ? "none" : percent(q.interpolated) + " (" + q.interpolatedWhere + ")"});
    }
    md << "\n";

    // Slope factor of the lowest part per fitted temperature
    std::vector<double> temperatures = result.options.fitTemperatures;
    std::sort(temperatures.begin(), temperatures.end());
    std::map<std::pair<EdgeKey, std::string>, std::map<double, const FitRow*>> byEdge;
    for (const auto& row : result.rows)
        if (row.ok && !row.interpolated) byEdge[{{row.cell, row.related, row.kind, row.edge}, row.models}][row.temperature] = &row;
    md << "### Slope factors\n\n";
    int steep = 0;
    for (const auto& [key, rows] : byEdge)
        for (const auto& [t, row] : rows)
            if (row->fit.parts.back().model.alpha > kSteepAlpha) ++steep;
    md << "The slope factor m of the lowest part sets the subthreshold slope. Its spread is the largest less the "
          "smallest over the fitted temperatures. A lowest part with alpha above " << fixed(kSteepAlpha, 0)
       << " follows a steep power law above its own Vt, and its m sets no slope. Its m is shown in parentheses and "
          "left out of the spread ("
       << steep << " of the fits).\n\n";
    std::vector<std::string> columns{"arc", "models"};
    for (double t : temperatures) columns.push_back("m at " + degrees(t));
    columns.push_back("spread");
    md << tableHead(columns);
    for (const auto& [key, rows] : byEdge) {
        std::vector<std::string> cells{edgeName(key.first), key.second};
        double least = 1e300, most = -1e300;
        for (double t : temperatures) {
            auto found = rows.find(t);
            if (found == rows.end()) {
                cells.push_back("none");
                continue;
            }
            const auto& model = found->second->fit.parts.back().model;
            if (model.alpha > kSteepAlpha) {
                cells.push_back("(" + fixed(model.m, 2) + ")");
                continue;
            }
            least = std::min(least, model.m);
            most = std::max(most, model.m);
            cells.push_back(fixed(model.m, 2));
        }
        cells.push_back(most >= least ? fixed(most - least, 2) : "none");
        md << tableRow(cells);
    }
    md << "\n";

    // Crossings from the fits beside the measured ones
    md << "### Temperature-insensitive supply from the fits\n\n";
    md << "The fitted crossing is where the fits at -40 C and 125 C give equal delays. The measured one is "
          "interpolated on the 25 mV grid of the sweep.\n\n";
    md << tableHead({"arc", "models", "measured", "from the fits", "difference"});
    for (const auto& [key, rows] : byEdge) {
        auto cold = rows.find(-40.0), hot = rows.find(125.0);
        if (cold == rows.end() || hot == rows.end()) continue;
        auto measured = measuredCrossings(points, *cold->second);
        auto fitted = fittedCrossings(*cold->second, *hot->second);
        std::string difference = "none";
        if (measured.size() == 1 && fitted.size() == 1) difference = fixed((fitted[0] - measured[0]) * 1000.0, 1) + " mV";
        else if (!measured.empty() || !fitted.empty()) difference = "counts differ";
        if (measured.empty() && fitted.empty()) continue;
        md << tableRow({edgeName(key.first), key.second, voltsList(measured), voltsList(fitted), difference});
    }
    md << "\n";

    // Misses
    md << "### Misses\n\n";
    int misses = 0;
    for (const auto& row : result.rows) {
        if (row.ok && (!row.hasHeldOut || row.gate.pass)) continue;
        if (!misses++) md << tableHead({"arc", "models", "temperature", "what"});
        std::string what = !row.ok ? row.message
                                   : percent(row.gate.worstError) + " (" + fixed(row.gate.worstShare, 2) +
                                         " of the bound) at " + row.gate.worstLabel;
        md << tableRow({arcLabel(row), row.models, degrees(row.temperature), what});
    }
    if (!misses) md << "Every fit was made and every held-out point lies within its bound.\n";
    md << "\n";
    return md.str();
}

void writeFitReport(const scaling::FitResult& result, const std::vector<scaling::EdgePoint>& points,
                    const std::string& path, const std::string& commandLine) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": can't be written");
    out << fitMarkdown(result, points, commandLine);
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace cevtqa::report
