#include "write/kit_timing.hpp"

#include "liberty/liberty.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace urrail::write {

namespace {

// signoff ends its lines with CR LF, as Python's csv module does
bool next_line(std::istream& in, std::string& line) {
  if (!std::getline(in, line)) return false;
  if (!line.empty() && line.back() == '\r') line.pop_back();
  return true;
}

std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream items(line);
  for (std::string item; std::getline(items, item, ',');) out.push_back(item);
  if (!line.empty() && line.back() == ',') out.push_back("");
  return out;
}

}

double median(std::vector<double> values) {
  if (values.empty()) throw std::runtime_error("the median of no values");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::map<std::string, KitTiming> read_kit_timing(const std::string& path) {
  std::string text;
  try {
    text = spice::read_text_file(path);
  } catch (const std::exception& error) {
    throw std::runtime_error("no kit timing comparison: " + std::string(error.what()));
  }

  std::istringstream lines(text);
  std::string line;
  if (!next_line(lines, line)) throw std::runtime_error(path + ": empty");
  std::vector<std::string> header = fields(line);
  auto column = [&](const std::string& name) {
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end()) throw std::runtime_error(path + ":1: no column " + name);
    return static_cast<size_t>(found - header.begin());
  };
  size_t cell = column("cell"), table = column("table"), own = column("own_ps"), kit = column("kit_ps");

  std::map<std::string, std::vector<double>> errors;
  std::map<std::string, std::map<std::string, std::vector<double>>> by_table;
  int number_of_line = 1;
  while (next_line(lines, line)) {
    ++number_of_line;
    std::string where = path + ":" + std::to_string(number_of_line);
    if (line.empty()) throw std::runtime_error(where + ": an empty line");
    std::vector<std::string> row = fields(line);
    if (row.size() != header.size())
      throw std::runtime_error(where + ": " + std::to_string(row.size()) + " fields where the header has " +
                               std::to_string(header.size()));
    if (row[cell].empty() || row[table].empty()) throw std::runtime_error(where + ": no cell or table");
    double ours = liberty::number(row[own], where), theirs = liberty::number(row[kit], where);
    if (!(theirs > 0)) throw std::runtime_error(where + ": the kit's value is not positive");
    double error = std::fabs(ours - theirs) / theirs;
    errors[row[cell]].push_back(error);
    by_table[row[cell]][row[table]].push_back(error);
  }

  std::map<std::string, KitTiming> medians;
  for (const auto& [name, values] : errors) {
    KitTiming& entry = medians[name];
    entry.cell = name;
    entry.entries = values.size();
    entry.median = median(values);
    for (const auto& [type, table_values] : by_table[name]) entry.tables[type] = median(table_values);
  }
  return medians;
}

std::vector<IndexOffset> three_state_offsets(const liberty::Group& kit, const std::string& cell) {
  std::vector<IndexOffset> offsets;
  const liberty::Group* group = kit.child("cell", cell);
  if (!group) throw std::runtime_error("the kit's Liberty has no cell " + cell);
  for (const liberty::Group* pin : group->children("pin")) {
    if (!pin->simple("three_state")) continue;
    auto own = pin->simple("capacitance");
    if (!own) continue;
    for (const liberty::Group* timing : pin->children("timing"))
      for (const liberty::Group* table : timing->children("cell_rise")) {
        const liberty::Attribute* index = table->attribute("index_2");
        if (!index || index->values.empty()) throw std::runtime_error(cell + ": a kit table without index_2");
        std::string text = index->values[0].text;
        double first = liberty::number(text.substr(0, text.find(',')), cell + " index_2");
        double capacitance = liberty::number(*own, cell + " capacitance");
        if (first >= capacitance) {
          offsets.push_back({pin->names.at(0), first, capacitance});
          return offsets;
        }
      }
  }
  return offsets;
}

}
