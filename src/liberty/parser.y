/* Liberty grammar: a pure (reentrant) bison parser with the liberty_ prefix.
 *
 * The parser builds the tree directly into a ParseContext: token texts live in
 * a small ring filled by the scanner (a token's text is taken before more than
 * a couple of further tokens are read), values of the statement being read
 * gather in ctx->vals, and ctx->stack holds the open groups.
 */

%define api.pure full
%define api.prefix {liberty_}
%define api.value.type {cevtqa::liberty::detail::Token}
%lex-param {yyscan_t scanner}
%parse-param {yyscan_t scanner} {cevtqa::liberty::detail::ParseContext* ctx}
%expect 0

%code requires {
#include <cstddef>
#include <string>
#include <vector>

#include "liberty/tree.h"

#ifndef YY_TYPEDEF_YY_SCANNER_T
#define YY_TYPEDEF_YY_SCANNER_T
typedef void* yyscan_t;
#endif

namespace cevtqa::liberty::detail {

// Semantic value of every symbol: where the token was and which ring slot holds its text
struct Token {
    int line;
    int slot;
};

// Kinds of the last token read, for syntax error messages
enum LastKind { LastEof = 0, LastWord, LastString, LastChar, LastEndOfLine };

struct ParseContext {
    static constexpr unsigned RingSize = 8;

    std::string file;
    int line = 1;

    // Token texts; the parser moves them out soon after they are read
    std::string ring[RingSize];
    unsigned next = 0;

    // Scanner state
    std::string strbuf;
    int strLine = 0;
    int commentLine = 0;
    bool commentNewline = false;
    bool valueMode = false;  // after ':' of a simple attribute, before its ';'
    int valueAtoms = 0;
    bool eofSemicolonDone = false;
    std::vector<int> parens;  // lines of the open '('
    std::vector<int> braces;  // lines of the open '{'

    // Last token, for error messages
    LastKind lastKind = LastEof;
    int lastLine = 1;
    int lastSlot = 0;
    char lastChar = 0;

    // First error seen
    bool failed = false;
    int errorLine = 0;
    std::string errorMessage;

    // Tree under construction
    Group root;
    std::vector<Group*> stack;
    std::vector<Value> vals;
    std::string name;
    int nameLine = 0;

    unsigned store(const char* text, std::size_t size) {
        unsigned slot = next++ % RingSize;
        ring[slot].assign(text, size);
        return slot;
    }
    unsigned storeString() {
        unsigned slot = next++ % RingSize;
        ring[slot].swap(strbuf);
        strbuf.clear();
        return slot;
    }
    void fail(int at, const std::string& message) {
        if (failed) return;
        failed = true;
        errorLine = at;
        errorMessage = message;
    }
    void syntaxError();

    void beginStatement(const Token& word) {
        name = std::move(ring[word.slot]);
        nameLine = word.line;
        vals.clear();
    }
    void addValue(const Token& token, bool quoted) {
        Value v;
        v.text = std::move(ring[token.slot]);
        v.quoted = quoted;
        v.line = token.line;
        vals.push_back(std::move(v));
    }
    void endSimple();
    void endComplex();
    void openGroup();
    void closeGroup() { stack.pop_back(); }
};

// Runs the scanner and parser over a buffer; returns 0 on success (see ctx.failed otherwise)
int runParse(ParseContext& ctx, const char* data, std::size_t size);

}  // namespace cevtqa::liberty::detail
}

%code {
int liberty_lex(LIBERTY_STYPE* yylval, yyscan_t scanner);
static void liberty_error(yyscan_t, cevtqa::liberty::detail::ParseContext* ctx, const char*) {
    ctx->syntaxError();
}
}

%token WORD STRING BADTOKEN

%%

file
    : stmts
    ;

stmts
    : %empty
    | stmts stmt
    ;

/* A complex attribute's ';' is an empty statement of its own, so that it may be
   missing; so is a stray ';' after a group's '}' or a doubled one. */
stmt
    : WORD ':' { ctx->beginStatement($1); } svalue ';' { ctx->endSimple(); }
    | head { ctx->endComplex(); }
    | head '{' { ctx->openGroup(); } stmts '}' { ctx->closeGroup(); }
    | ';'
    ;

head
    : WORD '(' { ctx->beginStatement($1); } args ')'
    ;

args
    : %empty
    | list
    | list ','
    ;

list
    : atom
    | list ',' atom
    | list atom
    ;

svalue
    : atom
    | svalue atom
    ;

atom
    : WORD { ctx->addValue($1, false); }
    | STRING { ctx->addValue($1, true); }
    ;

%%

namespace cevtqa::liberty::detail {

void ParseContext::syntaxError() {
    if (failed) return;
    switch (lastKind) {
        case LastEof:
            fail(lastLine, "unexpected end of file");
            break;
        case LastEndOfLine:
            fail(lastLine, "unexpected end of line");
            break;
        case LastWord:
            fail(lastLine, "unexpected '" + ring[lastSlot] + "'");
            break;
        case LastString:
            fail(lastLine, "unexpected string \"" + ring[lastSlot] + "\"");
            break;
        case LastChar:
            fail(lastLine, std::string("unexpected '") + lastChar + "'");
            break;
    }
}

void ParseContext::endSimple() {
    Attribute a;
    a.name = std::move(name);
    a.line = nameLine;
    a.complex = false;
    if (vals.size() == 1) {
        a.values = std::move(vals);
    } else {
        // name : A + B ; keeps one value, its words joined by spaces
        Value v = std::move(vals.front());
        for (std::size_t i = 1; i < vals.size(); ++i) {
            v.text += ' ';
            v.text += vals[i].text;
        }
        a.values.push_back(std::move(v));
    }
    vals.clear();
    stack.back()->attributes.push_back(std::move(a));
}

void ParseContext::endComplex() {
    Attribute a;
    a.name = std::move(name);
    a.line = nameLine;
    a.complex = true;
    a.values = std::move(vals);
    vals.clear();
    stack.back()->attributes.push_back(std::move(a));
}

void ParseContext::openGroup() {
    Group& g = stack.back()->groups.emplace_back();
    g.type = std::move(name);
    g.line = nameLine;
    g.args.reserve(vals.size());
    for (Value& v : vals) g.args.push_back(std::move(v.text));
    vals.clear();
    stack.push_back(&g);
}

}  // namespace cevtqa::liberty::detail
