// Liberty syntax tree
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace cevtqa::liberty {

struct Value {
    std::string text;  // without quotes; line continuations removed
    bool quoted = false;
    int line = 0;
};

// Simple attributes (name : value ;) hold one value; complex ones (name (a, b) ;) hold their list
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;               // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> args;  // text inside the parentheses, unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    const Group* child(const std::string& type, const std::string& arg) const;
    std::vector<const Group*> children(const std::string& type) const;
};

// Error in a Liberty file; what() reads "FILE:LINE: message"
class Error : public std::runtime_error {
public:
    Error(const std::string& file, int line, const std::string& message);
    const std::string& file() const { return file_; }
    int line() const { return line_; }

private:
    std::string file_;
    int line_;
};

Group parseFile(const std::string& path);
Group parseText(const std::string& text, const std::string& name);

}  // namespace cevtqa::liberty
