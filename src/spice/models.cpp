#include "spice/models.hpp"

#include "spice/deck.hpp"
#include "spice/sha256.hpp"

#include <algorithm>
#include <filesystem>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace urrail::spice {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string unquote(std::string text) {
  if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'')) text = text.substr(1, text.size() - 2);
  return text;
}

void collect(const fs::path& file, const std::string& section, std::set<std::string>& seen,
             std::vector<ModelFile>& files) {
  std::string key = fs::weakly_canonical(file).string() + "#" + section;
  if (seen.count(key)) return;
  seen.insert(key);
  std::string text = read_text_file(file.string());
  if (!std::any_of(files.begin(), files.end(), [&](const ModelFile& f) { return f.path == file.string(); }))
    files.push_back({file.string(), sha256_hex(text)});

  std::istringstream lines(text);
  std::string line;
  bool inside = section.empty();
  bool found = section.empty();
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword, argument, name;
    words >> keyword;
    keyword = lower(keyword);
    if (keyword == ".lib" || keyword == ".endl") {
      words >> argument;
      if (!(words >> name)) {
        // a section opening or closing
        if (keyword == ".lib") {
          inside = lower(unquote(argument)) == lower(section);
          found = found || inside;
        } else {
          inside = section.empty();
        }
        continue;
      }
      if (inside) collect(file.parent_path() / unquote(argument), name, seen, files);
    } else if (inside && (keyword == ".include" || keyword == ".inc")) {
      words >> argument;
      collect(file.parent_path() / unquote(argument), "", seen, files);
    }
  }
  if (!found) throw DeckError("no section " + section + " in " + file.string());
}

}

std::vector<ModelFile> model_files(const std::string& library, const std::string& section) {
  std::set<std::string> seen;
  std::vector<ModelFile> files;
  collect(fs::path(library), section, seen, files);
  return files;
}

std::string model_hash_lines(const std::vector<ModelFile>& files) {
  std::string out;
  for (const auto& file : files) out += "* sha256 " + file.sha256 + " " + file.path + "\n";
  return out;
}

}
