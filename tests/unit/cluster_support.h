#pragma once

#include <filesystem>
#include <string>

#include <nlohmann/json.hpp>

#include "catalog.h"
#include "context.h"
#include "cluster/netlist.h"

namespace opgate::test {

inline const std::filesystem::path cluster_cases = std::filesystem::path(OPGATE_TEST_CASES) / "cluster";
inline const std::string kit_prefix = "sky130_fd_sc_hd__";

inline const Catalog& catalog() {
  static const Catalog catalog = read_catalog(std::filesystem::path(OPGATE_SOURCE_DIR) / "cells" / "catalog.toml");
  return catalog;
}

// The tt corner of the project, its kit and catalog checked
inline const Context& tt_context() {
  static const Context context = make_context(OPGATE_SOURCE_DIR, "sky130hd", "tt");
  return context;
}

// The committed mapping of mult8 (tests/cases/cluster/README.md)
inline const cluster::Netlist& mult8() {
  static const cluster::Netlist netlist = cluster::read_mapped(cluster_cases / "mult8.json", "mult8", catalog(), kit_prefix);
  return netlist;
}

}  // namespace opgate::test
