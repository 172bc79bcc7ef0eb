// Shipped function, three_state and when strings against simulated truth tables
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "cell/logic.h"
#include "char/dc.h"
#include "expr/expr.h"
#include "kit/kit.h"
#include "liberty/tree.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

const std::vector<std::string> kCells{"sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1",
                                      "sg13g2_nand3_1",  "sg13g2_inv_8",  "sg13g2_ebufn_4"};
const std::vector<std::string> kCorners{"typ_1p20V_25C",   "typ_1p50V_25C",   "slow_1p08V_125C",
                                        "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"};
const std::string kSimulatedCorner = "typ_1p20V_25C";

// One expression string of a shipped cell and the groups around it
struct ShippedString {
    std::string where;
    std::string attribute;   // function, three_state or when
    std::string group;       // type of the group holding it
    std::string pin;         // empty at cell level
    std::string relatedPin;  // of the timing or internal_power group around it
    std::string text;
    int line = 0;
};

struct Parsed {
    ShippedString shipped;
    expr::Expression expression;
};

const liberty::Group& shippedLibrary(const kit::Kit& kit, const std::string& corner) {
    static std::map<std::string, liberty::Group> libraries;
    auto found = libraries.find(corner);
    if (found == libraries.end())
        found = libraries.emplace(corner, liberty::parseFile(kit.shippedLiberty(corner))).first;
    return found->second;
}

void collect(const liberty::Group& group, const ShippedString& outer, const std::string& file,
             std::vector<ShippedString>& strings) {
    ShippedString context = outer;
    context.group = group.type;
    if (group.type == "pin" && group.args.size() == 1) context.pin = group.args.front();
    const liberty::Attribute* related = group.attribute("related_pin");
    if (related && related->values.size() == 1) context.relatedPin = related->values.front().text;
    if (group.type != "cell") {
        context.where += " " + group.type;
        if (group.args.size() == 1 && !group.args.front().empty())
            context.where += " " + group.args.front();
        else if (related)
            context.where += " " + context.relatedPin;
    }

    // Take the expression attributes
    for (const liberty::Attribute& attribute : group.attributes) {
        if (attribute.name != "function" && attribute.name != "three_state" && attribute.name != "when") continue;
        ShippedString found = context;
        found.where += " " + attribute.name;
        found.attribute = attribute.name;
        found.line = attribute.line;
        if (attribute.values.size() != 1) {
            ADD_FAILURE() << file << ":" << attribute.line << ": " << found.where << " has "
                          << attribute.values.size() << " values";
            continue;
        }
        found.text = attribute.values.front().text;
        strings.push_back(found);
    }

    for (const liberty::Group& child : group.groups) collect(child, context, file, strings);
}

// Every expression string of one cell, parsed; a garbled one is a failure of its own
std::vector<Parsed> cellStrings(const kit::Kit& kit, const std::string& corner, const std::string& cell) {
    const std::string file = kit.shippedLiberty(corner);
    const liberty::Group* group = shippedLibrary(kit, corner).child("cell", cell);
    if (!group) {
        ADD_FAILURE() << cell << " is not in " << file;
        return {};
    }
    ShippedString root;
    root.where = cell;
    std::vector<ShippedString> strings;
    collect(*group, root, file, strings);

    std::vector<Parsed> parsed;
    for (const ShippedString& shipped : strings) {
        try {
            parsed.push_back(Parsed{shipped, expr::parse(shipped.text, shipped.where)});
        } catch (const expr::Error& e) {
            ADD_FAILURE() << file << ":" << shipped.line << ": \"" << shipped.text << "\": " << e.what();
        }
    }
    return parsed;
}

bool driven(cell::Level level) { return level == cell::Level::High || level == cell::Level::Low; }

