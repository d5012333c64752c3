#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace opgate {

// The program's path: as given when it holds a slash, else the first executable file of that
// name on PATH; empty when there is none.
std::filesystem::path find_program(const std::string& program);

// Runs arguments[0] (a path) in folder with stdin from /dev/null and stdout and stderr into log,
// the environment extended by environment. Returns its exit status, 128 + the signal when killed.
int run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder, const std::filesystem::path& log,
                const std::vector<std::pair<std::string, std::string>>& environment = {});

}  // namespace opgate
