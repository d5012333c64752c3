#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include <nlohmann/json_fwd.hpp>

namespace opgate {

// Writes beside the target and renames, so a reader never sees half a file and a failed
// or interrupted write leaves the old one. Throws naming the file it could not write and the
// system's reason (Permission denied, No space left on device).
void replace_file(const std::filesystem::path& path, const std::string& text);

// The whole text of a file. Throws naming the file when it cannot be read.
std::string read_text_file(const std::filesystem::path& path);

struct ResultsError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A results file is a JSON object whose member content_sha256 holds the SHA-256 of the file's
// own bytes, taken with those 64 digits written as zeros.
inline constexpr const char* checksum_member = "content_sha256";

// The text of a results file for an object, with its checksum filled in.
std::string stamped_results(const nlohmann::json& results);

void write_results(const std::filesystem::path& path, const nlohmann::json& results);

// Reads a results file and checks it against its checksum; the object comes back without the
// checksum member. A file that cannot be parsed or fails its checksum is renamed to
// NAME.refused, so that make, which goes by timestamps, sees it missing and makes it again.
// The error names the file and the remedy, "run make lib" unless another command is given.
nlohmann::json read_results(const std::filesystem::path& path, const std::string& remedy = "make lib");

}  // namespace opgate
