#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

namespace opgate {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Fills every {name} of a template. A field without a value, or a value never used,
// is an error. {{ and }} stand for literal braces.
std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields);
std::string render_file(const std::filesystem::path& template_path, const std::map<std::string, std::string>& fields);

// The deck with every .include and .lib expanded in place, recursively. A .lib line with
// a file and a section takes that section's lines up to its .endl. Relative paths are
// taken from the including file's folder (base for the deck itself).
std::string expand_includes(const std::string& text, const std::filesystem::path& base);

// Both texts of a deck from one walk. The stored text, which a cache entry keeps, is the deck's
// own lines with each include line replaced by its absolute path, .lib section and the SHA-256
// of its expansion ("* include /pdk/models.lib section tt sha256 3fa9...").
struct ExpandedDeck {
  std::string text;
  std::string stored;
};
ExpandedDeck expand_deck(const std::string& text, const std::filesystem::path& base);

// SHA-256 in hex of the expanded text and the simulator's version string.
std::string cache_key(const std::string& expanded_text, const std::string& simulator_version);

std::string sha256_hex(const std::string& data);

// "650000u" -> 0.65, "0.00188f" -> 1.88e-18, "1meg" -> 1e6; throws for anything else
double spice_number(const std::string& text);

}  // namespace opgate
