#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "catalog.h"

namespace opgate {

inline constexpr double kit_median_limit_pct = 40;
// signoff's reference bounds on the median delay and slew error: 25% for a library from the
// kit's plain netlists, 10% for one from extracted layout
inline constexpr double kit_timing_median_limit_pct = 25;
inline constexpr double kit_timing_median_limit_extracted_pct = 10;

struct StateComparison {
  std::string when;
  double ours = 0;  // W
  double kit = 0;   // W
  double error_pct = 0;  // (ours - kit) / kit
};

struct CellComparison {
  std::string cell;
  std::vector<StateComparison> states;
  double median_abs_error_pct = 0;
  bool kept() const { return median_abs_error_pct <= kit_median_limit_pct; }
};

// Every characterised state against the kit's leakage_power of the same input state.
// Throws when the kit lacks a state or gives one twice.
CellComparison compare_with_kit(const Cell& cell, const nlohmann::json& characterised,
                                const std::map<std::string, double>& kit_leakage);

}  // namespace opgate
