#include "leakage/kit_compare.h"

#include <cmath>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "figures.h"

namespace opgate {

CellComparison compare_with_kit(const Cell& cell, const nlohmann::json& characterised,
                                const std::map<std::string, double>& kit_leakage) {
  // Kit states keyed by our own when string, so that literal order does not matter
  std::map<std::string, double> kit;
  for (const auto& [when, watts] : kit_leakage) {
    if (when == "1") continue;
    auto ours = cell.when(cell.parse_when(when));
    if (!kit.emplace(ours, watts).second) throw std::runtime_error("kit gives state " + ours + " of " + cell.name + " twice");
  }

  CellComparison comparison;
  comparison.cell = cell.name;
  std::vector<double> errors;
  std::map<std::string, int> seen;
  for (const auto& state : characterised.at("states")) {
    StateComparison row;
    row.when = state.at("when").get<std::string>();
    if (seen[cell.when(cell.parse_when(row.when))]++) throw std::runtime_error("results give " + cell.name + " " + row.when + " twice");
    row.ours = state.at("power_w").get<double>();
    auto found = kit.find(row.when);
    if (found == kit.end()) throw std::runtime_error("kit Liberty has no leakage_power for " + cell.name + " " + row.when);
    row.kit = found->second;
    row.error_pct = (row.ours - row.kit) / row.kit * 100;
    if (!std::isfinite(row.error_pct)) throw std::runtime_error("kit leakage of " + cell.name + " " + row.when + " is zero");
    errors.push_back(std::abs(row.error_pct));
    comparison.states.push_back(row);
  }
  if (comparison.states.size() != kit.size())
    throw std::runtime_error("kit gives " + std::to_string(kit.size()) + " states of " + cell.name + ", we have " +
                             std::to_string(comparison.states.size()));
  comparison.median_abs_error_pct = median(errors);
  return comparison;
}

}  // namespace opgate