std::string shownTable(const cell::TruthTable& table) {
    std::string shown;
    for (cell::Level level : table.outputs) shown += cell::levelName(level)[0];
    return shown;
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

struct Checked {
    int functionVectors = 0;
    int floatVectors = 0;
    int leakageWhens = 0;
    int leakageVectors = 0;
    int switchingWhens = 0;
};

// Pending row under which a three_state that disagrees with the operating points is a listed miss
constexpr const char* kFloatingMiss = "todo:floating-vectors";

bool pendingHas(const std::string& key) {
    std::ifstream pending(std::string(CEVTQA_SOURCE_DIR) + "/signoff/pending");
    if (!pending) throw std::runtime_error("cannot open signoff/pending");
    std::string line;
    while (std::getline(pending, line))
        if (line.compare(0, key.size() + 1, key + " ") == 0) return true;
    return false;
}

// Function and three_state of the output pin on every simulated vector
void checkFunction(const std::vector<Parsed>& strings, const cell::TruthTable& table, const std::string& output,
                   const std::string& file, Checked& checked) {
    const Parsed* function = nullptr;
    const Parsed* threeState = nullptr;
    for (const Parsed& parsed : strings) {
        if (parsed.shipped.pin != output || parsed.shipped.group != "pin") continue;
        if (parsed.shipped.attribute == "function") function = &parsed;
        if (parsed.shipped.attribute == "three_state") threeState = &parsed;
    }
    ASSERT_NE(function, nullptr) << file << ": no function on pin " << output;

    std::string disabled, floating;
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector) {
        const cell::Level level = table.at(vector);
        const std::string state = cell::stateExpression(table.inputs, vector);
        const bool off = threeState && threeState->expression.evaluate(table.inputs, vector);
        if (off) disabled += " " + state;
        if (level == cell::Level::Float) floating += " " + state;
        if (off) continue;

        if (!driven(level)) {
            ADD_FAILURE() << file << ":" << function->shipped.line << ": " << function->shipped.where
                          << ": output is " << cell::levelName(level) << " at " << state;
            continue;
        }
        EXPECT_EQ(function->expression.evaluate(table.inputs, vector), level == cell::Level::High)
            << file << ":" << function->shipped.line << ": " << function->shipped.where << " \""
            << function->shipped.text << "\" at " << state << " where the output is " << cell::levelName(level);
        ++checked.functionVectors;
    }

    // Check three_state against the floating vectors; a disagreement is a miss while the pending list names it
    if (threeState) {
        std::ostringstream what;
        what << file << ":" << threeState->shipped.line << ": " << threeState->shipped.where << " \""
             << threeState->shipped.text << "\" holds at" << (disabled.empty() ? " none" : disabled)
             << "; the simulated output floats at" << (floating.empty() ? " none" : floating) << " (output reads "
             << shownTable(table) << ")";
        bool listed = pendingHas(kFloatingMiss);
        if (disabled != floating && listed)
            std::printf("  listed miss (%s): %s\n", kFloatingMiss, what.str().c_str());
        else if (disabled != floating)
            ADD_FAILURE() << what.str();
        else if (listed)
            ADD_FAILURE() << "three_state agrees now; remove " << kFloatingMiss << " from signoff/pending";
        checked.floatVectors += static_cast<int>(std::count(floating.begin(), floating.end(), ' '));
    }
}

// Leakage whens naming the output give its simulated level on every input vector they allow
void checkLeakage(const Parsed& parsed, const cell::TruthTable& table, const std::string& output,
                  const std::string& file, Checked& checked) {
    const std::vector<std::string> names = parsed.expression.names();
    const std::string at = file + ":" + std::to_string(parsed.shipped.line) + ": " + parsed.shipped.where + " \"" +
                           parsed.shipped.text + "\"";
    for (const std::string& name : names)
        EXPECT_TRUE(name == output || contains(table.inputs, name)) << at << " names " << name << ", not a pin";
    ++checked.leakageWhens;
    if (!contains(names, output)) return;

    std::vector<std::string> pins = table.inputs;
    pins.push_back(output);
    const std::uint32_t outputBit = 1u << table.inputs.size();
    for (std::uint32_t vector = 0; vector < table.outputs.size(); ++vector) {
        const bool low = parsed.expression.evaluate(pins, vector);
        const bool high = parsed.expression.evaluate(pins, vector | outputBit);
        if (!low && !high) continue;
        const cell::Level level = table.at(vector);
        const std::string state = cell::stateExpression(table.inputs, vector);
        EXPECT_TRUE(driven(level)) << at << " allows " << state << " where the output is " << cell::levelName(level);
        EXPECT_EQ(high, level == cell::Level::High) << at << " at " << state << " with " << output << " high";
        EXPECT_EQ(low, level == cell::Level::Low) << at << " at " << state << " with " << output << " low";
        ++checked.leakageVectors;
    }
}

