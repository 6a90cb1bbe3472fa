#include "spice/deck.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace urrail::spice {

std::string read_text_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw DeckError("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields,
                   const std::string& source) {
  if (template_text.empty() || template_text[0] != '*')
    throw DeckError(source + ": a deck template starts with its title line");

  std::string out;
  std::set<std::string> used;
  size_t position = 0;
  while (position < template_text.size()) {
    size_t open = template_text.find('{', position);
    if (open == std::string::npos) {
      out.append(template_text, position, std::string::npos);
      break;
    }
    out.append(template_text, position, open - position);
    size_t close = template_text.find('}', open);
    if (close == std::string::npos) throw DeckError(source + ": unclosed field");
    std::string name = template_text.substr(open + 1, close - open - 1);
    auto field = fields.find(name);
    if (field == fields.end()) throw DeckError(source + ": no value for field {" + name + "}");
    out += field->second;
    used.insert(name);
    position = close + 1;
  }

  for (const auto& [name, value] : fields)
    if (!used.count(name)) throw DeckError(source + ": field {" + name + "} is not in the template");
  return out;
}

namespace {

// recursive descent over sums, products and factors, each left to right
class Expression {
 public:
  Expression(const std::string& text, const std::map<std::string, double>& parameters)
      : text_(text), parameters_(parameters) {}

  double whole() {
    double value = sum();
    skip();
    if (at_ < text_.size()) fail("an unexpected '" + text_.substr(at_, 1) + "'");
    return value;
  }

 private:
  double sum() {
    double value = product();
    for (skip(); at_ < text_.size() && (text_[at_] == '+' || text_[at_] == '-'); skip()) {
      char op = text_[at_++];
      double right = product();
      value = op == '+' ? value + right : value - right;
    }
    return value;
  }

  double product() {
    double value = factor();
    for (skip(); at_ < text_.size() && (text_[at_] == '*' || text_[at_] == '/'); skip()) {
      char op = text_[at_++];
      double right = factor();
      value = op == '*' ? value * right : value / right;
    }
    return value;
  }

  double factor() {
    skip();
    if (at_ >= text_.size()) fail("an expression that ends early");
    char c = text_[at_];
    if (c == '-') {
      ++at_;
      return -factor();
    }
    if (c == '+') {
      ++at_;
      return factor();
    }
    if (c == '(') {
      ++at_;
      double value = sum();
      skip();
      if (at_ >= text_.size() || text_[at_] != ')') fail("a '(' without its ')'");
      ++at_;
      return value;
    }
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') {
      const char* start = text_.c_str() + at_;
      char* end = nullptr;
      double value = std::strtod(start, &end);
      if (end == start) fail("a number that cannot be read");
      at_ += static_cast<size_t>(end - start);
      if (at_ < text_.size() && std::isalpha(static_cast<unsigned char>(text_[at_])))
        fail("a number with a unit suffix");
      return value;
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t start = at_;
      while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
      std::string name = text_.substr(start, at_ - start);
      auto found = parameters_.find(name);
      if (found == parameters_.end()) fail("no parameter " + name);
      return found->second;
    }
    fail("an unexpected '" + std::string(1, c) + "'");
    return 0;
  }

  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  [[noreturn]] void fail(const std::string& what) const { throw DeckError("{" + text_ + "}: " + what); }

  const std::string& text_;
  const std::map<std::string, double>& parameters_;
  size_t at_ = 0;
};

}

double evaluate(const std::string& expression, const std::map<std::string, double>& parameters) {
  return Expression(expression, parameters).whole();
}

}
