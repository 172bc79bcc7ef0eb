// Deck templates and rendering
#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace cevtqa::spice {

std::string decksFolder() {
    if (const char* folder = std::getenv("CEVTQA_DECKS")) return folder;
    return std::string(CEVTQA_SOURCE_DIR) + "/decks";
}

std::string loadTemplate(const std::string& name) {
    // Read each template once a run, so an edit during a run cannot mix two versions
    static std::mutex guard;
    static std::map<std::string, std::string> loaded;
    std::string path = decksFolder() + "/" + name + ".sp.in";
    std::lock_guard<std::mutex> lock(guard);
    auto found = loaded.find(path);
    if (found != loaded.end()) return found->second;
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open deck template " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return loaded[path] = text.str();
}

std::string render(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    std::map<std::string, bool> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find('@', position);
        if (open == std::string::npos) break;
        std::size_t close = text.find('@', open + 1);
        if (close == std::string::npos) break;
        std::string key = text.substr(open + 1, close - open - 1);
        bool isKey = !key.empty() && std::all_of(key.begin(), key.end(), [](unsigned char c) {
            return std::isupper(c) || std::isdigit(c) || c == '_';
        });
        if (!isKey) {
            out += text.substr(position, open + 1 - position);
            position = open + 1;
            continue;
        }
        auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error("deck template key @" + key + "@ has no value");
        out += text.substr(position, open - position);
        out += found->second;
        used[key] = true;
        position = close + 1;
    }
    out += text.substr(position);
    for (const auto& [key, value] : values)
        if (!used.count(key)) throw std::runtime_error("deck template has no key @" + key + "@");
    return out;
}

std::string number(double value) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

double deckTemperature(double celsius) { return celsius; }

std::map<std::string, std::string> cornerFields(const kit::Corner& corner) {
    return {{"CORNER", corner.name},
            {"VDD", number(corner.vdd)},
            {"MODELS", corner.models}};
}

std::string vectorLines(const std::string& name, const std::vector<double>& values) {
    std::ostringstream out;
    // ngspice makes vector(1) a scalar that cannot be indexed, so one value gets a second element
    out << "let " << name << " = vector(" << std::max<std::size_t>(values.size(), 2) << ")\n";
    for (std::size_t index = 0; index < values.size(); ++index)
        out << "let " << name << "[" << index << "] = " << number(values[index]) << "\n";
    return out.str();
}

std::string nodeName(const std::string& port) {
    std::string lower = port;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    if (lower == "vdd") return "vdd";
    if (lower == "vss") return "0";
    return lower;
}

std::string portNodes(const std::vector<std::string>& ports) {
    std::string nodes;
    for (const auto& port : ports) nodes += (nodes.empty() ? "" : " ") + nodeName(port);
    return nodes;
}

LevelSources levelSources(const std::vector<std::string>& nodes, const std::string& prefix) {
    std::ostringstream params, sources, alter;
    for (const auto& node : nodes) {
        params << ".param lvl_" << node << "=0\n";
        sources << prefix << node << " " << node << " 0 {lvl_" << node << "}\n";
        alter << "  let c_" << node << " = p_" << node << "[i]\n";
        alter << "  alterparam lvl_" << node << " = $&c_" << node << "\n";
    }
    return {params.str(), sources.str(), alter.str()};
}

}  // namespace cevtqa::spice
