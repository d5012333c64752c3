#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"
#include "kit_compare.h"

namespace opgate {

struct LeftOut {
  std::string cell;
  std::string reason;
};

struct LibraryBuild {
  std::vector<std::string> written;
  std::vector<LeftOut> left_out;
  std::vector<CellComparison> comparisons;
};

// A results file of opgate characterise or timing; throws naming the file.
nlohmann::json read_results(const std::filesystem::path& path);

// Why the leakage rules leave the cell out at this corner (failed states, or at tt the kit
// median); empty when they keep it. The comparison is filled in at tt.
std::string leakage_verdict(const Context& context, const Cell& cell, const nlohmann::json& results,
                            const std::filesystem::path& kit_liberty_file, CellComparison* comparison = nullptr);

// Reads each cell's results, leaves out every cell with a failed state, a table that misses
// between grid points or, at tt, a kit median above the limit, and writes the fragments that make merges into
// build/lib/CORNER/opgate_CORNER.lib, with left_out.json beside them.
LibraryBuild write_library(const Context& context, const std::vector<std::string>& cells, const std::string& made_by);

// The figures of the leakage rows, over the cells of the written library.
std::map<std::string, double> leakage_figures(const Context& context, const std::filesystem::path& liberty_file,
                                              const std::filesystem::path& header_file);

}  // namespace opgate
