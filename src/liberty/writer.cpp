#include "liberty/writer.h"

#include <cstdio>
#include <set>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace opgate::liberty {

namespace {

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string in_quotes(const std::string& text) { return "\"" + text + "\""; }

// Attributes that Liberty writes as strings
bool string_valued(const std::string& name) {
  return name.find("_unit") != std::string::npos || name == "delay_model" || name == "default_operating_conditions";
}

std::string index(const std::vector<double>& points, double unit) {
  std::string text;
  for (double point : points) text += (text.empty() ? "" : ", ") + number(point / unit);
  return in_quotes(text);
}

std::string table(const std::string& name, const std::vector<double>& slews, const std::vector<double>& loads,
                  const nlohmann::json& values, double seconds, double farads) {
  if (values.size() != slews.size()) throw std::runtime_error(name + " table has " + std::to_string(values.size()) + " rows for " +
                                                               std::to_string(slews.size()) + " slews");
  std::string out = "        " + name + " (" + table_template(slews.size(), loads.size()) + ") {\n";
  out += "          index_1 (" + index(slews, seconds) + ");\n";
  out += "          index_2 (" + index(loads, farads) + ");\n";
  out += "          values (";
  for (size_t row = 0; row < values.size(); ++row) {
    const auto& entries = values[row];
    if (entries.size() != loads.size()) throw std::runtime_error(name + " table row has " + std::to_string(entries.size()) +
                                                                 " entries for " + std::to_string(loads.size()) + " loads");
    std::vector<double> converted;
    for (const auto& entry : entries) converted.push_back(entry.get<double>());
    out += (row ? ", \\\n                  " : "") + index(converted, seconds);
  }
  out += ");\n        }\n";
  return out;
}

}  // namespace

std::string table_template(size_t slews, size_t loads) { return "opgate_nldm_" + std::to_string(slews) + "x" + std::to_string(loads); }

std::string header(const std::string& library, const LibertyHeader& kit, const Corner& corner, const std::string& made_by,
                   const std::set<std::pair<size_t, size_t>>& table_sizes) {
  std::string out = "/* " + made_by + " */\n";
  out += "library (" + in_quotes(library) + ") {\n";
  out += "  /* header values from the kit's " + kit.library + " Liberty; every table below is our own */\n";
  out += "  technology (cmos);\n";
  for (const auto& [name, value] : kit.simple) {
    std::string written = value;
    if (name == "nom_voltage") written = number(corner.vdd);
    if (name == "nom_temperature") written = number(corner.temp);
    if (name == "default_operating_conditions") continue;
    out += "  " + name + " : " + (string_valued(name) ? in_quotes(written) : written) + ";\n";
  }
  out += "  capacitive_load_unit (" + number(kit.capacitive_load_unit.first) + ", " + kit.capacitive_load_unit.second + ");\n";
  for (const auto& [name, volts] : kit.voltage_map) {
    double written = volts;
    if (volts != 0) written = corner.vdd;  // every supply of the map sits at the corner's rail
    out += "  voltage_map (" + name + ", " + number(written) + ");\n";
  }

  const std::string conditions = corner.kit_library;
  out += "  operating_conditions (" + in_quotes(conditions) + ") {\n";
  for (const auto& [name, value] : kit.operating_conditions) {
    std::string written = value;
    if (name == "voltage") written = number(corner.vdd);
    if (name == "temperature") written = number(corner.temp);
    out += "    " + name + " : " + (name == "tree_type" ? in_quotes(written) : written) + ";\n";
  }
  out += "  }\n";
  out += "  default_operating_conditions : " + in_quotes(conditions) + ";\n";

  // every table gives its own indices
  for (const auto& [slews, loads] : table_sizes) {
    out += "  lu_table_template (" + table_template(slews, loads) + ") {\n";
    out += "    variable_1 : input_net_transition;\n";
    out += "    variable_2 : total_output_net_capacitance;\n";
    out += "  }\n";
  }
  return out;
}

