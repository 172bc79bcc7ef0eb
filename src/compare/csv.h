// CSV rows and numbers of the report's inputs
#pragma once

#include <string>
#include <vector>

namespace cevtqa::compare {

// Fields of one CSV line; fields quoted with "" may hold commas and doubled quotes. Throws
// std::runtime_error starting with where on an unbalanced quote, text after a closing quote or a quote
// inside an unquoted field.
std::vector<std::string> splitCsvRow(const std::string& line, const std::string& where);

// Field for a CSV line: line breaks become spaces, and a field with a comma or a quote is quoted with its
// quotes doubled
std::string csvField(const std::string& text);

// Whole text as a finite number; false on anything else
bool readNumber(const std::string& text, double& value);

}  // namespace cevtqa::compare
