#include "cluster/census.h"

#include <algorithm>

#include <cmath>
#include <optional>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "leakage/fit.h"
#include "kit.h"
#include "liberty/parser.h"
#include "leakage/library.h"

namespace opgate::cluster {

namespace {

using nlohmann::json;

const json& cell_results(const std::map<std::string, json>& results, const std::string& cell) {
  auto found = results.find(cell);
  if (found == results.end()) throw std::runtime_error("no characterisation results for cell " + cell);
  return found->second;
}

double our_pin_capacitance(const json& results, const std::string& cell, const std::string& pin) {
  if (!results.contains("pins") || !results["pins"].is_array())
    throw std::runtime_error("results of " + cell + " have no pins");
  for (const auto& entry : results["pins"])
    if (entry.value("pin", "") == pin) {
      if (!entry.contains("capacitance") || !entry["capacitance"].is_number())
        throw std::runtime_error("results of " + cell + " give no capacitance for pin " + pin);
      return entry["capacitance"].get<double>();
    }
  throw std::runtime_error("results of " + cell + " have no pin " + pin);
}

}  // namespace

std::vector<CensusRow> census(const Netlist& netlist, const Evaluation& evaluation, const Catalog& catalog) {
  if (evaluation.whens.size() != netlist.instances.size())
    throw std::runtime_error("evaluation holds " + std::to_string(evaluation.whens.size()) + " states for " +
                             std::to_string(netlist.instances.size()) + " instances of " + netlist.top);

  std::map<std::pair<std::string, std::string>, int> counts;
  for (std::size_t i = 0; i < netlist.instances.size(); ++i) ++counts[{netlist.instances[i].cell, evaluation.whens[i]}];

  std::vector<CensusRow> rows;
  std::size_t placed = 0;
  for (const auto& cell : catalog.cells)
    for (const auto& state : cell.states()) {
      auto found = counts.find({cell.name, cell.when(state)});
      if (found == counts.end()) continue;
      rows.push_back({cell.name, found->first.second, found->second});
      ++placed;
    }
  if (placed != counts.size()) throw std::runtime_error("census of " + netlist.top + " holds a state that the catalog does not list");
  return rows;
}

std::map<std::string, json> read_cell_results(const std::filesystem::path& folder, const Netlist& netlist) {
  std::map<std::string, json> results;
  for (const auto& instance : netlist.instances)
    if (!results.count(instance.cell)) results[instance.cell] = read_results(folder / (instance.cell + ".json"));
  return results;
}

double state_current(const std::map<std::string, json>& results, const std::string& cell, const std::string& when,
                     double volts, double vdd) {
  const json& found = cell_results(results, cell);
  const std::string label = "state " + when + " of " + cell;

  if (!found.contains("vdd") || !found["vdd"].is_number()) throw std::runtime_error("results of " + cell + " give no vdd");
  const double made_at = found["vdd"].get<double>();
  if (std::abs(made_at - vdd) > 1e-9 * vdd)
    throw std::runtime_error("results of " + cell + " were made at vdd " + std::to_string(made_at) + " V, not " + std::to_string(vdd) + " V");

  // The fits are trained from 0 to vdd only.
  if (!(volts >= -1e-12 && volts <= vdd * (1 + 1e-12)))
    throw std::runtime_error(label + ": " + std::to_string(volts) + " V lies outside the fitted range 0 to " + std::to_string(vdd) + " V");

  if (!found.contains("states") || !found["states"].is_array()) throw std::runtime_error("results of " + cell + " have no states");
  for (const auto& state : found["states"]) {
    if (state.value("when", "") != when) continue;
    if (!state.contains("fit") || state["fit"].is_null()) throw std::runtime_error(label + " has no fit");
    ChebyshevFit fit;
    fit.vdd = made_at;
    try {
      fit.coefficients = state["fit"].at("chebyshev").get<std::vector<double>>();
    } catch (const json::exception& error) {
      throw std::runtime_error(label + ": unreadable fit: " + error.what());
    }
    return fit(volts);
  }
  throw std::runtime_error("results of " + cell + " have no " + label);
}

double summed_current(const std::vector<CensusRow>& rows, const std::map<std::string, json>& results, double volts, double vdd) {
  double sum = 0;
  for (const auto& row : rows) sum += row.count * state_current(results, row.cell, row.when, volts, vdd);
  return sum;
}

std::map<std::string, std::map<std::string, double>> read_kit_pin_capacitance(const std::filesystem::path& liberty,
                                                                             const std::vector<std::string>& cells,
                                                                             const Catalog& catalog,
                                                                             const std::string& cell_prefix) {
  const liberty::Group library = liberty::parse_file(liberty);
  const std::string source = liberty.string();

  LibertyHeader units;
  const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit || !load_unit->complex || load_unit->values.size() != 2)
    throw std::runtime_error(source + " has no capacitive_load_unit (number, unit)");
  try {
    units.capacitive_load_unit = {std::stod(load_unit->values[0]), load_unit->values[1]};
  } catch (const std::exception&) {
    throw std::runtime_error(source + ": capacitive_load_unit scale '" + load_unit->values[0] + "' is not a number");
  }
  const double farads = units.capacitance_unit_farads();

  std::map<std::string, std::map<std::string, double>> capacitance;
  for (const auto& name : cells) {
    const liberty::Group* group = library.child("cell", cell_prefix + name);
    if (!group) throw std::runtime_error(source + " has no cell " + cell_prefix + name);
    for (const auto* input : catalog.cell(name).inputs()) {
      const liberty::Group* pin = group->child("pin", input->name);
      const auto value = pin ? pin->number("capacitance") : std::nullopt;
      if (!value) throw std::runtime_error(source + ": cell " + cell_prefix + name + " gives no capacitance for pin " + input->name);
      capacitance[name][input->name] = *value * farads;
    }
  }
  return capacitance;
}

LoadCapacitance load_capacitance(const Netlist& netlist, const Catalog& catalog, const std::map<std::string, json>& results,
                                 const std::map<std::string, std::map<std::string, double>>& kit) {
  std::map<std::string, int> instances;
  for (const auto& instance : netlist.instances) ++instances[instance.cell];

  LoadCapacitance load;
  for (const auto& cell : catalog.cells) {
    auto used = instances.find(cell.name);
    if (used == instances.end()) continue;
    const json& ours = cell_results(results, cell.name);
    auto theirs = kit.find(cell.name);
    if (theirs == kit.end()) throw std::runtime_error("no kit pin capacitance for cell " + cell.name);

    for (const auto* input : cell.inputs()) {
      auto kit_pin = theirs->second.find(input->name);
      if (kit_pin == theirs->second.end()) throw std::runtime_error("no kit capacitance for pin " + input->name + " of " + cell.name);
      PinLoad pin{cell.name, input->name, used->second, our_pin_capacitance(ours, cell.name, input->name), kit_pin->second};
      load.ours += pin.instances * pin.ours;
      load.kit += pin.instances * pin.kit;
      load.pins.push_back(pin);
    }
  }
  return load;
}

LoadCapacitance cluster_load(const Context& context, const Netlist& netlist, const std::map<std::string, json>& results) {
  std::vector<std::string> used;
  for (const auto& instance : netlist.instances)
    if (std::find(used.begin(), used.end(), instance.cell) == used.end()) used.push_back(instance.cell);
  const auto kit = read_kit_pin_capacitance(kit_liberty(context.kit, context.corner), used, context.catalog, context.kit.cell_prefix);
  return load_capacitance(netlist, context.catalog, results, kit);
}

}  // namespace opgate::cluster
