// Pending list of unmet figures
#include "report/pending.h"

#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace cevtqa::report {

std::vector<PendingRow> readPending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    // Sign-off keys NAME:CHECK or NAME:CHECK:ITEM, and the project's own todo:PART
    static const std::regex form(R"(^(todo:[a-z0-9-]+|[A-Za-z0-9_*-]+:[a-z_*-]+(:[^\s]+)?)$)");
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        PendingRow row;
        row.line = number;
        words >> row.key;
        std::getline(words, row.reason);
        row.reason.erase(0, row.reason.find_first_not_of(" \t"));
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!std::regex_match(row.key, form)) throw std::runtime_error(where + "key of no known form: " + row.key);
        if (row.reason.empty()) throw std::runtime_error(where + "row " + row.key + " has no reason");
        if (!keys.insert(row.key).second) throw std::runtime_error(where + "row " + row.key + " given twice");
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> gateRows(const std::vector<PendingRow>& rows) {
    std::vector<PendingRow> found;
    for (const auto& row : rows) {
        auto first = row.key.find(':');
        auto second = row.key.find(':', first + 1);
        std::string name = row.key.substr(0, first);
        std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
        if (name == "todo") continue;

        // Own gates, sign-off's accuracy checks, and any wildcard check that would cover them
        static const std::regex ownGate(R"(held.?out|timed.?path)");
        bool gate = name == "gate" || check == "arcs" || check == "reference" ||
                    check.find('*') != std::string::npos || std::regex_search(row.key, ownGate);

        // One arcs item that sign-off cannot judge for this design may stand on a tool: row
        std::string item = second == std::string::npos ? "" : row.key.substr(second + 1);
        bool toolItem = check == "arcs" && !item.empty() && item.find('*') == std::string::npos &&
                        row.reason.rfind("tool:", 0) == 0;
        if (toolItem) continue;
        if (gate) found.push_back(row);
    }
    return found;
}

}  // namespace cevtqa::report
