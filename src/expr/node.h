// Expression tree nodes
#pragma once

#include <memory>
#include <string>

namespace cevtqa::expr {

struct Node {
    enum class Kind { Constant, Pin, Not, And, Or, Xor };

    Kind kind = Kind::Constant;
    bool value = false;  // of a constant
    std::string name;    // of a pin
    int column = 0;      // where the node's text starts
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;  // absent for Not
};

}  // namespace cevtqa::expr
