#include "cell/function.hpp"

#include <cctype>

namespace urrail::cell {

struct Function::Node {
  enum class Kind { constant, variable, negation, conjunction, exclusive, disjunction };

  Kind kind = Kind::constant;
  bool value = false;
  std::string name;
  std::shared_ptr<const Node> left;
  std::shared_ptr<const Node> right;
};

namespace {

using Node = Function::Node;
using NodePointer = std::shared_ptr<const Node>;

NodePointer make_constant(bool value) {
  auto node = std::make_shared<Node>();
  node->value = value;
  return node;
}

NodePointer make_variable(std::string name) {
  auto node = std::make_shared<Node>();
  node->kind = Node::Kind::variable;
  node->name = std::move(name);
  return node;
}

NodePointer make_operation(Node::Kind kind, NodePointer left, NodePointer right = nullptr) {
  auto node = std::make_shared<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

bool is_name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }

bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// precedence from high to low: postfix ', prefix !, and (& * juxtaposition), ^, or (| +)
class Parser {
 public:
  explicit Parser(const std::string& text) : text_(text) {}

  NodePointer parse() {
    NodePointer root = disjunction();
    skip_space();
    if (position_ < text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& message) const {
    throw FunctionError("bad function \"" + text_ + "\": " + message + " at position " +
                        std::to_string(position_ + 1));
  }

  char peek() {
    skip_space();
    return position_ < text_.size() ? text_[position_] : '\0';
  }

  void skip_space() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  NodePointer disjunction() {
    NodePointer node = exclusive();
    while (peek() == '|' || peek() == '+') {
      ++position_;
      node = make_operation(Node::Kind::disjunction, node, exclusive());
    }
    return node;
  }

  NodePointer exclusive() {
    NodePointer node = conjunction();
    while (peek() == '^') {
      ++position_;
      node = make_operation(Node::Kind::exclusive, node, conjunction());
    }
    return node;
  }

  NodePointer conjunction() {
    NodePointer node = negation();
    while (true) {
      char c = peek();
      if (c == '&' || c == '*') {
        ++position_;
      } else if (!(is_name_char(c) || c == '(' || c == '!')) {
        return node;
      }
      node = make_operation(Node::Kind::conjunction, node, negation());
    }
  }

  NodePointer negation() {
    if (peek() == '!') {
      ++position_;
      return make_operation(Node::Kind::negation, negation());
    }
    NodePointer node = primary();
    while (peek() == '\'') {
      ++position_;
      node = make_operation(Node::Kind::negation, node);
    }
    return node;
  }

  NodePointer primary() {
    char c = peek();
    if (c == '\0' && position_ == text_.size()) fail("expected an operand, found the end");

    if (c == '(') {
      ++position_;
      NodePointer node = disjunction();
      if (peek() != ')') fail(position_ == text_.size() ? "missing ')'" : "expected ')'");
      ++position_;
      return node;
    }

    if (is_name_char(c)) {
      size_t start = position_;
      while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
      std::string word = text_.substr(start, position_ - start);
      if (is_name_start(c)) return make_variable(std::move(word));
      if (word == "0" || word == "1") return make_constant(word == "1");
      position_ = start;
      fail("unknown token '" + word + "'");
    }

    fail("expected an operand, found '" + std::string(1, c) + "'");
  }

  const std::string& text_;
  size_t position_ = 0;
};

// Both sides are always evaluated so that a missing variable is reported whatever the other values are.
bool evaluate(const Node& node, const std::map<std::string, bool>& values, const std::string& text) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.value;
    case Node::Kind::variable: {
      auto found = values.find(node.name);
      if (found == values.end())
        throw FunctionError("function \"" + text + "\": no value for variable '" + node.name + "'");
      return found->second;
    }
    case Node::Kind::negation:
      return !evaluate(*node.left, values, text);
    default:
      break;
  }

  bool left = evaluate(*node.left, values, text);
  bool right = evaluate(*node.right, values, text);
  switch (node.kind) {
    case Node::Kind::conjunction:
      return left && right;
    case Node::Kind::exclusive:
      return left != right;
    default:
      return left || right;
  }
}

void collect(const Node& node, std::set<std::string>& names) {
  if (node.kind == Node::Kind::variable) names.insert(node.name);
  if (node.left) collect(*node.left, names);
  if (node.right) collect(*node.right, names);
}

}

Function Function::parse(const std::string& text) {
  Function function;
  function.text_ = text;
  function.root_ = Parser(function.text_).parse();
  return function;
}

bool Function::eval(const std::map<std::string, bool>& values) const {
  if (!root_) throw FunctionError("function is empty");
  return evaluate(*root_, values, text_);
}

std::set<std::string> Function::variables() const {
  std::set<std::string> names;
  if (root_) collect(*root_, names);
  return names;
}

}
