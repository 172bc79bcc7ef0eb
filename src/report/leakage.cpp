// Leakage report section
#include "report/leakage.h"

#include <algorithm>
#include <iomanip>
#include <sstream>
#include <vector>

#include "report/markdown.h"

namespace cevtqa::report {

namespace {

using scaling::LeakageFitRow;

using markdown::fixed;
using markdown::tableHead;
using markdown::tableRow;

std::string degrees(double temperature) {
    std::ostringstream out;
    out << std::setprecision(6) << temperature << " C";
    return out.str();
}

std::string signedPercent(double share) { return (share >= 0.0 ? "+" : "") + fixed(100.0 * share, 1) + "%"; }

bool sameGroup(const LeakageFitRow& a, const LeakageFitRow& b) {
    return a.cell == b.cell && a.models == b.models && a.vdd == b.vdd;
}

}  // namespace

std::string leakageSection(const scaling::LeakageSweepResult& result) {
    std::ostringstream md;
    md << "## Leakage over temperature\n\n"
       << "The leakage of a full input state is the power delivered by every source at its operating point. It is "
       << "fitted as a piecewise-linear function of temperature with uniform segments from -40 C to 125 C that meet "
       << "at their knots, after the piecewise-linear model of \"Temperature-dependent leakage estimation\" (section "
       << "Thermal Dependency Linearization). The knot values are fitted by least squares on the 5 C grid, with each "
       << "point weighted by its bound, which is 5% of the simulated value or 10 pW, whichever is larger. The "
       << "segment count is the smallest from 1 to 12 at which every grid point lies within half its bound. The gate "
       << "holds out the midpoints of the grid and the points 1.25 C above each grid point, and a state passes when "
       << "every held-out point lies within its bound.\n\n"
       << "The run took " << result.sessions << " sessions and " << result.operatingPoints << " operating points ("
       << result.cachedPoints << " replayed from the cache), with " << fixed(result.sessionSeconds, 1)
       << " s of ngspice run now and " << fixed(result.cachedSeconds, 1) << " s stored with the replayed sessions.\n\n";

    // One row per cell, models section and supply
    md << tableHead({"cell", "models", "supply", "states", "segments", "worst held-out error", "state", "temperature",
                     "missed"});
    std::vector<const LeakageFitRow*> missed;
    for (std::size_t first = 0; first < result.fits.size();) {
        std::size_t last = first;
        while (last < result.fits.size() && sameGroup(result.fits[last], result.fits[first])) ++last;
        int fewest = result.fits[first].fit.segments, most = fewest, misses = 0;
        const LeakageFitRow* worst = &result.fits[first];
        for (std::size_t k = first; k < last; ++k) {
            const auto& row = result.fits[k];
            fewest = std::min(fewest, row.fit.segments);
            most = std::max(most, row.fit.segments);
            if (row.gate.worstShare > worst->gate.worstShare) worst = &row;
            if (!row.passed()) {
                ++misses;
                missed.push_back(&row);
            }
        }
        std::string segments = std::to_string(fewest) + (most > fewest ? " to " + std::to_string(most) : "");
        md << tableRow({worst->cell, worst->models, fixed(worst->vdd, 2) + " V", std::to_string(last - first), segments,
                        signedPercent(worst->gate.worstError) + " (" + fixed(worst->gate.worstShare, 2) +
                            " of the bound)",
                        "`" + worst->state + "`", degrees(worst->gate.worst.temperature), std::to_string(misses)});
        first = last;
    }

    // States that missed their fit or their gate
    if (missed.empty()) {
        md << "\nEvery state met half its bound on the fitted points and its bound on the held-out points.\n";
        return md.str();
    }
    md << "\n### States that missed\n\n"
       << "A state is listed when no segment count holds its fitted points within half the bound, or when a held-out "
       << "point lies outside its bound. You will find every simulated point in leakage.csv.\n\n"
       << tableHead({"cell", "models", "supply", "state", "held-out error", "share of the bound", "temperature",
                     "fitted points"});
    for (const auto* row : missed)
        md << tableRow({row->cell, row->models, fixed(row->vdd, 2) + " V", "`" + row->state + "`",
                        signedPercent(row->gate.worstError), fixed(row->gate.worstShare, 2),
                        degrees(row->gate.worst.temperature),
                        row->fit.ok ? "within half the bound" : row->fit.message});
    return md.str();
}

}  // namespace cevtqa::report
