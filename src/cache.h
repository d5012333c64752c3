#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>

#include <nlohmann/json.hpp>

namespace opgate {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Results of finished runs under their deck key. Each entry keeps the expanded deck text;
// a hit whose stored text differs from the current one is an error, never a hit.
class Cache {
 public:
  explicit Cache(std::filesystem::path folder);

  std::optional<nlohmann::json> find(const std::string& key, const std::string& expanded_text) const;
  void store(const std::string& key, const std::string& expanded_text, const nlohmann::json& result) const;

  const std::filesystem::path& folder() const { return folder_; }

 private:
  std::filesystem::path entry(const std::string& key) const;
  std::filesystem::path folder_;
};

}  // namespace opgate
