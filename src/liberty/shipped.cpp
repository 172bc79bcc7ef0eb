// Cells, pins and timing groups of a shipped library, in SI
#include "liberty/shipped.h"

#include <algorithm>
#include <string>

namespace cevtqa::liberty {

namespace {

std::string textOr(const Group& g, const char* name, const std::string& fallback, const std::string& file) {
    const Attribute* a = g.attribute(name);
    if (!a) return fallback;
    if (a->values.size() != 1) throw Error(file, a->line, std::string(name) + " needs one value");
    return a->values.front().text;
}

double numberOr(const Group& g, const char* name, double fallback, const std::string& file) {
    const Attribute* a = g.attribute(name);
    if (!a) return fallback;
    if (a->values.size() != 1) throw Error(file, a->line, std::string(name) + " needs one value");
    return parseNumber(a->values.front(), file);
}

// One axis of a table: its own index wins over the template's; converted by the template's variable
std::vector<double> readAxis(const Group& g, const char* indexName, const Template* tpl,
                             const std::string& variable, const std::vector<double>& templateIndex,
                             const Header& header) {
    const Attribute* own = g.attribute(indexName);
    if (!own) return tpl ? templateIndex : std::vector<double>();
    if (!tpl)
        throw Error(header.file, own->line,
                    g.type + ": " + indexName + " needs a template (found " +
                        (g.args.empty() ? std::string("none") : g.args.front()) + ")");
    if (variable.empty())
        throw Error(header.file, own->line,
                    g.type + ": " + indexName + " but template " + tpl->name + " has no variable for it");
    const double scale = variableScale(variable, header.units, header.file, own->line);
    std::vector<double> index = parseNumbers(*own, header.file);
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw Error(header.file, own->line, g.type + ": " + indexName + " is not increasing");
    for (double& v : index) v *= scale;
    return index;
}

ShippedTable readTable(const Group& g, const Header& header, double valueScale) {
    const std::string& file = header.file;
    ShippedTable t;
    t.kind = g.type;
    t.line = g.line;
    if (!g.args.empty()) t.templateName = g.args.front();
    const Template* tpl = nullptr;
    if (!t.templateName.empty() && t.templateName != "scalar") {
        auto it = header.templates.find(t.templateName);
        if (it == header.templates.end()) throw Error(file, g.line, g.type + ": unknown template " + t.templateName);
        tpl = &it->second;
    }
    if (const Attribute* a = g.attribute("index_3"))
        throw Error(file, a->line, g.type + ": three-dimensional tables are not supported");

    static const std::string none;
    static const std::vector<double> empty;
    t.table.index1 = readAxis(g, "index_1", tpl, tpl ? tpl->variable1 : none, tpl ? tpl->index1 : empty, header);
    t.table.index2 = readAxis(g, "index_2", tpl, tpl ? tpl->variable2 : none, tpl ? tpl->index2 : empty, header);

    const Attribute* values = g.attribute("values");
    if (!values) throw Error(file, g.line, g.type + " has no values");
    const std::size_t rows = t.table.rows();
    const std::size_t columns = t.table.columns();
    // Rows along index_1, one quoted string each: check every row
    if (values->values.size() > 1 && values->values.size() == rows) {
        for (const Value& row : values->values) {
            Attribute one;
            one.name = "values";
            one.values.push_back(row);
            const std::size_t n = parseNumbers(one, file).size();
            if (n != columns)
                throw Error(file, row.line,
                            g.type + ": a row has " + std::to_string(n) + " values, expected " +
                                std::to_string(columns) + " (index_2 size)");
        }
    }
    t.table.values = parseNumbers(*values, file);
    if (t.table.values.size() != rows * columns)
        throw Error(file, values->line,
                    g.type + " has " + std::to_string(t.table.values.size()) + " values, expected " +
                        std::to_string(rows) + " x " + std::to_string(columns) + " = " +
                        std::to_string(rows * columns));
    for (double& v : t.table.values) v *= valueScale;
    return t;
}

ShippedTiming readTiming(const Group& g, const Header& header) {
    ShippedTiming timing;
    timing.relatedPin = textOr(g, "related_pin", "", header.file);
    timing.timingSense = textOr(g, "timing_sense", "", header.file);
    timing.timingType = textOr(g, "timing_type", "combinational", header.file);
    timing.when = textOr(g, "when", "", header.file);
    // Every table of a timing group (delays, transitions, constraints) is in time units
    for (const Group& table : g.groups)
        if (table.attribute("values")) timing.tables.push_back(readTable(table, header, header.units.time));
    return timing;
}

void readPins(const Group& holder, const Header& header, std::vector<ShippedPin>& pins) {
    for (const Group& g : holder.groups) {
        if (g.type == "bus" || g.type == "bundle") {
            readPins(g, header, pins);
            continue;
        }
        if (g.type != "pin") continue;
        if (g.args.empty()) throw Error(header.file, g.line, "pin without a name");
        ShippedPin pin;
        pin.direction = textOr(g, "direction", "", header.file);
        pin.function = textOr(g, "function", "", header.file);
        pin.threeState = textOr(g, "three_state", "", header.file);
        pin.capacitance = numberOr(g, "capacitance", 0.0, header.file) * header.units.capacitance;
        pin.riseCapacitance = numberOr(g, "rise_capacitance", 0.0, header.file) * header.units.capacitance;
        pin.fallCapacitance = numberOr(g, "fall_capacitance", 0.0, header.file) * header.units.capacitance;
        for (const Group& child : g.groups)
            if (child.type == "timing") pin.timings.push_back(readTiming(child, header));
        // pin (A, B) { ... } describes several pins alike
        for (std::size_t i = 0; i < g.args.size(); ++i) {
            ShippedPin copy = (i + 1 == g.args.size()) ? std::move(pin) : pin;
            copy.name = g.args[i];
            pins.push_back(std::move(copy));
        }
    }
}

}  // namespace

ShippedCell readCell(const Group& library, const Header& header, const std::string& cell) {
    const Group* g = nullptr;
    for (const Group& c : library.groups)
        if (c.type == "cell" && !c.args.empty() && c.args.front() == cell) {
            g = &c;
            break;
        }
    if (!g) throw Error(header.file, library.line, "no cell " + cell + " in library " + header.libraryName);

    ShippedCell out;
    out.name = cell;
    out.area = numberOr(*g, "area", 0.0, header.file);
    for (const Group& child : g->groups) {
        if (child.type != "leakage_power") continue;
        ShippedLeakage leak;
        leak.when = textOr(child, "when", "", header.file);
        const Attribute* value = child.attribute("value");
        if (!value) throw Error(header.file, child.line, "leakage_power has no value");
        if (value->values.size() != 1) throw Error(header.file, value->line, "value needs one value");
        leak.value = parseNumber(value->values.front(), header.file) * header.units.leakagePower;
        out.leakage.push_back(std::move(leak));
    }
    readPins(*g, header, out.pins);
    return out;
}

}  // namespace cevtqa::liberty
