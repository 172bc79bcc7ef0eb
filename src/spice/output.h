// Parser for the point lines that session decks print
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace cevtqa::spice {

class OutputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One point: name=value fields; an empty value is a measure that found no crossing
struct PointOutput {
    std::map<std::string, std::optional<double>> fields;
    std::vector<std::string> messages;  // ngspice error lines printed since the previous point

    std::optional<double> get(const std::string& name) const;  // throws when the field is absent
};

// Parses "cevtqa point=N name=value ..." lines. Every point 0..count-1 must appear exactly once;
// a missing or duplicated point, an unparsed cevtqa line or a garbled number throws OutputError.
std::vector<PointOutput> parseOutput(const std::string& text, int count);

// The lines of a session log that parseOutput reads, for the cache
std::string keptOutput(const std::string& log);

}  // namespace cevtqa::spice
