#include "liberty/liberty.hpp"

#include <cstdio>
#include <fstream>
#include <string_view>
#include <utility>

namespace urrail::liberty {

namespace {

enum class Kind { word, string, colon, semicolon, comma, open_paren, close_paren, open_brace, close_brace, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  int line = 0;
};

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool is_punctuation(char c) {
  switch (c) {
    case ':': case ';': case ',': case '(': case ')': case '{': case '}': case '"': case '\\':
      return true;
    default:
      return false;
  }
}

std::string describe(const Token& token) {
  switch (token.kind) {
    case Kind::end:
      return "end of input";
    case Kind::string:
      return "string \"" + token.text.substr(0, 40) + (token.text.size() > 40 ? "...\"" : "\"");
    default:
      return "'" + token.text + "'";
  }
}

class Lexer {
 public:
  Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    skip_space();
    Token token;
    token.line = line_;
    if (position_ == text_.size()) return token;

    char c = text_[position_];
    switch (c) {
      case ':': token.kind = Kind::colon; break;
      case ';': token.kind = Kind::semicolon; break;
      case ',': token.kind = Kind::comma; break;
      case '(': token.kind = Kind::open_paren; break;
      case ')': token.kind = Kind::close_paren; break;
      case '{': token.kind = Kind::open_brace; break;
      case '}': token.kind = Kind::close_brace; break;
      case '"': quoted(token); return token;
      case '\\': fail(line_, "stray '\\' that does not end a line");
      default: word(token); return token;
    }
    token.text.assign(1, c);
    ++position_;
    return token;
  }

 private:
  bool comment_at(size_t at) const { return text_[at] == '/' && at + 1 < text_.size() && text_[at + 1] == '*'; }

  // a backslash and optional blanks before the end of the line, gives the position of that end
  size_t continuation_end(size_t at) const {
    size_t scan = at + 1;
    while (scan < text_.size() && is_blank(text_[scan])) ++scan;
    if (scan < text_.size() && text_[scan] != '\n') return std::string_view::npos;
    return scan;
  }

  void skip_space() {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (is_blank(c)) {
        ++position_;
      } else if (c == '\\' && continuation_end(position_) != std::string_view::npos) {
        position_ = continuation_end(position_);
      } else if (comment_at(position_)) {
        skip_comment();
      } else {
        return;
      }
    }
  }

  void skip_comment() {
    int start_line = line_;
    size_t close = text_.find("*/", position_ + 2);
    if (close == std::string_view::npos) fail(start_line, "unterminated comment");
    for (size_t i = position_; i < close; ++i)
      if (text_[i] == '\n') ++line_;
    position_ = close + 2;
  }

  void word(Token& token) {
    size_t start = position_;
    bool in_range = false;
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '[') in_range = true;
      if (c == ']') in_range = false;

      // Keep the ':' of a bus range such as din0[31:0], the macro kits write them bare.
      if (in_range && c == ':') {
        ++position_;
        continue;
      }

