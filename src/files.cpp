#include "files.h"

#include <fcntl.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

#include <nlohmann/json.hpp>

#include "deck.h"

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

void replace_file(const fs::path& path, const std::string& text) {
  std::error_code made;
  fs::create_directories(path.parent_path(), made);
  if (made) throw std::runtime_error("cannot make folder " + path.parent_path().string() + ": " + made.message());
  auto temporary = path;
  temporary += ".tmp." + std::to_string(::getpid());

  // POSIX calls rather than a stream, so the message can give errno's reason
  const int file = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0666);
  if (file < 0) throw std::runtime_error("cannot write " + temporary.string() + ": " + std::strerror(errno));
  int failure = 0;
  for (size_t done = 0; done < text.size() && !failure;) {
    const ssize_t written = ::write(file, text.data() + done, text.size() - done);
    if (written > 0) done += static_cast<size_t>(written);
    else if (written == 0) failure = EIO;
    else if (errno != EINTR) failure = errno;
  }
  if (::close(file) != 0 && !failure) failure = errno;
  if (failure) {
    fs::remove(temporary, made);
    throw std::runtime_error("cannot write " + temporary.string() + ": " + std::strerror(failure));
  }

  std::error_code renamed;
  fs::rename(temporary, path, renamed);
  if (renamed) {
    fs::remove(temporary, made);
    throw std::runtime_error("cannot rename " + temporary.string() + " to " + path.filename().string() + ": " + renamed.message());
  }
}

namespace {

const std::string zero_digits(64, '0');

// Where the 64 digits of the checksum start in the text, or npos when the member is missing,
// repeated or malformed. Strings inside the results escape their quotes, so the quoted name
// can only be a member name.
size_t checksum_digits(const std::string& text) {
  const std::string name = std::string("\"") + checksum_member + "\"";
  const size_t found = text.find(name);
  if (found == std::string::npos || text.find(name, found + 1) != std::string::npos) return std::string::npos;
  size_t at = found + name.size();
  auto skip_space = [&] {
    while (at < text.size() && (text[at] == ' ' || text[at] == '\n' || text[at] == '\t' || text[at] == '\r')) ++at;
  };
  skip_space();
  if (at >= text.size() || text[at] != ':') return std::string::npos;
  ++at;
  skip_space();
  if (at + 66 > text.size() || text[at] != '"' || text[at + 65] != '"') return std::string::npos;
  if (text.substr(at + 1, 64).find_first_not_of("0123456789abcdef") != std::string::npos) return std::string::npos;
  return at + 1;
}

}  // namespace

std::string stamped_results(const json& results) {
  if (!results.is_object()) throw std::invalid_argument("a results file holds a JSON object");
  json copy = results;
  copy[checksum_member] = zero_digits;
  std::string text = copy.dump(1) + "\n";
  const size_t digits = checksum_digits(text);
  if (digits == std::string::npos) throw std::invalid_argument(std::string("results hold a nested ") + checksum_member);
  text.replace(digits, 64, sha256_hex(text));
  return text;
}

std::string read_text_file(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_results(const fs::path& path, const json& results) { replace_file(path, stamped_results(results)); }

json read_results(const fs::path& path, const std::string& remedy) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ResultsError("cannot read " + path.lexically_normal().string() + "; " + remedy + " writes it");
  std::stringstream buffer;
  buffer << in.rdbuf();
  const std::string text = buffer.str();

  std::string problem;
  const size_t digits = checksum_digits(text);
  if (digits != std::string::npos) {
    std::string zeroed = text;
    zeroed.replace(digits, 64, zero_digits);
    if (sha256_hex(zeroed) != text.substr(digits, 64)) problem = "fails its checksum (edited or cut short)";
  }
  json results = json::parse(text, nullptr, false);
  if (problem.empty() && results.is_discarded()) problem = "is cut short or is not JSON";
  if (problem.empty() && !results.is_object()) problem = "is not a JSON object";
  if (problem.empty() && digits == std::string::npos) problem = std::string("has no ") + checksum_member + " (written by hand or by an older opgate)";
  if (problem.empty()) {
    results.erase(checksum_member);
    return results;
  }

  // Moved aside, so make sees the target missing and makes it again.
  auto refused = path;
  refused += ".refused";
  std::error_code error;
  fs::rename(path, refused, error);
  const std::string where = error ? " It could not be moved aside (" + error.message() + "); remove it and run " :
                                    " It was moved to " + refused.filename().string() + "; run ";
  throw ResultsError("refused results " + path.lexically_normal().string() + ": it " + problem + "." + where + remedy + " to make it again");
}

}  // namespace opgate
