#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "catalog.h"
#include "cluster/netlist.h"
#include "context.h"

namespace opgate::cluster {

// Instances of one cell in one input state
struct CensusRow {
  std::string cell;
  std::string when;  // Cell::when
  int count = 0;
};

// Occupied states only, in catalog cell order and then in Cell::states order
std::vector<CensusRow> census(const Netlist& netlist, const Evaluation& evaluation, const Catalog& catalog);

// build/char/CORNER/CELL.json of every cell that the netlist uses, by cell name
std::map<std::string, nlohmann::json> read_cell_results(const std::filesystem::path& folder, const Netlist& netlist);

// Fitted rail current of one state at the rail voltage, in amperes, from the stored
// Chebyshev coefficients. Throws for a cell without results, an unknown state, a state
// without a fit, results made at another vdd, or a voltage outside 0 to vdd.
double state_current(const std::map<std::string, nlohmann::json>& results, const std::string& cell, const std::string& when,
                     double volts, double vdd);

// Census-weighted sum of the state currents
double summed_current(const std::vector<CensusRow>& rows, const std::map<std::string, nlohmann::json>& results, double volts,
                      double vdd);

// Capacitance of one input pin, ours from CELL.json and the kit's from its Liberty
struct PinLoad {
  std::string cell;
  std::string pin;
  int instances = 0;  // instances of the cell, each of which counts the pin once
  double ours = 0;    // F
  double kit = 0;     // F
};

// The switched load of the cluster: every input pin of every instance, tied pins included
struct LoadCapacitance {
  std::vector<PinLoad> pins;  // catalog cell order, then input order
  double ours = 0;            // F
  double kit = 0;             // F
};

// Input pin capacitance of the named catalog cells in a kit Liberty, farads by cell and pin
std::map<std::string, std::map<std::string, double>> read_kit_pin_capacitance(const std::filesystem::path& liberty,
                                                                             const std::vector<std::string>& cells,
                                                                             const Catalog& catalog,
                                                                             const std::string& cell_prefix);

LoadCapacitance load_capacitance(const Netlist& netlist, const Catalog& catalog,
                                 const std::map<std::string, nlohmann::json>& results,
                                 const std::map<std::string, std::map<std::string, double>>& kit);

// The load capacitance of the netlist with the kit's pin capacitance beside ours, read from the
// kit Liberty of the context's corner for the cells that the netlist uses
LoadCapacitance cluster_load(const Context& context, const Netlist& netlist, const std::map<std::string, nlohmann::json>& results);

}  // namespace opgate::cluster
