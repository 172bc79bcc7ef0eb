// Markdown tables and numbers of the reports
#include "report/markdown.h"

#include <iomanip>
#include <sstream>

namespace cevtqa::report::markdown {

std::string fixed(double value, int digits) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

std::string tableHead(const std::vector<std::string>& columns) {
    std::string rule = "|";
    for (std::size_t k = 0; k < columns.size(); ++k) rule += "---|";
    return tableRow(columns) + rule + "\n";
}

std::string tableRow(const std::vector<std::string>& cells) {
    std::string row = "|";
    for (const auto& cell : cells) row += " " + cell + " |";
    return row + "\n";
}

}  // namespace cevtqa::report::markdown
