#pragma once

#include <nlohmann/json.hpp>

#include <optional>
#include <stdexcept>
#include <string>

namespace urrail::spice {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// results stored under the sha256 of their rendered deck
class Cache {
 public:
  explicit Cache(std::string folder);

  static std::string key(const std::string& deck);

  std::optional<nlohmann::json> get(const std::string& key) const;
  void put(const std::string& key, const nlohmann::json& result) const;
  std::string path(const std::string& key) const;

 private:
  std::string folder_;
};

void write_atomic(const std::string& path, const std::string& text);

}
