#pragma once

#include <set>
#include <string>
#include <utility>

#include <nlohmann/json_fwd.hpp>

#include "catalog.h"
#include "kit.h"

namespace opgate::liberty {

// The library group's opening: units, thresholds, voltages and operating conditions
// taken from the kit's header of the corner. made_by is the first line's command.
// Each size in table_sizes (slews by loads) gets a lu_table_template named by table_template.
std::string header(const std::string& library, const LibertyHeader& kit, const Corner& corner, const std::string& made_by,
                   const std::set<std::pair<size_t, size_t>>& table_sizes = {});

std::string table_template(size_t slews, size_t loads);  // "opgate_nldm_7x7"

// One cell group from its characterisation results and, when given, its timing
// (build/char/CORNER/CELL.timing.json, SI units).
std::string cell(const Cell& cell, const nlohmann::json& characterised, double area_um2, const LibertyHeader& kit,
                 const nlohmann::json* timing = nullptr);

std::string footer();

}  // namespace opgate::liberty
