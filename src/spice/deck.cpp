#include "spice/deck.hpp"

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

}
