#pragma once

#include <filesystem>
#include <string>

namespace opgate {

// Writes beside the target and renames, so a reader never sees half a file and a failed
// or interrupted write leaves the old one. Throws naming the file it could not write.
void replace_file(const std::filesystem::path& path, const std::string& text);

}  // namespace opgate
