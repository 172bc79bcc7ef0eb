// Pairs of sign-off's reference check
#include "compare/reference.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cevtqa::compare {

namespace {

const char* kHeaderLine = "cell,arc,timing_type,table,index,own_ps,kit_ps";

// Fields of a CSV line; quoted fields may hold commas and doubled quotes
std::vector<std::string> splitCsv(const std::string& line, bool& balanced) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t k = 0; k < line.size(); ++k) {
        const char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                fields.back() += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
            } else {
                fields.back() += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else {
            fields.back() += c;
        }
    }
    balanced = !quoted;
    return fields;
}

double picoseconds(const std::string& text, bool& ok) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    ok = !text.empty() && used == text.size() && std::isfinite(value);
    return value * 1e-12;
}

}  // namespace

std::vector<ReferenceRow> readReference(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read (sign-off's reference check writes it)");

    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + ": empty");
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line != kHeaderLine) throw std::runtime_error(path + ":1: header is not " + std::string(kHeaderLine));

    std::vector<ReferenceRow> rows;
    for (int number = 2; std::getline(in, line); ++number) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto garbled = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(number) + ": " + why + ": " + line);
        };
        bool balanced = true;
        auto fields = splitCsv(line, balanced);
        if (!balanced) throw garbled("unbalanced quote");
        if (fields.size() != 7) throw garbled(std::to_string(fields.size()) + " fields, expected 7");

        ReferenceRow row;
        row.line = number;
        row.cell = fields[0];
        row.arc = fields[1];
        row.timingType = fields[2];
        row.table = fields[3];
        if (row.cell.empty() || row.arc.empty() || row.table.empty()) throw garbled("empty cell, arc or table");

        // Read the entry's position, one number a table axis
        std::istringstream positions(fields[4]);
        std::string item;
        while (positions >> item) {
            if (item.find_first_not_of("0123456789") != std::string::npos) throw garbled("index is not whole numbers");
            row.index.push_back(static_cast<std::size_t>(std::stoul(item)));
        }
        if (row.index.empty() || row.index.size() > 2) throw garbled("index needs one or two numbers");

        bool ownOk = false, kitOk = false;
        row.own = picoseconds(fields[5], ownOk);
        row.kit = picoseconds(fields[6], kitOk);
        if (!ownOk || !kitOk) throw garbled("own_ps or kit_ps is not a number");
        rows.push_back(row);
    }
    return rows;
}

}  // namespace cevtqa::compare