      if (c == '\n' || is_blank(c) || is_punctuation(c) || comment_at(position_)) break;
      ++position_;
    }
    token.kind = Kind::word;
    token.text.assign(text_.substr(start, position_ - start));
  }

  // Escapes other than a line continuation are kept as written so that print gives them back unchanged.
  void quoted(Token& token) {
    int start_line = line_;
    ++position_;
    size_t run = position_;
    while (true) {
      if (position_ >= text_.size()) fail(start_line, "unterminated string");
      char c = text_[position_];
      if (c == '"') break;
      if (c == '\n') fail(start_line, "unterminated string");
      if (c != '\\') {
        ++position_;
        continue;
      }

      size_t end = continuation_end(position_);
      if (end == std::string_view::npos) {
        position_ += 2;
        continue;
      }
      token.text.append(text_.substr(run, position_ - run));
      position_ = end;
      if (position_ < text_.size()) {
        ++line_;
        ++position_;
      }
      run = position_;
    }
    token.text.append(text_.substr(run, position_ - run));
    ++position_;
    token.kind = Kind::string;
  }

  std::string_view text_;
  const std::string& source_;
  size_t position_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(std::string_view text, const std::string& source) : lexer_(text, source) { advance(); }

  Group parse() {
    if (token_.kind == Kind::end) lexer_.fail(token_.line, "empty input, expected a library group");

    int first_line = token_.line;
    Group top;
    statement(top);
    if (top.groups.size() != 1) lexer_.fail(first_line, "the top level must be a single group");
    if (token_.kind != Kind::end)
      lexer_.fail(token_.line, "unexpected " + describe(token_) + " after the top-level group");
    return std::move(top.groups.front());
  }

 private:
  void advance() { token_ = lexer_.next(); }

  [[noreturn]] void expected(const std::string& what) const {
    if (token_.kind == Kind::end) lexer_.fail(token_.line, "unexpected end of input, expected " + what);
    lexer_.fail(token_.line, "expected " + what + ", found " + describe(token_));
  }

  bool is_value() const { return token_.kind == Kind::word || token_.kind == Kind::string; }

  void statement(Group& parent) {
    if (token_.kind != Kind::word) expected("an attribute or group name");
    Token name = std::move(token_);
    advance();

    // simple attribute
    if (token_.kind == Kind::colon) {
      advance();
      if (!is_value()) expected("a value after '" + name.text + " :'");
      Attribute attribute;
      attribute.name = std::move(name.text);
      attribute.values.push_back({std::move(token_.text), token_.kind == Kind::string});
      int value_line = token_.line;
      advance();
      end_statement(value_line, attribute.name);
      parent.attributes.push_back(std::move(attribute));
      return;
    }

    if (token_.kind != Kind::open_paren) expected("':' or '(' after '" + name.text + "'");
    advance();
    std::vector<Value> values = value_list(name.text);
    int close_line = token_.line;
    advance();

    // complex attribute
    if (token_.kind != Kind::open_brace) {
      end_statement(close_line, name.text);
      parent.attributes.push_back({std::move(name.text), std::move(values), true});
      return;
    }

    // group
    Group group;
    group.type = std::move(name.text);
    group.line = name.line;
    for (auto& value : values) group.names.push_back(std::move(value.text));
    advance();
    while (token_.kind != Kind::close_brace) {
      if (token_.kind == Kind::end)
        lexer_.fail(token_.line, "unexpected end of input, group '" + group.type + "' opened at line " +
                                     std::to_string(group.line) + " is not closed");
      statement(group);
    }
    advance();
    parent.groups.push_back(std::move(group));
  }

  // leaves the closing parenthesis as the current token
  std::vector<Value> value_list(const std::string& name) {
    std::vector<Value> values;
    if (token_.kind == Kind::close_paren) return values;
    while (true) {
      if (!is_value()) expected("a value in '" + name + " (...)'");
      values.push_back({std::move(token_.text), token_.kind == Kind::string});
      advance();
      if (token_.kind == Kind::close_paren) return values;
      if (token_.kind != Kind::comma) expected("',' or ')' in '" + name + " (...)'");
      advance();
    }
  }

  // Some kits leave out the ';' at the end of a line, so accept a statement that ends there.
  void end_statement(int line, const std::string& name) {
    if (token_.kind == Kind::semicolon) {
      advance();
      return;
    }
    if (token_.kind == Kind::close_brace || token_.kind == Kind::end || token_.line > line) return;
    expected("';' after '" + name + "'");
  }

  Lexer lexer_;
  Token token_;
};

void indent(std::string& out, int depth) { out.append(4 * depth, ' '); }

void append_value(std::string& out, const Value& value) {
  if (value.quoted) {
    out += '"';
    out += value.text;
    out += '"';
  } else {
    out += value.text;
  }
}

