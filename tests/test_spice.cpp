#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"
#include "spice/sha256.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace urrail::spice;

namespace {

std::string error_of(const std::string& text, const std::map<std::string, std::string>& fields) {
  try {
    render(text, fields, "case.sp");
  } catch (const DeckError& error) {
    return error.what();
  }
  return "no error";
}

// scratch cache folder
struct ScratchFolder {
  fs::path path = fs::temp_directory_path() / ("urrail_cache_" + std::to_string(getpid()));
  ScratchFolder() { fs::remove_all(path); }
  ~ScratchFolder() { fs::remove_all(path); }
};

const std::string cache_cases = URRAIL_TESTS "/cases/unit/cache";

}

TEST(Render, FillsEveryField) {
  std::string deck = render("* leakage {cell}\nV_A A 0 dc {vdd}\nV_VPWR VPWR 0 dc {vdd}\n",
                            {{"cell", "sky130_fd_sc_hd__inv_1"}, {"vdd", "1.8"}}, "case.sp");
  EXPECT_EQ(deck, "* leakage sky130_fd_sc_hd__inv_1\nV_A A 0 dc 1.8\nV_VPWR VPWR 0 dc 1.8\n");
}

TEST(Render, FieldWithoutValueThrows) {
  EXPECT_THROW(render("* {cell} at {vdd}\n", {{"cell", "x"}}, "case.sp"), DeckError);
  EXPECT_NE(error_of("* {cell} at {vdd}\n", {{"cell", "x"}}).find("{vdd}"), std::string::npos);
}

TEST(Render, ValueNeverUsedThrows) {
  EXPECT_THROW(render("* {cell}\n", {{"cell", "x"}, {"vdd", "1.8"}}, "case.sp"), DeckError);
  EXPECT_NE(error_of("* {cell}\n", {{"cell", "x"}, {"vdd", "1.8"}}).find("{vdd}"), std::string::npos);
}

TEST(Render, TemplateWithoutTitleLineThrows) {
  EXPECT_THROW(render("V1 a 0 dc {vdd}\n", {{"vdd", "1.8"}}, "case.sp"), DeckError);
  EXPECT_THROW(render(" * indented title\n", {}, "case.sp"), DeckError);
  EXPECT_THROW(render("", {}, "case.sp"), DeckError);
  EXPECT_NE(error_of("V1 a 0 dc 1\n", {}).find("case.sp"), std::string::npos);
}

TEST(Render, UnclosedFieldThrows) {
  EXPECT_THROW(render("* {cell\n", {{"cell", "x"}}, "case.sp"), DeckError);
}

TEST(Evaluate, PrecedenceAndParenthesesAsNumparamTakesThem) {
  std::map<std::string, double> parameters = {{"start", 2e-11}, {"duration", 1.5e-10}, {"from_a", 1.8}, {"to_a", 0}};
  EXPECT_EQ(evaluate("start+3*duration/10", parameters), 2e-11 + 3 * 1.5e-10 / 10);
  EXPECT_EQ(evaluate("from_a+(to_a-from_a)*7/10", parameters), 1.8 + (0 - 1.8) * 7 / 10);
  EXPECT_EQ(evaluate(" -start + 1e-9 ", parameters), -2e-11 + 1e-9);
  EXPECT_EQ(evaluate("2*(3+4)/7-1", parameters), 1.0);
}

TEST(Evaluate, GarbledExpressionThrows) {
  std::map<std::string, double> parameters = {{"start", 2e-11}};
  for (std::string text : {"", "start+", "(start", "start)", "stop", "2p", "start*/2", "1..5"})
    EXPECT_THROW(evaluate(text, parameters), DeckError) << text;
}

