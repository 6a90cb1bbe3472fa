#include "verify/pending.hpp"

#include <cctype>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace urrail::verify {

std::vector<PendingRow> read_pending(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read pending list " + path);
  std::vector<PendingRow> rows;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '#') continue;
    std::istringstream words(line);
    PendingRow row;
    row.line = number;
    words >> row.key;
    std::getline(words, row.reason);
    size_t reason_start = row.reason.find_first_not_of(" \t");
    row.reason = reason_start == std::string::npos ? "" : row.reason.substr(reason_start);
    if (row.key.find(':') == std::string::npos || row.reason.empty())
      throw std::runtime_error(path + ":" + std::to_string(number) + ": a row is a key with a colon and a reason");
    rows.push_back(row);
  }
  return rows;
}

bool glob_match(const std::string& pattern, const std::string& text) {
  size_t p = 0, t = 0, star = std::string::npos, resume = 0;
  while (t < text.size()) {
    if (p < pattern.size() && pattern[p] == text[t]) {
      ++p;
      ++t;
    } else if (p < pattern.size() && pattern[p] == '*') {
      star = p++;
      resume = t;
    } else if (star != std::string::npos) {
      p = star + 1;
      t = ++resume;
    } else {
      return false;
    }
  }
  while (p < pattern.size() && pattern[p] == '*') ++p;
  return p == pattern.size();
}

bool listed(const std::vector<PendingRow>& rows, const std::string& key) {
  for (const auto& row : rows)
    if (glob_match(row.key, key)) return true;
  return false;
}

const std::vector<std::string>& accuracy_checks() {
  static const std::vector<std::string> checks = {"kit",     "unseen", "liberty",     "always_on", "playback",
                                                  "disable", "paths",  "three_state", "energy",    "power"};
  return checks;
}

std::string accuracy_key(const std::string& check, const std::string& cell) {
  return cell.empty() ? "urrail:verify:" + check : "urrail:verify:" + check + "/" + cell;
}

bool covers_any_item(const std::string& pattern, const std::string& check) {
  // a search over pairs of a place in the pattern and a place in the key: each character of the key's prefix, the
  // end of the prefix, and the item once it holds a word character
  std::string prefix = accuracy_key(check, "") + "/";
  size_t item = prefix.size() + 1;
  auto next = [&](size_t place, char c) -> std::optional<size_t> {
    if (place < prefix.size()) return c == prefix[place] ? std::optional<size_t>(place + 1) : std::nullopt;
    if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') return item;
    return std::nullopt;
  };
  std::vector<std::vector<bool>> seen(pattern.size() + 1, std::vector<bool>(item + 1, false));
  std::vector<std::pair<size_t, size_t>> open;
  auto visit = [&](size_t at, std::optional<size_t> place) {
    if (!place || seen[at][*place]) return;
    seen[at][*place] = true;
    open.emplace_back(at, *place);
  };
  visit(0, size_t{0});
  while (!open.empty()) {
    auto [at, place] = open.back();
    open.pop_back();
    if (at == pattern.size()) continue;
    if (pattern[at] != '*') {
      visit(at + 1, next(place, pattern[at]));
      continue;
    }
    // the star takes nothing, or one more character of the key
    visit(at + 1, place);
    visit(at, place < prefix.size() ? next(place, prefix[place]) : item);
  }
  return seen[pattern.size()][item];
}

std::vector<PendingRow> rows_covering_accuracy(const std::vector<PendingRow>& rows,
                                               const std::vector<std::string>& cells) {
  std::vector<PendingRow> covering;
  for (const auto& row : rows) {
    bool covers = glob_match(row.key, accuracy_key("kit", "")) || glob_match(row.key, accuracy_key("power", "")) ||
                  covers_any_item(row.key, "paths");
    for (const auto& check : accuracy_checks())
      for (const auto& cell : cells) covers = covers || glob_match(row.key, accuracy_key(check, cell));
    if (covers) covering.push_back(row);
  }
  return covering;
}

}
