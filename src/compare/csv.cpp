// CSV rows and numbers of the report's inputs
#include "compare/csv.h"

#include <cmath>
#include <stdexcept>

namespace cevtqa::compare {

std::vector<std::string> splitCsvRow(const std::string& line, const std::string& where) {
    std::vector<std::string> fields;
    std::size_t i = 0;
    const std::size_t n = line.size();
    while (true) {
        std::string field;
        if (i < n && line[i] == '"') {
            ++i;
            while (true) {
                if (i >= n) throw std::runtime_error(where + ": unbalanced quote in field " + std::to_string(fields.size() + 1));
                if (line[i] == '"') {
                    if (i + 1 < n && line[i + 1] == '"') {
                        field += '"';
                        i += 2;
                        continue;
                    }
                    ++i;
                    break;
                }
                field += line[i++];
            }
            if (i < n && line[i] != ',')
                throw std::runtime_error(where + ": text after the closing quote of field " +
                                         std::to_string(fields.size() + 1));
        } else {
            while (i < n && line[i] != ',') {
                if (line[i] == '"')
                    throw std::runtime_error(where + ": quote inside unquoted field " + std::to_string(fields.size() + 1));
                field += line[i++];
            }
        }
        fields.push_back(field);
        if (i >= n) break;
        ++i;
    }
    return fields;
}

bool readNumber(const std::string& text, double& value) {
    std::size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return !text.empty() && used == text.size() && std::isfinite(value);
}

std::string csvField(const std::string& text) {
    std::string flat = text;
    for (char& c : flat)
        if (c == '\n' || c == '\r') c = ' ';
    if (flat.find_first_of(",\"") == std::string::npos) return flat;
    std::string quoted = "\"";
    for (char c : flat) {
        if (c == '"') quoted += '"';
        quoted += c;
    }
    return quoted + "\"";
}

}  // namespace cevtqa::compare
