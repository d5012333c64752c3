#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cluster/netlist.h"
#include "context.h"
#include "wakeup/switched.h"
#include "wakeup/switches.h"

namespace opgate::cluster {

// The fields that open the switch and wakeup results: what ran, on which netlist, corner, view
// and scope, and with which options
nlohmann::json bench_header(const Context& context, const std::filesystem::path& netlist_file, const std::string& top,
                            const std::string& scope);

// The vectors of the switch and wakeup runs: the CI sample or the three fixed vectors
std::vector<std::string> switch_vectors(const std::string& scope);

// What the switch and wakeup benches read before any deck runs: the switch list, checked whole
// against the bins, the switches of the scope, the netlist, its cell results and each vector's census
struct BenchInputs {
  switches::SwitchList list;
  std::vector<switches::Switch> chosen;
  Netlist netlist;
  std::map<std::string, nlohmann::json> results;
  std::vector<VectorCase> cases;
};
BenchInputs read_bench_inputs(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                              const std::string& top, const std::string& scope, const std::vector<std::string>& vectors);

// The switches of the scope behind mult8 (or another mapped netlist): the switch table of every
// listed switch, then for each switch of the scope and each vector the modelled r1 and the
// operating point at two tolerances, as build/cluster/VIEW/CORNER/TOP_switches.json holds it.
// The switch list, netlist and vectors are checked before any deck runs, and the table is
// written to build/char/CORNER/switches.json, scope release, after the last deck. A point whose
// drop moved by 1% or more between the tolerances is listed under failed.
nlohmann::json switch_bench(const Context& context, const std::filesystem::path& switch_list, const std::filesystem::path& netlist_file,
                            const std::string& top, const std::string& scope, const std::vector<std::string>& vectors, int jobs);

}  // namespace opgate::cluster
