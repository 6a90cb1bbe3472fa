#include "cell/cell.hpp"
#include "cell/kit.hpp"
#include "cell/settings.hpp"
#include "liberty/liberty.hpp"
#include "measure/characterise.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/sha256.hpp"
#include "write/release.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>

namespace fs = std::filesystem;
using namespace urrail;

namespace {

const std::string passing = "sky130_fd_sc_hd__inv_1";
const std::string failing = "sky130_fd_sc_hd__nor2_1";

struct Candidates {
  cell::Settings settings;
  cell::Kit kit;
  std::vector<std::string> corners;

  explicit Candidates(const std::string& folder)
      : settings(with_build(folder)), kit(settings) {
    fs::remove_all(folder);
    for (double vdd : measure::ladder_voltages(settings, kit))
      corners.push_back(cell::corner_name(settings.process, settings.temperature, vdd));
    for (const auto& corner : corners) {
      std::string text = "library (\"" + settings.library + "__" + corner + "\") {\n  leakage_power_unit : \"1nW\" ;\n";
      for (const auto& name : settings.all_cells())
        text += "  cell (\"" + name + "\") {\n    cell_leakage_power : 0.004 ;\n  }\n";
      spice::write_atomic(candidate(corner), text + "}\n");
    }
    for (const auto& name : settings.all_cells()) spice::write_atomic(rail(name), "cell " + name + "\n");
  }

  static cell::Settings with_build(const std::string& folder) {
    cell::Settings settings = cell::read_settings(URRAIL_TESTS "/../urrail.toml");
    settings.build = folder;
    return settings;
  }

  std::string candidate(const std::string& corner) const {
    return settings.build + "/candidate/" + settings.library + "__" + corner + ".lib";
  }
  std::string rail(const std::string& name) const { return settings.build + "/candidate/rail/" + name + ".rail"; }
  std::string verdict_path() const { return settings.build + "/reports/verify.json"; }

  // every cell passes but the failing one
  nlohmann::json verdict() const {
    nlohmann::json verdict = {{"full", true}};
    for (const auto& corner : corners) verdict["candidates"][candidate(corner)] = spice::sha256_file(candidate(corner));
    for (const auto& name : settings.all_cells()) {
      verdict["cells"][name] = name != failing;
      verdict["rail"][name] = spice::sha256_file(rail(name));
    }
    return verdict;
  }

  void write_verdict(const nlohmann::json& verdict) const {
    spice::write_atomic(verdict_path(), verdict.dump(1) + "\n");
  }

  std::vector<std::string> released_cells(const std::string& corner) const {
    std::vector<std::string> names;
    liberty::Group library =
        liberty::read_file(settings.build + "/lib/" + settings.library + "__" + corner + ".lib");
    for (const auto* group : library.children("cell")) names.push_back(group->names.at(0));
    return names;
  }
};

}

TEST(Release, OnlyThePassingCellIsCopied) {
  Candidates build(fs::temp_directory_path() / "urrail_release_one_passes");
  nlohmann::json verdict = build.verdict();
  for (const auto& name : build.settings.all_cells()) verdict["cells"][name] = name == passing;
  build.write_verdict(verdict);

  write::release(build.settings, build.kit, "unit test");
  for (const auto& corner : build.corners)
    EXPECT_EQ(build.released_cells(corner), std::vector<std::string>{passing}) << corner;
  EXPECT_TRUE(fs::exists(build.settings.build + "/rail/" + passing + ".rail"));
  EXPECT_FALSE(fs::exists(build.settings.build + "/rail/" + failing + ".rail"));
  EXPECT_EQ(std::distance(fs::directory_iterator(build.settings.build + "/rail"), fs::directory_iterator{}), 1);
}

TEST(Release, EveryCellButTheFailingOneIsCopied) {
  Candidates build(fs::temp_directory_path() / "urrail_release_one_fails");
  build.write_verdict(build.verdict());

  write::release(build.settings, build.kit, "unit test");
  std::vector<std::string> expected;
  for (const auto& name : build.settings.all_cells())
    if (name != failing) expected.push_back(name);
  for (const auto& corner : build.corners) EXPECT_EQ(build.released_cells(corner), expected) << corner;
  EXPECT_FALSE(fs::exists(build.settings.build + "/rail/" + failing + ".rail"));
}

TEST(Release, GarbledOrPartialVerdictFailsAndWritesNothing) {
  Candidates build(fs::temp_directory_path() / "urrail_release_garbled");
  std::vector<std::string> verdicts;
  verdicts.push_back("{\"full\": true, \"cells\": {");
  nlohmann::json not_a_bool = build.verdict();
  not_a_bool["cells"][passing] = "yes";
  verdicts.push_back(not_a_bool.dump());
  nlohmann::json one_cell = build.verdict();
  one_cell["full"] = false;
  verdicts.push_back(one_cell.dump());
  nlohmann::json lacks_a_cell = build.verdict();
  lacks_a_cell["cells"].erase(failing);
  verdicts.push_back(lacks_a_cell.dump());
  nlohmann::json stale_rail = build.verdict();
  stale_rail["rail"][passing] = std::string(64, '0');
  verdicts.push_back(stale_rail.dump());
  nlohmann::json stale_candidate = build.verdict();
  stale_candidate["candidates"][build.candidate(build.corners.back())] = std::string(64, '0');
  verdicts.push_back(stale_candidate.dump());

  for (const auto& text : verdicts) {
    spice::write_atomic(build.verdict_path(), text);
    EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test")) << text;
    EXPECT_FALSE(fs::exists(build.settings.build + "/lib")) << text;
    EXPECT_FALSE(fs::exists(build.settings.build + "/rail")) << text;
  }

  fs::remove(build.verdict_path());
  EXPECT_ANY_THROW(write::release(build.settings, build.kit, "unit test"));
}
