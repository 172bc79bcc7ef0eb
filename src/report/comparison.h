// Comparison report: histograms, per-arc table, three-state figures, pin capacitance
#pragma once

#include <string>
#include <vector>

#include "compare/capacitance.h"
#include "compare/errors.h"
#include "compare/histogram.h"

namespace cevtqa::report {

// Figures of one arc over its four tables, with the table that holds the worst entry
struct ArcFigures {
    compare::ArcKey arc;
    compare::Figures figures;
    std::string worstTable;
    std::string worstPsTable;
};
std::vector<ArcFigures> arcFigures(const std::vector<compare::TableErrors>& tables);

// Sign-off's own figure for pairs: the median of |cevtqa - kit| / |kit|
double signoffMedian(const std::vector<compare::Entry>& pairs);

// One line per arc and table with its figures and bin counts
std::string histogramsCsv(const compare::CornerErrors& errors);

// Markdown section of a corner report
std::string comparisonMarkdown(const compare::CornerErrors& errors, const std::vector<compare::PinSpread>& pins);

// Write FOLDER/histograms.dat and .gp and run gnuplot for FOLDER/histograms.png; throws when gnuplot fails
void plotHistograms(const compare::CornerErrors& errors, const std::string& folder);

}  // namespace cevtqa::report
