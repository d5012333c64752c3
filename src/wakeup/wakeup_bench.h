#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"

namespace opgate::cluster {

// The paper's average errors, beside which the mean errors are reported
inline constexpr double paper_twu_error_pct = 21.1;
inline constexpr double paper_ewu_error_pct = 17.1;

// Wakeup of mult8 (or another mapped netlist) behind each switch of the scope, for each vector:
// the closed-form Twu and Ewu from Rlin, CL and the modelled r1, against a transient from a
// discharged cluster, as build/cluster/VIEW/CORNER/TOP_wakeup.json holds it. The direct r1
// comes from the operating points of the switch bench, through the cache. Throws naming every
// transient that failed or never reached 0.99 r1.
nlohmann::json wakeup_bench(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                            const std::string& top, const std::string& scope, const std::vector<std::string>& vectors, int jobs);

}  // namespace opgate::cluster
