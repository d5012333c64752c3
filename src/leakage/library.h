#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"
#include "files.h"
#include "leakage/kit_compare.h"

namespace opgate {

struct LeftOut {
  std::string cell;
  std::string reason;
  std::string rule;  // failed states, kit leakage median above 40%, kit timing median above 25%
};

struct LibraryBuild {
  std::vector<std::string> written;
  std::vector<LeftOut> left_out;
  std::vector<CellComparison> comparisons;
};

// Why the leakage rules leave the cell out at this corner (failed states, or at tt the kit
// median); empty when they keep it. The comparison is filled in at tt.
std::string leakage_verdict(const Context& context, const Cell& cell, const nlohmann::json& results,
                            const std::filesystem::path& kit_liberty_file, CellComparison* comparison = nullptr);

// Reads each cell's results, leaves out every cell with a failed state, a table that misses
// between grid points or, at tt, a kit median above the limit, and publishes one set under
// build/lib/CORNER: the merged opgate_CORNER.lib, its header, footer and cell fragments,
// left_out.json, kit_leakage.json and kit_timing.json.
LibraryBuild write_library(const Context& context, const std::vector<std::string>& cells, const std::string& made_by);

// The files of one library set by their path inside it (cells/fa_1.lib, opgate_tt.lib)
using LibrarySet = std::map<std::string, std::string>;

// Writes the set into a fresh folder .CORNER.PID under parent and swaps the relative link
// parent/CORNER to it with one rename, so readers see the previous set or the new one whole.
// The previous set is then removed. after_write runs after each file (a test hook).
void publish_set(const std::filesystem::path& parent, const std::string& corner, const LibrarySet& files,
                 const std::function<void(const std::string&)>& after_write = {});

// The figures of the leakage rows, over the cells of the written library.
std::map<std::string, double> leakage_figures(const Context& context, const std::filesystem::path& liberty_file,
                                              const std::filesystem::path& header_file);

}  // namespace opgate
