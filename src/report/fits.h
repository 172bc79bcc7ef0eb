// Delay fit report
#pragma once

#include <string>
#include <vector>

#include "scaling/fits.h"
#include "scaling/points.h"

namespace cevtqa::report {

// Supplies where the fits at -40 C and 125 C give equal delays, on a 1 mV scan of their common range
std::vector<double> fittedCrossings(const scaling::FitRow& cold, const scaling::FitRow& hot);

// Markdown section of the fits: quality per cell, knees, slope factors, the temperature-insensitive supply
// from the fits beside the measured one, and every miss
std::string fitMarkdown(const scaling::FitResult& result, const std::vector<scaling::EdgePoint>& points,
                        const std::string& commandLine);
void writeFitReport(const scaling::FitResult& result, const std::vector<scaling::EdgePoint>& points,
                    const std::string& path, const std::string& commandLine);

}  // namespace cevtqa::report
