#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>

namespace urrail::cell {

struct FunctionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// a Liberty boolean expression: ! ' & * | + ^, juxtaposition as and, 0 1 and parentheses
class Function {
 public:
  static Function parse(const std::string& text);

  bool eval(const std::map<std::string, bool>& values) const;
  std::set<std::string> variables() const;
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
};

}