namespace {

// max_capacitance and one timing group per arc of an output
std::string output_timing(const std::string& pin, const nlohmann::json& timing, const LibertyHeader& kit) {
  const double seconds = kit.time_unit_seconds(), farads = kit.capacitance_unit_farads();
  const auto slews = timing.at("slews").get<std::vector<double>>();
  const nlohmann::json* found = nullptr;
  for (const auto& output : timing.at("outputs"))
    if (output.at("pin") == pin) found = &output;
  if (!found) throw std::runtime_error("timing results of " + timing.at("cell").get<std::string>() + " lack output " + pin);
  const auto loads = found->at("loads").get<std::vector<double>>();

  std::string out = "      max_capacitance : " + number(found->at("max_capacitance").get<double>() / farads) + ";\n";
  size_t groups = 0;
  for (const auto& arc : timing.at("arcs")) {
    if (arc.at("output") != pin) continue;
    out += "      timing () {\n";
    out += "        related_pin : " + in_quotes(arc.at("related").get<std::string>()) + ";\n";
    out += "        timing_sense : " + arc.at("sense").get<std::string>() + ";\n";
    out += "        timing_type : combinational;\n";
    if (!arc.at("when").get<std::string>().empty()) out += "        when : " + in_quotes(arc.at("when").get<std::string>()) + ";\n";
    for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
      out += table(name, slews, loads, arc.at(name), seconds, farads);
    out += "      }\n";
    ++groups;
  }
  if (!groups) throw std::runtime_error("timing results give no arc to output " + pin);
  return out;
}

}  // namespace

std::string cell(const Cell& cell, const nlohmann::json& characterised, double area_um2, const LibertyHeader& kit,
                 const nlohmann::json* timing) {
  const double watts = kit.leakage_power_unit_watts();
  const double farads = kit.capacitance_unit_farads();
  const auto& states = characterised.at("states");
  if (states.size() != cell.states().size())
    throw std::runtime_error("results of " + cell.name + " hold " + std::to_string(states.size()) + " states, the cell has " +
                             std::to_string(cell.states().size()));

  std::set<std::string> whens;
  for (const auto& state : states) whens.insert(cell.when(cell.parse_when(state.at("when").get<std::string>())));
  if (whens.size() != states.size()) throw std::runtime_error("results of " + cell.name + " give a state twice");

  double sum = 0;
  for (const auto& state : states) sum += state.at("power_w").get<double>();

  std::string out = "  cell (" + in_quotes(characterised.at("kit_cell").get<std::string>()) + ") {\n";
  out += "    area : " + number(area_um2) + ";\n";
  out += "    cell_leakage_power : " + number(sum / states.size() / watts) + ";\n";

  // Supply pins
  out += "    pg_pin (\"VGND\") {\n      pg_type : primary_ground;\n      related_bias_pin : \"VNB\";\n      voltage_name : \"VGND\";\n    }\n";
  out += "    pg_pin (\"VNB\") {\n      pg_type : pwell;\n      physical_connection : device_layer;\n      voltage_name : \"VNB\";\n    }\n";
  out += "    pg_pin (\"VPB\") {\n      pg_type : nwell;\n      physical_connection : device_layer;\n      voltage_name : \"VPB\";\n    }\n";
  out += "    pg_pin (\"VPWR\") {\n      pg_type : primary_power;\n      related_bias_pin : \"VPB\";\n      voltage_name : \"VPWR\";\n    }\n";

  // One group per state: VPWR and VPB together, since both sit on the virtual rail
  for (const auto& state : states) {
    out += "    leakage_power () {\n";
    out += "      when : " + in_quotes(state.at("when").get<std::string>()) + ";\n";
    out += "      value : " + number(state.at("power_w").get<double>() / watts) + ";\n";
    out += "      related_pg_pin : \"VPWR\";\n";
    out += "    }\n";
  }

  for (const auto& pin : cell.pins) {
    if (pin.direction != "input" && pin.direction != "output") continue;
    out += "    pin (" + in_quotes(pin.name) + ") {\n";
    out += "      direction : " + pin.direction + ";\n";
    if (pin.direction == "output") {
      out += "      function : " + in_quotes(pin.function) + ";\n";
      if (!pin.three_state.empty()) out += "      three_state : " + in_quotes(pin.three_state) + ";\n";
    }
    if (pin.direction == "input" || !pin.three_state.empty()) {
      const nlohmann::json* found = nullptr;
      for (const auto& measured : characterised.at("pins"))
        if (measured.at("pin") == pin.name) found = &measured;
      if (!found) throw std::runtime_error("no capacitance measured for " + cell.name + "/" + pin.name);
      out += "      capacitance : " + number(found->at("capacitance").get<double>() / farads) + ";\n";
      out += "      rise_capacitance : " + number(found->at("rise_capacitance").get<double>() / farads) + ";\n";
      out += "      fall_capacitance : " + number(found->at("fall_capacitance").get<double>() / farads) + ";\n";
    }
    out += "      related_power_pin : \"VPWR\";\n";
    out += "      related_ground_pin : \"VGND\";\n";
    if (timing && pin.direction == "output") out += output_timing(pin.name, *timing, kit);
    out += "    }\n";
  }
  out += "  }\n";
  return out;
}

std::string footer() { return "}\n"; }

}  // namespace opgate::liberty
