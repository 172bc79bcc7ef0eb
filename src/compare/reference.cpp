// Pairs of sign-off's reference check
#include "compare/reference.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

#include "compare/csv.h"

namespace cevtqa::compare {

namespace {

const char* kHeaderLine = "cell,arc,timing_type,table,index,own_ps,kit_ps";

double picoseconds(const std::string& text, bool& ok) {
    double value = 0.0;
    ok = readNumber(text, value);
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
        auto fields = splitCsvRow(line, path + ":" + std::to_string(number));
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
