#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace urrail::spice {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string read_text_file(const std::string& path);

// fills {name} fields; a field without a value, or a value never used, is an error
std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields,
                   const std::string& source);

// a brace expression of a rendered deck, of numbers, parameter names, + - * / and parentheses, evaluated in the
// order that ngspice's numparam takes
double evaluate(const std::string& expression, const std::map<std::string, double>& parameters);

}
