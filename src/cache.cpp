#include "cache.h"

#include <unistd.h>

#include <fstream>
#include <sstream>

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

Cache::Cache(fs::path folder) : folder_(std::move(folder)) {}

fs::path Cache::entry(const std::string& key) const {
  if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
    throw CacheError("malformed cache key '" + key + "'");
  return folder_ / key.substr(0, 2) / (key + ".json");
}

std::optional<json> Cache::find(const std::string& key, const std::string& expanded_text) const {
  auto path = entry(key);
  std::ifstream in(path);
  if (!in) return std::nullopt;

  json stored;
  try {
    in >> stored;
  } catch (const std::exception& error) {
    throw CacheError("unreadable cache entry " + path.string() + ": " + error.what());
  }
  if (!stored.contains("deck") || !stored.contains("result"))
    throw CacheError("cache entry " + path.string() + " lacks its deck or result");
  if (stored["deck"].get<std::string>() != expanded_text)
    throw CacheError("cache entry " + path.string() + " was made from other deck text under the same key");
  return stored["result"];
}

void Cache::store(const std::string& key, const std::string& expanded_text, const json& result) const {
  auto path = entry(key);
  fs::create_directories(path.parent_path());

  // Write beside the entry and rename, so that a parallel worker never reads half an entry.
  auto temporary = path;
  temporary += ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(temporary);
    out << json{{"deck", expanded_text}, {"result", result}}.dump();
    if (!out) throw CacheError("cannot write cache entry " + temporary.string());
  }
  fs::rename(temporary, path);
}

}  // namespace opgate