void print_group(std::string& out, const Group& group, int depth) {
  indent(out, depth);
  out += group.type;
  out += " (";
  for (size_t i = 0; i < group.names.size(); ++i) {
    if (i > 0) out += ", ";
    out += '"';
    out += group.names[i];
    out += '"';
  }
  out += ") {\n";

  for (const auto& attribute : group.attributes) {
    indent(out, depth + 1);
    out += attribute.name;
    if (attribute.complex) {
      out += " (";
      for (size_t i = 0; i < attribute.values.size(); ++i) {
        if (i > 0) out += ", ";
        append_value(out, attribute.values[i]);
      }
      out += ") ;\n";
    } else {
      out += " : ";
      append_value(out, attribute.values.empty() ? Value{"", true} : attribute.values.front());
      out += " ;\n";
    }
  }

  for (const auto& child : group.groups) print_group(out, child, depth + 1);

  indent(out, depth);
  out += "}\n";
}

}

const Attribute* Group::attribute(const std::string& name) const {
  for (const auto& attribute : attributes)
    if (attribute.name == name) return &attribute;
  return nullptr;
}

std::optional<std::string> Group::simple(const std::string& name) const {
  for (const auto& attribute : attributes)
    if (attribute.name == name && !attribute.complex && !attribute.values.empty())
      return attribute.values.front().text;
  return std::nullopt;
}

std::vector<const Group*> Group::children(const std::string& type) const {
  std::vector<const Group*> found;
  for (const auto& group : groups)
    if (group.type == type) found.push_back(&group);
  return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
  for (const auto& group : groups)
    if (group.type == type && !group.names.empty() && group.names.front() == name) return &group;
  return nullptr;
}

void Group::set(const std::string& name, const std::string& value, bool quoted) {
  for (auto& attribute : attributes) {
    if (attribute.name == name && !attribute.complex) {
      attribute.values = {{value, quoted}};
      return;
    }
  }
  attributes.push_back({name, {{value, quoted}}, false});
}

void Group::set(const std::string& name, double value) { set(name, format_number(value), false); }

void Group::add_complex(const std::string& name, const std::vector<Value>& values) {
  attributes.push_back({name, values, true});
}

Group& Group::add_group(const std::string& type, const std::vector<std::string>& names) {
  Group group;
  group.type = type;
  group.names = names;
  groups.push_back(std::move(group));
  return groups.back();
}

Group read_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError("cannot open Liberty file " + path);
  in.seekg(0, std::ios::end);
  std::streamoff size = in.tellg();
  in.seekg(0, std::ios::beg);
  if (size < 0) throw ParseError("cannot read Liberty file " + path);
  std::string text(static_cast<size_t>(size), '\0');
  if (!in.read(text.data(), size)) throw ParseError("cannot read Liberty file " + path);
  return read_text(text, path);
}

Group read_text(const std::string& text, const std::string& source) { return Parser(text, source).parse(); }

std::string print(const Group& group, const std::string& header_comment) {
  std::string out;

  // header comment, its first line on the opening line
  if (!header_comment.empty()) {
    size_t start = 0;
    bool first = true;
    while (start < header_comment.size()) {
      size_t end = header_comment.find('\n', start);
      if (end == std::string::npos) end = header_comment.size();
      std::string line = header_comment.substr(start, end - start);

      // a "*/" in the text would close the comment early
      for (size_t at = line.find("*/"); at != std::string::npos; at = line.find("*/", at + 2)) line.insert(at + 1, " ");

      out += first ? "/* " + line + "\n" : (line.empty() ? " *\n" : " * " + line + "\n");
      first = false;
      start = end + 1;
    }
    out += " */\n";
  }

  print_group(out, group, 0);
  return out;
}

// %.10g drops trailing zeros, so whenever ten or fewer digits round-trip it already gives the shortest of them.
std::string format_number(double value) {
  if (value == 0) return "0";
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

}
