#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Value {
  std::string text;
  bool quoted = false;
};

// simple attributes are `name : value ;`, complex ones `name (v1, v2) ;`
struct Attribute {
  std::string name;
  std::vector<Value> values;
  bool complex = false;
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* attribute(const std::string& name) const;
  std::optional<std::string> simple(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& name) const;

  void set(const std::string& name, const std::string& value, bool quoted);
  void set(const std::string& name, double value);
  void add_complex(const std::string& name, const std::vector<Value>& values);
  Group& add_group(const std::string& type, const std::vector<std::string>& names = {});
};

Group read_file(const std::string& path);
Group read_text(const std::string& text, const std::string& source);

std::string print(const Group& group, const std::string& header_comment = "");

std::string format_number(double value);

// a whole finite number, or a ParseError naming where it stood
double number(const std::string& text, const std::string& where);

// a unit such as 1nW or 1mA, as a factor to watts or amperes
double unit_scale(const std::string& unit, char base);

// the library's capacitive_load_unit as a factor to farads
double capacitance_unit(const Group& library);

}
