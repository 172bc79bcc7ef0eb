// Markdown tables and numbers of the reports
#pragma once

#include <string>
#include <vector>

namespace cevtqa::report::markdown {

// Fixed-point number with the digits given
std::string fixed(double value, int digits);

// Table heading row with its rule, and a row of cells as given
std::string tableHead(const std::vector<std::string>& columns);
std::string tableRow(const std::vector<std::string>& cells);

}  // namespace cevtqa::report::markdown
