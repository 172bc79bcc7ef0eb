// k-factor report section
#include "report/kfactor.h"

#include <cmath>
#include <iomanip>
#include <sstream>

#include "report/markdown.h"

namespace cevtqa::report {

namespace {

using scaling::ArcStudy;
using scaling::PathDelays;

constexpr double kSameVolts = 1e-6;

using markdown::fixed;

std::string picoseconds(double seconds) { return fixed(seconds * 1e12, 1); }

std::string arcName(const ArcStudy& study) {
    const auto& arc = study.arc;
    return arc.cell + " " + arc.related + (arc.kind == "three_state_enable" ? " enable" : "");
}

// Ratios of both k's at one supply, or why there are none
std::string ratiosAt(const ArcStudy& study, double vdd) {
    for (const auto& supply : study.supplies)
        if (std::fabs(supply.vdd - vdd) < kSameVolts)
            return fixed(supply.fromMeasured, 3) + " | " + fixed(supply.fromShipped, 3);
    return "not measured | not measured";
}

std::string lowestSupply(const ArcStudy& study) {
    return study.supplies.empty() ? "none" : fixed(study.supplies.back().vdd, 3) + " V";
}

std::string ratio(const PathDelays& sta, const PathDelays& spice, double a, double b) {
    if (!sta.ok || !spice.ok || !(b > 0.0)) return "";
    return fixed(a / b, 3);
}

}  // namespace

std::string kFactorSection(const scaling::KFactorResult& result) {
    std::ostringstream out;
    out << "## Linear k-factors\n\n"
        << "A flow that scales delay linearly with supply uses d(V) = d(1.2) (1 + k (V - 1.2)) with "
           "k = (d(1.5) / d(1.2) - 1) / 0.3 V, taken from two corners of one models section and temperature. "
           "This section sets that prediction against the swept delays at mos_tt and 25 C, for k from the measured "
           "1.20 V and 1.50 V points and for k from the shipped typ_1p20V_25C and typ_1p50V_25C tables. The shipped "
           "tables are read at the reference point of each arc's typ_1p20V_25C grid (its 4th slew and 4th load), in "
           "the timing group without `when`, and only their k is used. Both predictions start from the measured "
           "delay at 1.20 V, so they differ in k alone. A linear law can't follow the delay far from 1.2 V, because "
           "the alpha-power law holds only at high supplies (Limits of dynamic voltage scaling, section 1) and "
           "below threshold the on-current falls exponentially with the supply (section 3).\n\n";

    // k per arc and edge
    out << "### k per arc and edge\n\n"
        << "| arc | edge | k measured (1/V) | k shipped (1/V) | lowest swept supply |\n|---|---|---|---|---|\n";
    for (const auto& study : result.arcs)
        out << "| " << arcName(study) << " | " << study.arc.edge << " | " << fixed(study.measuredK, 3) << " | "
            << fixed(study.shipped.k, 3) << (study.shipped.outside ? " (extrapolated)" : "") << " | "
            << lowestSupply(study) << " |\n";

    // Predictions at two supplies
    out << "\n### Prediction over measured delay\n\n"
        << "| arc | edge | measured k, 0.9 V | shipped k, 0.9 V | measured k, 0.5 V | shipped k, 0.5 V |\n"
        << "|---|---|---|---|---|---|\n";
    for (const auto& study : result.arcs)
        out << "| " << arcName(study) << " | " << study.arc.edge << " | " << ratiosAt(study, 0.9) << " | "
            << ratiosAt(study, 0.5) << " |\n";

    // Factors written into the library
    out << "\n### Factors written\n\n"
        << "The written library " << result.writtenLibrary
        << " gives every swept cell its own `scaling_factors` group, which OpenSTA 3.1.0 honours over the "
           "library's attributes. Each factor is the median of the shipped k over the cell's swept arcs. The "
           "library's own attributes hold the median over every swept arc, for cells without a group. One "
           "`operating_conditions` group per swept supply carries the nominal process and temperature, and the "
           "nominal conditions stay the default.\n\n"
        << "| cell | arcs | k_volt_cell_rise | k_volt_cell_fall | k_volt_rise_transition | k_volt_fall_transition |\n"
        << "|---|---|---|---|---|---|\n";
    auto factorRow = [&](const std::string& name, const std::string& arcs, const scaling::VoltFactors& factors) {
        out << "| " << name << " | " << arcs << " | " << fixed(factors.cellRise, 4) << " | " << fixed(factors.cellFall, 4)
            << " | " << fixed(factors.riseTransition, 4) << " | " << fixed(factors.fallTransition, 4) << " |\n";
    };
    for (const auto& cell : result.factors.cells) factorRow(cell.cell, std::to_string(cell.arcs), cell.factors);
    factorRow("library", "all", result.factors.library);

    // The path in both tools
    out << "\n### Path in OpenSTA against ngspice\n\n"
        << "The path is inv_8, nand3_1 A (B and C high) and inv_8, driven by a " << picoseconds(result.slew)
        << " ps input transition and loaded with " << fixed(result.load * 1e15, 2)
        << " fF, the reference point of inv_8 A. OpenSTA times it with the written library at each supply's "
           "`operating_conditions`. ngspice simulates it at mos_tt and 25 C. The ratio is OpenSTA over ngspice, for "
           "the path and for each stage.\n\n"
        << "| supply (V) | input | OpenSTA (ps) | ngspice (ps) | path | stage 1 | stage 2 | stage 3 |\n"
        << "|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : result.path) {
        out << "| " << fixed(row.vdd, 3) << " | " << row.input << " | " << (row.sta.ok ? picoseconds(row.sta.path) : "")
            << " | " << (row.spice.ok ? picoseconds(row.spice.path) : "failed") << " | "
            << ratio(row.sta, row.spice, row.sta.path, row.spice.path);
        for (std::size_t k = 0; k < scaling::kPathStages.size(); ++k)
            out << " | "
                << (row.sta.ok && row.spice.ok ? ratio(row.sta, row.spice, row.sta.stages[k], row.spice.stages[k]) : "");
        out << " |\n";
    }
    for (const auto& failure : result.failures) out << "\nFailed: " << failure << "\n";
    out << "\nThe run took " << fixed(result.sessionSeconds, 1) << " s of ngspice in " << result.sessions
        << " sessions (" << result.cachedSessions << " replayed from the cache) and " << fixed(result.wallSeconds, 1)
        << " s of wall time.\n";
    return out.str();
}

}  // namespace cevtqa::report
