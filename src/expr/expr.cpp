// Boolean expressions of Liberty strings
#include "expr/expr.h"

#include <algorithm>

#include "expr/node.h"
#include "expr_parser.hpp"

namespace cevtqa::expr {

namespace {

// Both operands are always evaluated, so a pin without a level fails whatever the other levels are
template <typename Lookup>
bool value(const Node& node, const Lookup& level) {
    if (node.kind == Node::Kind::Constant) return node.value;
    if (node.kind == Node::Kind::Pin) return level(node);
    const bool left = value(*node.left, level);
    if (node.kind == Node::Kind::Not) return !left;
    const bool right = value(*node.right, level);
    if (node.kind == Node::Kind::And) return left && right;
    if (node.kind == Node::Kind::Or) return left || right;
    return left != right;
}

void collect(const Node& node, std::vector<std::string>& names) {
    if (node.kind == Node::Kind::Pin) {
        if (std::find(names.begin(), names.end(), node.name) == names.end()) names.push_back(node.name);
        return;
    }
    if (node.left) collect(*node.left, names);
    if (node.right) collect(*node.right, names);
}

std::string prefix(const std::string& where) { return where.empty() ? std::string() : where + ": "; }

}  // namespace

Error::Error(const std::string& where, int column, const std::string& problem)
    : std::runtime_error(prefix(where) + "column " + std::to_string(column) + ": " + problem), column_(column) {}

Expression::Expression() = default;

bool Expression::evaluate(const std::map<std::string, bool>& levels) const {
    if (!root_) throw Error(where_, 1, "empty expression");
    return value(*root_, [&](const Node& pin) {
        auto found = levels.find(pin.name);
        if (found == levels.end()) throw Error(where_, pin.column, "pin " + pin.name + " has no level");
        return found->second;
    });
}

bool Expression::evaluate(const std::vector<std::string>& pins, std::uint32_t vector) const {
    if (!root_) throw Error(where_, 1, "empty expression");
    return value(*root_, [&](const Node& pin) {
        auto found = std::find(pins.begin(), pins.end(), pin.name);
        if (found == pins.end()) throw Error(where_, pin.column, "pin " + pin.name + " is not among the pins");
        auto bit = static_cast<std::size_t>(found - pins.begin());
        if (bit >= 32) throw Error(where_, pin.column, "pin " + pin.name + " is past bit 31 of the vector");
        return ((vector >> bit) & 1u) != 0;
    });
}

std::vector<std::string> Expression::names() const {
    std::vector<std::string> names;
    if (root_) collect(*root_, names);
    return names;
}

Expression parse(const std::string& text, const std::string& where) {
    detail::ParseContext ctx;
    detail::runParse(ctx, text);
    if (ctx.failed) throw Error(where, ctx.errorColumn, ctx.errorMessage);

    Expression expression;
    expression.root_ = ctx.nodes.at(static_cast<std::size_t>(ctx.root));
    expression.text_ = text;
    expression.where_ = where;
    return expression;
}

}  // namespace cevtqa::expr