TEST(Cache, PutThenGet) {
  ScratchFolder folder;
  Cache cache(folder.path.string());
  std::string key = Cache::key("* a deck\n.end\n");
  nlohmann::json result = {{"when", "!A"}, {"ok", true}, {"current", {{"VPWR", 1.25e-12}}}};

  EXPECT_FALSE(cache.get(key).has_value());
  cache.put(key, result);
  auto back = cache.get(key);
  ASSERT_TRUE(back.has_value());
  EXPECT_EQ(*back, result);
  EXPECT_EQ(cache.path(key), folder.path.string() + "/" + key + ".json");
}

TEST(Cache, KeyIsDeckDigest) {
  EXPECT_EQ(Cache::key("abc"), sha256_hex("abc"));
  EXPECT_NE(Cache::key("* deck 1\n"), Cache::key("* deck 2\n"));
}

TEST(Cache, GarbledEntryThrows) {
  Cache cache(cache_cases);
  EXPECT_THROW(cache.get("truncated"), CacheError);
}

TEST(Cache, EntryUnderOtherKeyThrows) {
  Cache cache(cache_cases);
  EXPECT_THROW(cache.get("moved"), CacheError);
}

TEST(Cache, MissingEntryIsNothing) {
  Cache cache(cache_cases);
  EXPECT_FALSE(cache.get("absent").has_value());
  EXPECT_FALSE(Cache(cache_cases + "/no_folder").get("absent").has_value());
}

TEST(Sha256, KnownDigests) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Sha256, MissingFileThrows) {
  EXPECT_THROW(sha256_file(cache_cases + "/absent.json"), std::runtime_error);
}

TEST(IsErrorLine, StderrErrorIsError) {
  EXPECT_TRUE(is_error_line("stderr Error: no such vector v(q)"));
  EXPECT_TRUE(is_error_line("stderr Warning: singular matrix:  check node a"));
}

TEST(IsErrorLine, GminSteppingFailedIsError) {
  EXPECT_TRUE(is_error_line("stdout Warning: gmin stepping failed"));
  EXPECT_TRUE(is_error_line("stderr Warning: gmin stepping failed"));
}

TEST(IsErrorLine, SteppingNoteIsNotError) {
  EXPECT_FALSE(is_error_line("stderr Note: Starting dynamic gmin stepping"));
  EXPECT_FALSE(is_error_line("stderr Note: Dynamic gmin stepping completed"));
}

TEST(IsErrorLine, OrdinaryOutputIsNotError) {
  EXPECT_FALSE(is_error_line("stdout v(y) = 1.799999e+00"));
  EXPECT_FALSE(is_error_line("stdout Circuit: * urrail leakage sky130_fd_sc_hd__inv_1"));
}

TEST(ModelFiles, KitTypicalSection) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) GTEST_SKIP() << "PDK_ROOT is not set";
  std::string library = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
  auto files = model_files(library, "tt");

  ASSERT_GT(files.size(), 1u);
  EXPECT_EQ(files.front().path, library);
  EXPECT_TRUE(std::any_of(files.begin(), files.end(), [](const ModelFile& file) {
    return file.path.size() >= 16 && file.path.compare(file.path.size() - 16, 16, "corners/tt.spice") == 0;
  }));
  for (const auto& file : files) EXPECT_EQ(file.sha256.size(), 64u) << file.path;

  std::string lines = model_hash_lines(files);
  EXPECT_EQ(lines.rfind("* sha256 " + files.front().sha256 + " " + library + "\n", 0), 0u);
  EXPECT_EQ(std::count(lines.begin(), lines.end(), '\n'), static_cast<long>(files.size()));
}

TEST(ModelFiles, MissingSectionThrows) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) GTEST_SKIP() << "PDK_ROOT is not set";
  EXPECT_THROW(model_files(std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice", "noprocess"),
               DeckError);
}

TEST(ModelFiles, MissingLibraryThrows) {
  EXPECT_THROW(model_files(cache_cases + "/absent.lib.spice", "tt"), DeckError);
}

TEST(Session, OneDeviceThread) {
  Session session;
  session.command("echo threads $num_threads");
  ASSERT_FALSE(session.output().empty());
  EXPECT_NE(session.output().back().find("threads 1"), std::string::npos) << session.output().back();
}
