#include "deck.h"

#include <openssl/evp.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>
#include <vector>

namespace opgate {

namespace fs = std::filesystem;

std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields) {
  std::string out;
  std::set<std::string> used;
  for (size_t at = 0; at < template_text.size();) {
    char c = template_text[at];
    if (c == '{' && at + 1 < template_text.size() && template_text[at + 1] == '{') {
      out += '{';
      at += 2;
    } else if (c == '}' && at + 1 < template_text.size() && template_text[at + 1] == '}') {
      out += '}';
      at += 2;
    } else if (c == '{') {
      auto end = template_text.find('}', at);
      if (end == std::string::npos) throw DeckError("unclosed field in deck template");
      std::string name = template_text.substr(at + 1, end - at - 1);
      auto found = fields.find(name);
      if (found == fields.end()) throw DeckError("deck template field {" + name + "} has no value");
      out += found->second;
      used.insert(name);
      at = end + 1;
    } else if (c == '}') {
      throw DeckError("stray } in deck template");
    } else {
      out += c;
      ++at;
    }
  }
  for (const auto& [name, value] : fields)
    if (!used.count(name)) throw DeckError("value for {" + name + "} is not used by the deck template");
  return out;
}

std::string render_file(const fs::path& template_path, const std::map<std::string, std::string>& fields) {
  std::ifstream in(template_path);
  if (!in) throw DeckError("cannot read deck template " + template_path.string());
  std::stringstream text;
  text << in.rdbuf();
  return render(text.str(), fields);
}

namespace {

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw DeckError("cannot read included file " + path.string());
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Words of a line; a quoted word may hold spaces.
std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> out;
  for (size_t at = 0; at < line.size();) {
    if (std::isspace(static_cast<unsigned char>(line[at]))) {
      ++at;
    } else if (line[at] == '"' || line[at] == '\'') {
      auto end = line.find(line[at], at + 1);
      if (end == std::string::npos) throw DeckError("unclosed quote in: " + line);
      out.push_back(line.substr(at + 1, end - at - 1));
      at = end + 1;
    } else {
      auto end = at;
      while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
      out.push_back(line.substr(at, end - at));
      at = end;
    }
  }
  return out;
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string expand(const std::string& text, const fs::path& base, int depth, std::string* stored = nullptr);

// Lower-case first word; only include and section lines are split further, because
// model files carry quoted expressions across continuation lines.
std::string first_word(const std::string& line) {
  auto start = line.find_first_not_of(" \t");
  if (start == std::string::npos) return {};
  auto end = line.find_first_of(" \t", start);
  return lower(line.substr(start, end == std::string::npos ? std::string::npos : end - start));
}

// Lines of one .lib section, from ".lib name" to ".endl"
std::string section(const fs::path& file, const std::string& name, int depth) {
  std::istringstream lines(read_text(file));
  std::string line, body;
  bool inside = false, found = false;
  while (std::getline(lines, line)) {
    auto head = first_word(line);
    auto parts = head == ".lib" || head == ".endl" ? words(line) : std::vector<std::string>{};
    if (!inside && head == ".lib" && parts.size() == 2 && lower(parts[1]) == lower(name)) {
      inside = found = true;
      continue;
    }
    if (inside && head == ".endl") {
      inside = false;
      continue;
    }
    if (inside) body += line + "\n";
  }
  if (!found) throw DeckError("no section " + name + " in " + file.string());
  return expand(body, file.parent_path(), depth + 1);
}

// stored, where given, takes the same lines with each include named instead of expanded
std::string expand(const std::string& text, const fs::path& base, int depth, std::string* stored) {
  if (depth > 20) throw DeckError("includes nested deeper than 20");
  std::istringstream lines(text);
  std::string line, out;
  while (std::getline(lines, line)) {
    auto head = first_word(line);
    auto parts = head == ".include" || head == ".inc" || head == ".lib" ? words(line) : std::vector<std::string>{};
    const bool include = (head == ".include" || head == ".inc") && parts.size() == 2;
    const bool library = head == ".lib" && parts.size() == 3;
    if (!include && !library) {
      out += line + "\n";
      if (stored) *stored += line + "\n";
      continue;
    }

    fs::path file = fs::path(parts[1]).is_absolute() ? fs::path(parts[1]) : base / parts[1];
    const std::string body = include ? expand(read_text(file), file.parent_path(), depth + 1) : section(file, parts[2], depth);
    out += "* begin " + line + "\n" + body + "* end " + line + "\n";
    if (stored)
      *stored += "* include " + fs::absolute(file).lexically_normal().string() + (library ? " section " + parts[2] : "") +
                 " sha256 " + sha256_hex(body) + "\n";
  }
  return out;
}

}  // namespace

ExpandedDeck expand_deck(const std::string& text, const fs::path& base) {
  ExpandedDeck deck;
  deck.text = expand(text, base, 0, &deck.stored);
  return deck;
}

std::string expand_includes(const std::string& text, const fs::path& base) { return expand(text, base, 0); }

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
    throw DeckError("SHA-256 failed");
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int k = 0; k < length; ++k) {
    out += hex[digest[k] >> 4];
    out += hex[digest[k] & 15];
  }
  return out;
}

std::string cache_key(const std::string& expanded_text, const std::string& simulator_version) {
  return sha256_hex(expanded_text + "\n* simulator " + simulator_version + "\n");
}

double spice_number(const std::string& text) {
  const char* start = text.c_str();
  char* end = nullptr;
  const double value = std::strtod(start, &end);
  if (end == start || !std::isfinite(value)) throw std::runtime_error("not a number: '" + text + "'");
  std::string suffix(end);
  for (auto& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  static const std::vector<std::pair<std::string, double>> scales = {
      {"", 1}, {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
  for (const auto& [name, scale] : scales)
    if (suffix == name) return value * scale;
  throw std::runtime_error("not a number: '" + text + "'");
}

}  // namespace opgate
