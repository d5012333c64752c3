#include "cache.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "deck.h"
#include "files.h"
#include "ngspice/session.h"

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr const char* remedy = "; remove the file and run again";

std::string result_checksum(const json& result) { return sha256_hex(result.dump()); }

// Printable, short excerpt of one line for a message, showing column from
std::string excerpt(const std::string& line, size_t from = 0) {
  constexpr size_t longest = 32, before = 8;
  const size_t start = from + before < longest ? 0 : std::min(from - before, line.size());
  std::string out = start > 0 ? "..." : "";
  for (char c : line.substr(start, longest)) out += (c >= 0x20 && c < 0x7f) ? c : '?';
  if (line.size() > start + longest) out += "...";
  return out;
}

}  // namespace

std::string first_difference(const std::string& stored, const std::string& current) {
  std::istringstream a(stored), b(current);
  std::string line_a, line_b;
  for (size_t number = 1;; ++number) {
    bool more_a = static_cast<bool>(std::getline(a, line_a));
    bool more_b = static_cast<bool>(std::getline(b, line_b));
    if (!more_a && !more_b) return "a line ending";
    if (!more_a) line_a = "<end>";
    if (!more_b) line_b = "<end>";
    if (!more_a || !more_b || line_a != line_b) {
      // Include lines share a long path, so both sides start just before the first change.
      size_t from = 0;
      if (more_a && more_b)
        while (from < line_a.size() && from < line_b.size() && line_a[from] == line_b[from]) ++from;
      return "line " + std::to_string(number) + " (stored \"" + excerpt(line_a, from) + "\", now \"" + excerpt(line_b, from) + "\")";
    }
  }
}

Cache::Cache(fs::path folder) : folder_(std::move(folder)) {}

fs::path Cache::entry(const std::string& key) const {
  if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
    throw CacheError("malformed cache key '" + excerpt(key) + "'");
  return folder_ / key.substr(0, 2) / (key + ".json");
}

std::optional<json> Cache::find(const std::string& key, const std::string& stored_text) const {
  auto path = entry(key);
  std::ifstream in(path);
  if (!in) return std::nullopt;

  // A parse error's own text can quote the whole deck, so it is not passed on.
  json stored;
  try {
    in >> stored;
  } catch (const std::exception&) {
    throw CacheError("unreadable cache entry " + path.string() + " (cut short or garbled)" + remedy);
  }
  // Entries of the earlier format hold the expanded deck under "deck". Every older entry
  // has that form, so the whole folder goes.
  if (stored.is_object() && stored.contains("deck") && !stored.contains("stored_deck"))
    throw CacheError("cache entry " + path.string() + " is of the earlier format with the expanded deck; remove " +
                     folder_.string() + " and run again");
  if (!stored.is_object() || !stored.contains("stored_deck") || !stored.contains("result") || !stored.contains("result_sha256") ||
      !stored["stored_deck"].is_string() || !stored["result_sha256"].is_string())
    throw CacheError("cache entry " + path.string() + " lacks its deck, result or checksum" + remedy);
  if (stored["result_sha256"].get<std::string>() != result_checksum(stored["result"]))
    throw CacheError("corrupt cache entry " + path.string() + ": its result fails its checksum" + remedy);
  const auto& text = stored["stored_deck"].get_ref<const std::string&>();
  if (text != stored_text)
    throw CacheError("cache entry " + path.string() + " holds other deck text at " + first_difference(text, stored_text) + remedy);
  return stored["result"];
}

void Cache::store(const std::string& key, const std::string& stored_text, const json& result) const {
  try {
    replace_file(entry(key), json{{"stored_deck", stored_text}, {"result_sha256", result_checksum(result)}, {"result", result}}.dump());
  } catch (const std::runtime_error& error) {
    throw CacheError(error.what());
  }
}

Cache::Lock::Lock(const Cache& cache, const std::string& key) {
  const auto path = cache.folder() / "locks" / (key + ".lock");
  cache.entry(key);
  fs::create_directories(path.parent_path());
  fd_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (fd_ < 0) throw CacheError("cannot open lock " + path.string() + ": " + std::strerror(errno));
  while (::flock(fd_, LOCK_EX) != 0) {
    if (errno != EINTR) {
      ::close(fd_);
      throw CacheError("cannot lock " + path.string() + ": " + std::strerror(errno));
    }
    try {
      ngspice::check_interrupted();
    } catch (...) {
      ::close(fd_);
      throw;
    }
  }
}

Cache::Lock::~Lock() {
  if (fd_ >= 0) ::close(fd_);
}

}  // namespace opgate
