#include "write/release.hpp"

#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <iostream>

namespace fs = std::filesystem;

namespace urrail::write {

void release(const cell::Settings& settings, const cell::Kit& kit, const std::string& provenance) {
  std::string build = settings.build;
  std::string verdict_path = build + "/reports/verify.json";
  nlohmann::json verdict;
  try {
    verdict = nlohmann::json::parse(spice::read_text_file(verdict_path));
  } catch (const std::exception& error) {
    throw std::runtime_error("release needs a whole verify run first: " + verdict_path + ": " + error.what());
  }
  if (!verdict.value("full", false)) throw std::runtime_error(verdict_path + " is from a one-cell verify");

  // the verdict must be of these very candidates
  std::vector<std::string> released;
  for (const auto& name : settings.all_cells()) {
    if (!verdict["cells"].contains(name)) throw std::runtime_error(verdict_path + " does not judge " + name);
    if (!verdict["cells"][name].get<bool>()) continue;
    std::string rail = build + "/candidate/rail/" + name + ".rail";
    if (verdict["rail"].value(name, "") != spice::sha256_file(rail))
      throw std::runtime_error(rail + " changed after verify; run urrail verify again");
    released.push_back(name);
  }

  std::vector<std::pair<std::string, std::string>> outputs;
  for (double vdd : measure::ladder_voltages(settings, kit)) {
    std::string corner = cell::corner_name(settings.process, settings.temperature, vdd);
    std::string candidate = build + "/candidate/" + settings.library + "__" + corner + ".lib";
    if (verdict["candidates"].value(candidate, "") != spice::sha256_file(candidate))
      throw std::runtime_error(candidate + " changed after verify; run urrail verify again");
    liberty::Group library = liberty::read_file(candidate);
    std::vector<liberty::Group> kept;
    for (auto& group : library.groups)
      if (group.type != "cell" ||
          std::find(released.begin(), released.end(), group.names.at(0)) != released.end())
        kept.push_back(group);
    library.groups = kept;
    std::string comment = "Released by urrail (" + provenance + ") from " + candidate +
                          ": the cells that passed every check of urrail verify.";
    if (!cell::temperature_qualified(settings.temperature))
      comment += "\nextrapolated: the temperature lies outside the -40 to 125 C over which the device models are qualified.";
    outputs.emplace_back(build + "/lib/" + settings.library + "__" + corner + ".lib", liberty::print(library, comment));
  }
  for (const auto& name : released)
    outputs.emplace_back(build + "/rail/" + name + ".rail",
                         spice::read_text_file(build + "/candidate/rail/" + name + ".rail"));

  // nothing is written until every output is ready
  for (const auto& folder : {build + "/lib", build + "/rail"}) fs::remove_all(folder);
  for (const auto& [path, text] : outputs) spice::write_atomic(path, text);
  std::cout << "released " << released.size() << " of " << settings.all_cells().size() << " cells:";
  for (const auto& name : released) std::cout << " " << name;
  std::cout << "\n";
}

}
