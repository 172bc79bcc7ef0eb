// Liberty syntax tree: lookups, errors and the entry points of the reader
#include "liberty/tree.h"

#include <fstream>
#include <iterator>
#include <sstream>

#include "liberty_parser.hpp"

namespace cevtqa::liberty {

const Attribute* Group::attribute(const std::string& name) const {
    for (const Attribute& a : attributes)
        if (a.name == name) return &a;
    return nullptr;
}

const Group* Group::child(const std::string& type, const std::string& arg) const {
    for (const Group& g : groups) {
        if (g.type != type) continue;
        for (const std::string& a : g.args)
            if (a == arg) return &g;
    }
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
    std::vector<const Group*> out;
    for (const Group& g : groups)
        if (g.type == type) out.push_back(&g);
    return out;
}

Error::Error(const std::string& file, int line, const std::string& message)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + message), file_(file), line_(line) {}

Group parseText(const std::string& text, const std::string& name) {
    detail::ParseContext ctx;
    ctx.file = name;
    // A UTF-8 byte order mark is not part of the text
    std::size_t skip = text.compare(0, 3, "\xEF\xBB\xBF") == 0 ? 3 : 0;
    detail::runParse(ctx, text.data() + skip, text.size() - skip);
    if (ctx.failed) throw Error(name, ctx.errorLine, ctx.errorMessage);

    Group& root = ctx.root;
    if (!root.attributes.empty())
        throw Error(name, root.attributes.front().line,
                    "attribute '" + root.attributes.front().name + "' outside the library group");
    if (root.groups.empty()) throw Error(name, ctx.line, "no library group");
    if (root.groups.size() > 1)
        throw Error(name, root.groups[1].line,
                    "more than one top-level group ('" + root.groups[1].type + "' after '" +
                        root.groups[0].type + "')");
    return std::move(root.groups.front());
}

Group parseFile(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path, 0, "cannot open " + path);
    std::string text;
    in.seekg(0, std::ios::end);
    std::streamoff size = in.tellg();
    if (size > 0) {
        text.resize(static_cast<std::size_t>(size));
        in.seekg(0, std::ios::beg);
        in.read(text.data(), size);
        text.resize(static_cast<std::size_t>(in.gcount()));
    } else {
        in.clear();
        in.seekg(0, std::ios::beg);
        text.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }
    if (in.bad()) throw Error(path, 0, "cannot read " + path);
    return parseText(text, path);
}

}  // namespace cevtqa::liberty
