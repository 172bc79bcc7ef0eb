// Boolean expressions of Liberty function, when and three_state strings
#pragma once
#include <cstdint>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace cevtqa::expr {

// what() reads "WHERE: column N: PROBLEM" (column counted from 1 in the expression text)
class Error : public std::runtime_error {
public:
    Error(const std::string& where, int column, const std::string& problem);
    int column() const { return column_; }
private:
    int column_;
};

struct Node;

class Expression {
public:
    Expression();
    // Value under the given pin levels; throws Error (column of the name) when a named pin has no level
    bool evaluate(const std::map<std::string, bool>& levels) const;
    // Value where bit k of vector is the level of pins[k]; throws Error when a named pin is not in pins
    bool evaluate(const std::vector<std::string>& pins, std::uint32_t vector) const;
    // Pin names in order of first appearance
    std::vector<std::string> names() const;
    const std::string& text() const { return text_; }
private:
    friend Expression parse(const std::string&, const std::string&);
    std::shared_ptr<const Node> root_;
    std::string text_;
    std::string where_;
};

// where names the cell, the group and the attribute, for example
// "sg13g2_a221oi_1 pin Y timing A1 when"; throws Error on garbled text
Expression parse(const std::string& text, const std::string& where);

}  // namespace cevtqa::expr
