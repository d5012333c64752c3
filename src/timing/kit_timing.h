#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "liberty/parser.h"
#include "timing/table.h"

namespace opgate::timing {

// One combinational timing group of a kit cell, in seconds and farads
struct KitArc {
  std::string output;
  std::string related;
  std::string when;   // "" when the group has none
  std::string sense;  // positive_unate, negative_unate or non_unate, "" when the group has none
  std::map<std::string, Table> tables;  // cell_rise, cell_fall, rise_transition, fall_transition, as present
};

// Timing groups of type combinational (or of no type) of one cell. Index arrays come from the
// table or else from its lu_table_template. Throws naming the file and cell when the file or
// cell is missing, a number is garbled or a table has the wrong shape.
std::vector<KitArc> read_kit_timing(const std::filesystem::path& liberty, const std::string& cell);

// The same on a library already parsed, so that one parse of the kit serves several cells.
// source names the file in errors.
std::vector<KitArc> read_kit_timing(const liberty::Group& library, const std::string& source, const std::string& cell);

struct PointError {
  std::string output;
  std::string related;
  std::string when;
  std::string table;
  double slew = 0;  // s
  double load = 0;  // F
  double ours = 0;  // s
  double kit = 0;   // s
  double error_pct = 0;  // 100 (ours - kit) / kit, signed
};

struct TimingComparison {
  std::string cell;
  std::vector<PointError> points;
  double median_abs_error_pct = 0;
};

// Every point of our tables against the kit's table of the same output, related pin and name,
// interpolated at our slew and load. Throws when no kit group, or more than one, fits an arc.
TimingComparison compare_timing_with_kit(const nlohmann::json& ours, const std::vector<KitArc>& kit);

}  // namespace opgate::timing
