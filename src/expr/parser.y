/* Liberty expression grammar */

%define api.pure full
%define api.prefix {expr_}
%define api.value.type {cevtqa::expr::detail::Token}
%lex-param {yyscan_t scanner}
%parse-param {yyscan_t scanner} {cevtqa::expr::detail::ParseContext* ctx}
%expect 0

%code requires {
#include <memory>
#include <string>
#include <vector>

#include "expr/node.h"

#ifndef YY_TYPEDEF_YY_SCANNER_T
#define YY_TYPEDEF_YY_SCANNER_T
typedef void* yyscan_t;
#endif

namespace cevtqa::expr::detail {

// Semantic value of every symbol: where its text starts and which name or node it holds.
// Nodes live in the context and are addressed by index, so the parser stack holds plain values.
struct Token {
    int column;
    int index;
};

struct ParseContext {
    int column = 1;  // of the next character

    std::vector<std::string> names;
    std::vector<std::shared_ptr<Node>> nodes;
    int root = -1;

    std::vector<int> parens;  // columns of the open '('
    bool consumed = false;    // any token before the end

    // The last two tokens read: 0 is the end, a character stands for itself
    int lastKind = 0;
    int lastColumn = 1;
    std::string lastText;
    int previousKind = -1;  // -1 when there was none
    int previousColumn = 0;
    std::string previousText;

    // First error seen
    bool failed = false;
    int errorColumn = 0;
    std::string errorMessage;

    void read(int kind, int at, const std::string& text) {
        if (kind != 0) consumed = true;
        previousKind = lastKind;
        previousColumn = lastColumn;
        previousText = std::move(lastText);
        lastKind = kind;
        lastColumn = at;
        lastText = text;
    }
    void fail(int at, const std::string& message) {
        if (failed) return;
        failed = true;
        errorColumn = at;
        errorMessage = message;
    }
    void syntaxError();

    Token constant(const Token& token, bool value);
    Token pin(const Token& token);
    Token invert(const Token& operand, int at);
    Token combine(Node::Kind kind, const Token& left, const Token& right);
};

// Runs the scanner and parser over the text; returns 0 on success (see ctx.failed otherwise)
int runParse(ParseContext& ctx, const std::string& text);

}  // namespace cevtqa::expr::detail
}

%code {
int expr_lex(EXPR_STYPE* yylval, yyscan_t scanner);
static void expr_error(yyscan_t, cevtqa::expr::detail::ParseContext* ctx, const char*) {
    ctx->syntaxError();
}
using cevtqa::expr::detail::Token;
using Kind = cevtqa::expr::Node::Kind;
}

%token NAME ZERO ONE BADTOKEN

%%

expression
    : or { ctx->root = $1.index; }
    ;

or
    : and
    | or '+' and { $$ = ctx->combine(Kind::Or, $1, $3); }
    | or '|' and { $$ = ctx->combine(Kind::Or, $1, $3); }
    ;

and
    : xor
    | and '*' xor { $$ = ctx->combine(Kind::And, $1, $3); }
    | and '&' xor { $$ = ctx->combine(Kind::And, $1, $3); }
    | and xor { $$ = ctx->combine(Kind::And, $1, $2); }
    ;

xor
    : unary
    | xor '^' unary { $$ = ctx->combine(Kind::Xor, $1, $3); }
    ;

unary
    : postfix
    | '!' unary { $$ = ctx->invert($2, $1.column); }
    ;

postfix
    : primary
    | postfix '\'' { $$ = ctx->invert($1, $1.column); }
    ;

primary
    : NAME { $$ = ctx->pin($1); }
    | ZERO { $$ = ctx->constant($1, false); }
    | ONE { $$ = ctx->constant($1, true); }
    | '(' or ')' { $$ = Token{$1.column, $2.index}; }
    ;

%%

namespace cevtqa::expr::detail {

namespace {

bool isOperator(int kind) {
    return kind == '+' || kind == '|' || kind == '*' || kind == '&' || kind == '^' || kind == '!';
}

std::string quoted(const std::string& text) { return "'" + text + "'"; }

}  // namespace

// The lookahead tells what went wrong; the token before it tells where
void ParseContext::syntaxError() {
    if (failed) return;
    if (!consumed) {
        fail(1, "empty expression");
        return;
    }
    if (isOperator(previousKind) && (lastKind == 0 || lastKind == ')' || lastKind == '\'' || isOperator(lastKind))) {
        if (previousKind == '!')
            fail(previousColumn, "'!' has no operand");
        else
            fail(previousColumn, quoted(previousText) + " has no right operand");
        return;
    }
    if (previousKind == '(' && lastKind == ')') {
        fail(previousColumn, "empty parentheses");
        return;
    }
    if (lastKind == 0 && !parens.empty()) {
        fail(parens.back(), "unbalanced '(': not closed at the end");
        return;
    }
    if (lastKind == '\'') {
        fail(lastColumn, "''' has no operand");
        return;
    }
    if (isOperator(lastKind)) {
        fail(lastColumn, quoted(lastText) + " has no left operand");
        return;
    }
    if (lastKind == 0) {
        fail(lastColumn, "unexpected end");
        return;
    }
    fail(lastColumn, "unexpected " + quoted(lastText));
}

Token ParseContext::constant(const Token& token, bool value) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::Constant;
    node->value = value;
    node->column = token.column;
    nodes.push_back(std::move(node));
    return Token{token.column, static_cast<int>(nodes.size()) - 1};
}

Token ParseContext::pin(const Token& token) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::Pin;
    node->name = names.at(token.index);
    node->column = token.column;
    nodes.push_back(std::move(node));
    return Token{token.column, static_cast<int>(nodes.size()) - 1};
}

Token ParseContext::invert(const Token& operand, int at) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::Not;
    node->column = at;
    node->left = nodes.at(operand.index);
    nodes.push_back(std::move(node));
    return Token{at, static_cast<int>(nodes.size()) - 1};
}

Token ParseContext::combine(Node::Kind kind, const Token& left, const Token& right) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->column = left.column;
    node->left = nodes.at(left.index);
    node->right = nodes.at(right.index);
    nodes.push_back(std::move(node));
    return Token{left.column, static_cast<int>(nodes.size()) - 1};
}

}  // namespace cevtqa::expr::detail
