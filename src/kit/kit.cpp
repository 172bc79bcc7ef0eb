// Kit paths, corners, ports and areas
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <regex>
#include <sstream>

namespace cevtqa::kit {

namespace {

namespace fs = std::filesystem;

std::vector<std::string> splitWords(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::string lowered(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

void requireFile(const std::string& path) {
    if (!fs::is_regular_file(path)) throw Error("kit file missing: " + path);
}

void requireFolder(const std::string& path) {
    if (!fs::is_directory(path)) throw Error("kit folder missing: " + path);
}

std::ifstream openText(const std::string& path, const char* what) {
    std::ifstream stream(path);
    if (!stream) throw Error(std::string("cannot open ") + what + " " + path);
    return stream;
}

// Parse the whole word as a finite number
double parseNumber(const std::string& word, const std::string& where) {
    const char* begin = word.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (word.empty() || end != begin + word.size() || !std::isfinite(value))
        throw Error("garbled number '" + word + "' in " + where);
    return value;
}

}  // namespace

std::string Kit::shippedLiberty(const std::string& corner) const {
    return libertyDir + "/sg13g2_stdcell_" + corner + ".lib";
}

Kit openKit(const std::string& pdkRoot, const std::string& pdk) {
    if (pdk != kKitName) throw Error("unknown kit " + pdk + "; cevtqa reads " + kKitName);
    if (pdkRoot.empty()) throw Error("PDK root is empty");
    if (!fs::is_directory(pdkRoot)) throw Error("PDK root is not a folder: " + pdkRoot);

    Kit kit;
    kit.pdkRoot = pdkRoot;
    kit.pdk = pdk;
    const std::string base = pdkRoot + "/" + pdk;
    const std::string cells = base + "/libs.ref/sg13g2_stdcell";
    const std::string ngspice = base + "/libs.tech/ngspice";
    kit.netlist = cells + "/spice/sg13g2_stdcell.spice";
    kit.modelsDir = ngspice + "/models";
    kit.modelLib = kit.modelsDir + "/cornerMOSlv.lib";
    kit.spiceinit = ngspice + "/.spiceinit";
    kit.lef = cells + "/lef/sg13g2_stdcell.lef";
    kit.libertyDir = cells + "/lib";

    // Check folders first so a wrong root names the kit folder
    requireFolder(base);
    requireFolder(kit.modelsDir);
    requireFolder(kit.libertyDir);
    requireFile(kit.netlist);
    requireFile(kit.modelLib);
    requireFile(kit.spiceinit);
    requireFile(kit.lef);
    return kit;
}

Kit openKitFromEnvironment(const std::string& pdk) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw Error("PDK_ROOT is not set");
    return openKit(root, pdk);
}

std::string supplyText(double vdd) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << vdd;
    std::string value = text.str();
    std::replace(value.begin(), value.end(), '.', 'p');
    return value + "V";
}

Corner cornerFromName(const std::string& name) {
    static const std::regex pattern("(typ|slow|fast)_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C");
    std::smatch match;
    if (!std::regex_match(name, match, pattern)) throw Error("garbled corner name '" + name + "'");

    Corner corner;
    corner.name = name;
    const std::string prefix = match[1];
    if (prefix == "typ")
        corner.models = "mos_tt";
    else if (prefix == "slow")
        corner.models = "mos_ss";
    else
        corner.models = "mos_ff";
    corner.vdd = parseNumber(match[2].str() + "." + match[3].str(), "corner " + name);
    corner.temperature = parseNumber(match[5].str(), "corner " + name);
    if (match[4].length() > 0) corner.temperature = -corner.temperature;
    return corner;
}

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell) {
    std::ifstream stream = openText(netlist, "netlist");

    // Find the header and join its continuation lines
    std::string line;
    std::vector<std::string> header;
    bool found = false;
    while (std::getline(stream, line)) {
        std::vector<std::string> words = splitWords(line);
        if (!found) {
            if (words.size() >= 2 && lowered(words[0]) == ".subckt" && words[1] == cell) {
                found = true;
                header.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (words.empty() || words[0][0] != '+') break;
        words[0].erase(0, 1);
        for (const std::string& word : words)
            if (!word.empty()) header.push_back(word);
    }
    if (!found) throw Error("subcircuit " + cell + " not found in " + netlist);

    // Keep the ports ahead of any parameters
    std::vector<std::string> ports;
    for (const std::string& word : header) {
        if (word.find('=') != std::string::npos || lowered(word) == "params:") break;
        ports.push_back(word);
    }
    if (ports.empty()) throw Error("subcircuit " + cell + " has no ports in " + netlist);
    return ports;
}

double lefArea(const std::string& lef, const std::string& cell) {
    std::ifstream stream = openText(lef, "LEF");
    const std::string where = "MACRO " + cell + " of " + lef;

    std::string line;
    bool inside = false;
    while (std::getline(stream, line)) {
        const std::vector<std::string> words = splitWords(line);
        if (words.empty()) continue;
        if (!inside) {
            inside = words.size() >= 2 && words[0] == "MACRO" && words[1] == cell;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == cell) break;
        if (words[0] != "SIZE") continue;

        // Expect SIZE W BY H ;
        if (words.size() != 5 || words[2] != "BY" || words[4] != ";")
            throw Error("garbled SIZE '" + line + "' in " + where);
        const double width = parseNumber(words[1], where);
        const double height = parseNumber(words[3], where);
        if (width <= 0.0 || height <= 0.0) throw Error("non-positive SIZE '" + line + "' in " + where);
        return width * height;
    }
    if (!inside) throw Error("MACRO " + cell + " not found in " + lef);
    throw Error("no SIZE in " + where);
}

}  // namespace cevtqa::kit
