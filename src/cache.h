#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>

#include <nlohmann/json_fwd.hpp>

namespace opgate {

struct CacheError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Results of finished runs under their deck key. Each entry keeps the deck's stored text (its
// includes named, not expanded; see expand_deck) and the SHA-256 of its result. A hit whose
// stored text differs from the current one, or whose result fails its checksum, is an error
// that names the entry, never a hit.
class Cache {
 public:
  explicit Cache(std::filesystem::path folder);

  std::optional<nlohmann::json> find(const std::string& key, const std::string& stored_text) const;
  void store(const std::string& key, const std::string& stored_text, const nlohmann::json& result) const;

  // Holds an exclusive flock on the key while a run fills its entry, so a second process
  // asking for the same key waits and then reads the entry instead of simulating again.
  class Lock {
   public:
    Lock(const Cache& cache, const std::string& key);
    ~Lock();
    Lock(const Lock&) = delete;
    Lock& operator=(const Lock&) = delete;

   private:
    int fd_ = -1;
  };

  std::filesystem::path entry(const std::string& key) const;
  const std::filesystem::path& folder() const { return folder_; }

 private:
  std::filesystem::path folder_;
};

// The first line where two texts differ, as "line N (stored "...", now "...")", each side cut
// short around the first character that differs.
std::string first_difference(const std::string& stored, const std::string& current);

}  // namespace opgate
