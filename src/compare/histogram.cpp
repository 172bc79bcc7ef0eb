// Error histograms of shipped tables against cevtqa's
#include "compare/histogram.h"

#include <cmath>
#include <sstream>
#include <stdexcept>

#include "compare/stats.h"

namespace cevtqa::compare {

std::size_t binOf(double error) {
    if (!std::isfinite(error)) throw std::invalid_argument("error is not finite");
    if (error < -kBinSpan) return 0;
    if (error >= kBinSpan) return kBins - 1;

    // Round the position first, so 5% falls in the bin that starts at 5%
    const double position = std::round((error + kBinSpan) / kBinWidth * 1e9) / 1e9;
    const auto bin = static_cast<std::size_t>(std::floor(position)) + 1;
    return std::min(bin, kBins - 2);
}

std::string binLabel(std::size_t bin) {
    if (bin == 0) return "under";
    if (bin >= kBins - 1) return "over";
    std::ostringstream label;
    label << static_cast<int>(std::lround((-kBinSpan + kBinWidth * static_cast<double>(bin - 1)) * 100.0));
    return label.str();
}

Figures figuresOf(const std::vector<Entry>& entries) {
    Figures figures;
    std::vector<double> errors;
    for (const auto& entry : entries) {
        if (!std::isfinite(entry.shipped) || !std::isfinite(entry.own) || !std::isfinite(entry.slew) ||
            !std::isfinite(entry.load))
            throw std::invalid_argument("table entry is not finite");
        if (entry.outside) ++figures.outside;

        // Take a ratio, or count the entry apart
        if (!entry.ratio()) {
            if (figures.entriesPs == 0 || std::fabs(entry.difference()) > std::fabs(figures.worstPs.difference()))
                figures.worstPs = entry;
            ++figures.entriesPs;
            continue;
        }
        const double error = entry.error();
        if (errors.empty() || std::fabs(error) > std::fabs(figures.worst.error())) figures.worst = entry;
        errors.push_back(error);
        ++figures.bins[binOf(error)];
    }
    figures.entries = errors.size();
    if (!errors.empty()) {
        figures.median = median(errors);
        figures.p5 = percentile(errors, 0.05);
        figures.p95 = percentile(errors, 0.95);
    }
    return figures;
}

}  // namespace cevtqa::compare
