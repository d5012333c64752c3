#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"
#include "paths/sta.h"

namespace opgate::paths {

// The stimulus of every pair: the toggling input's table slew (20% to 80%, set_input_transition)
// and the load on the named output (set_load)
inline constexpr double input_slew = 0.1e-9;  // s
inline constexpr double output_load = 5e-15;  // F

// The toggling input's 0 to 100% ramp for input_slew, from the slew thresholds of the Liberty.
// Throws for a Liberty whose delay thresholds are not 50%, which the transient measures.
double input_ramp(const std::filesystem::path& liberty);

// The transient's window after the ramp, from OpenSTA's slower edge of a pair (path_window)
double transient_window(const std::map<std::string, StaPath>& edges);

// A delay from OpenSTA against the transient's
struct PathError {
  std::string label;
  double sta = 0;    // s
  double spice = 0;  // s
  double error() const;  // |sta - spice| / spice; infinite when spice is not positive
};

// The entry with the largest error; the first of equal ones. Throws for none.
std::size_t worst_error(const std::vector<PathError>& entries);

// Every pair of the paths file through the mapped netlist: the sensitised path, OpenSTA's delay
// of both edges on the context's merged Liberty and the mapped Verilog beside the JSON, and the
// transient of the same pair, stage by stage, as build/cluster/VIEW/CORNER/TOP_paths.json holds
// it. Every pair is sensitised and timed by OpenSTA before any transient runs; a pair that fails
// there throws. A failed transient is listed in "failed" and gives no figure.
nlohmann::json paths_bench(const Context& context, const std::filesystem::path& pairs_file, const std::filesystem::path& netlist_file,
                           const std::string& top, int jobs);

}  // namespace opgate::paths