// Timing and internal_power whens name side inputs only: not the switching pin, not the output
void checkSwitching(const Parsed& parsed, const cell::TruthTable& table, const std::string& file,
                    Checked& checked) {
    const std::string switching = parsed.shipped.relatedPin.empty() ? parsed.shipped.pin : parsed.shipped.relatedPin;
    const std::string at = file + ":" + std::to_string(parsed.shipped.line) + ": " + parsed.shipped.where + " \"" +
                           parsed.shipped.text + "\"";
    for (const std::string& name : parsed.expression.names()) {
        EXPECT_TRUE(contains(table.inputs, name)) << at << " names " << name << ", not an input";
        EXPECT_NE(name, switching) << at << " names its own switching pin";
    }
    ++checked.switchingWhens;
}

}  // namespace

TEST(ExprShipped, EveryStringParsesInEveryCorner) {
    auto kit = testing_support::openKit();
    for (const std::string& corner : kCorners) {
        for (const std::string& cell : kCells) {
            std::map<std::string, int> counts;
            for (const Parsed& parsed : cellStrings(kit, corner, cell)) ++counts[parsed.shipped.attribute];
            std::printf("%s %s: %d function, %d three_state, %d when strings parse\n", corner.c_str(), cell.c_str(),
                        counts["function"], counts["three_state"], counts["when"]);
            EXPECT_GE(counts["function"], 1) << corner << " " << cell;
        }
    }
}

TEST(ExprShipped, StringsAgreeWithSimulatedTables) {
    auto kit = testing_support::openKit();
    const kit::Corner simulated = kit::cornerFromName(kSimulatedCorner);
    const std::string root = testing_support::runFolder("expr_shipped");

    for (const std::string& cell : kCells) {
        // Simulate the cell once
        const characterise::CellSetup setup =
            testing_support::cellSetup(kit, shippedLibrary(kit, kSimulatedCorner), cell);
        const spice::SessionResult result =
            spice::runSession(kit, root + "/" + cell, characterise::dcSession(setup, simulated));
        ASSERT_TRUE(result.ok) << cell << ": " << result.message;
        const cell::TruthTable table = characterise::readDc(setup, simulated, result).table;
        std::printf("%s at %s: %zu vectors in %.1f s, output %s reads %s\n", cell.c_str(), simulated.name.c_str(),
                    table.outputs.size(), result.seconds, setup.output.c_str(), shownTable(table).c_str());

        // Check the strings of every corner against it
        for (const std::string& corner : kCorners) {
            const std::string file = kit.shippedLiberty(corner);
            const std::vector<Parsed> strings = cellStrings(kit, corner, cell);
            Checked checked;
            checkFunction(strings, table, setup.output, file, checked);
            for (const Parsed& parsed : strings) {
                if (parsed.shipped.attribute != "when") continue;
                if (parsed.shipped.group == "leakage_power")
                    checkLeakage(parsed, table, setup.output, file, checked);
                else
                    checkSwitching(parsed, table, file, checked);
            }
            std::printf("  %s: function on %d vectors, three_state on %d floating vectors, %d leakage whens on %d "
                        "vectors, %d timing and power whens\n",
                        corner.c_str(), checked.functionVectors, checked.floatVectors, checked.leakageWhens,
                        checked.leakageVectors, checked.switchingWhens);
        }
    }
}
