#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "context.h"

namespace opgate {

inline constexpr double replay_limit_pct = 5;

struct ReplayRow {
  std::string cell, when;
  double liberty = 0;  // W, as the file states it
  double fresh = 0;    // W, from the new operating point
  double error_pct = 0;
};

// Every leakage_power group of a written Liberty against a fresh operating point of its
// when state, in a session of its own. header_file replaces our model lines when given
// (signoff's $SIGNOFF_HEADER).
// A model header must be a readable, non-empty text file without control characters.
void check_header_file(const std::filesystem::path& path);

std::vector<ReplayRow> replay_leakage(const Context& context, const std::filesystem::path& liberty_file,
                                      const std::filesystem::path& header_file = {});

}  // namespace opgate
