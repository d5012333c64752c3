#pragma once

#include <string>

#include <nlohmann/json.hpp>

#include "catalog.h"
#include "kit.h"

namespace opgate::liberty {

// The library group's opening: units, thresholds, voltages and operating conditions
// taken from the kit's header of the corner. made_by is the first line's command.
std::string header(const std::string& library, const LibertyHeader& kit, const Corner& corner, const std::string& made_by);

// One cell group from its characterisation results.
std::string cell(const Cell& cell, const nlohmann::json& characterised, double area_um2, const LibertyHeader& kit);

std::string footer();

}  // namespace opgate::liberty
