#pragma once

#include <string>
#include <vector>

namespace urrail::verify {

struct PendingRow {
  std::string key;
  std::string reason;
  int line = 0;
};

std::vector<PendingRow> read_pending(const std::string& path);

bool glob_match(const std::string& pattern, const std::string& text);
bool listed(const std::vector<PendingRow>& rows, const std::string& key);

// the checks whose misses can never stand on the list
const std::vector<std::string>& accuracy_checks();
std::string accuracy_key(const std::string& check, const std::string& cell);

// whether the pattern matches a key of the check whose item, such as a path's name, is a word of letters, digits and
// underscores
bool covers_any_item(const std::string& pattern, const std::string& check);

// rows that would cover an accuracy check of any of the cells, of any path, or of the designs' power
std::vector<PendingRow> rows_covering_accuracy(const std::vector<PendingRow>& rows,
                                               const std::vector<std::string>& cells);

}
