// Session output parser
#include "spice/output.h"

#include <cerrno>
#include <cstdlib>
#include <sstream>

namespace cevtqa::spice {

namespace {

bool parseNumber(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size();
}

bool isErrorLine(const std::string& line) {
    return line.find("Error") != std::string::npos || line.find("error") != std::string::npos ||
           line.find("failed") != std::string::npos;
}

}  // namespace

std::optional<double> PointOutput::get(const std::string& name) const {
    auto found = fields.find(name);
    if (found == fields.end()) throw OutputError("point has no field " + name);
    return found->second;
}

std::vector<PointOutput> parseOutput(const std::string& text, int count) {
    std::vector<PointOutput> points(count);
    std::vector<bool> seen(count, false);
    std::vector<std::string> pending;

    std::istringstream stream(text);
    std::string line;
    int lineNumber = 0;
    while (std::getline(stream, line)) {
        ++lineNumber;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line == "cevtqa ready") continue;
        if (line.rfind("cevtqa ", 0) != 0) {
            if (isErrorLine(line)) pending.push_back(line);
            continue;
        }

        // Split into name=value tokens
        std::istringstream tokens(line.substr(7));
        std::string token;
        int point = -1;
        std::map<std::string, std::optional<double>> fields;
        auto where = [&]() {
            return "line " + std::to_string(lineNumber) + (point >= 0 ? " (point " + std::to_string(point) + ")" : "");
        };
        while (tokens >> token) {
            auto equals = token.find('=');
            if (equals == std::string::npos || equals == 0)
                throw OutputError(where() + ": unparsed token '" + token + "'");
            std::string name = token.substr(0, equals);
            std::string value = token.substr(equals + 1);
            if (name == "point") {
                double number = 0.0;
                if (!parseNumber(value, number) || number != static_cast<int>(number))
                    throw OutputError("line " + std::to_string(lineNumber) + ": garbled point '" + value + "'");
                point = static_cast<int>(number);
                continue;
            }
            if (fields.count(name)) throw OutputError(where() + ": field " + name + " given twice");
            if (value.empty()) {
                fields[name] = std::nullopt;
                continue;
            }
            double number = 0.0;
            if (!parseNumber(value, number))
                throw OutputError(where() + ": garbled number " + name + "=" + value);
            fields[name] = number;
        }

        // Check the point number
        if (point < 0)
            throw OutputError("line " + std::to_string(lineNumber) + ": no point number");
        if (point >= count)
            throw OutputError("line " + std::to_string(lineNumber) + ": point " + std::to_string(point) +
                              " beyond the session's " + std::to_string(count));
        if (seen[point])
            throw OutputError("line " + std::to_string(lineNumber) + ": point " + std::to_string(point) +
                              " printed twice");
        seen[point] = true;
        points[point].fields = std::move(fields);
        points[point].messages = std::move(pending);
        pending.clear();
    }

    for (int point = 0; point < count; ++point)
        if (!seen[point]) throw OutputError("point " + std::to_string(point) + " missing from the output");
    return points;
}

std::string keptOutput(const std::string& log) {
    std::istringstream lines(log);
    std::string line, kept;
    while (std::getline(lines, line))
        if (line.rfind("cevtqa ", 0) == 0 || isErrorLine(line)) kept += line + "\n";
    return kept;
}

}  // namespace cevtqa::spice
