#include "spice/cache.hpp"

#include "spice/deck.hpp"
#include "spice/sha256.hpp"

#include <filesystem>
#include <fstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace urrail::spice {

void write_atomic(const std::string& path, const std::string& text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::string temporary = path + ".tmp" + std::to_string(getpid());
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << text;
    out.flush();
    if (!out) {
      fs::remove(temporary);
      throw std::runtime_error("cannot write " + temporary);
    }
  }
  fs::rename(temporary, target);
}

Cache::Cache(std::string folder) : folder_(std::move(folder)) {}

std::string Cache::key(const std::string& deck) { return sha256_hex(deck); }

std::string Cache::path(const std::string& key) const { return folder_ + "/" + key + ".json"; }

std::optional<nlohmann::json> Cache::get(const std::string& key) const {
  std::string file = path(key);
  if (!fs::exists(file)) return std::nullopt;
  std::string text = read_text_file(file);
  nlohmann::json entry;
  try {
    entry = nlohmann::json::parse(text);
  } catch (const nlohmann::json::exception& error) {
    throw CacheError("garbled cache entry " + file + ": " + error.what());
  }
  if (!entry.is_object() || entry.value("key", "") != key || !entry.contains("result"))
    throw CacheError("garbled cache entry " + file + ": key or result missing");
  return entry["result"];
}

void Cache::put(const std::string& key, const nlohmann::json& result) const {
  nlohmann::json entry = {{"key", key}, {"result", result}};
  write_atomic(path(key), entry.dump(1) + "\n");
}

}
