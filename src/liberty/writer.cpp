#include "liberty/writer.h"

#include <cstdio>
#include <set>
#include <stdexcept>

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

}  // namespace

std::string header(const std::string& library, const LibertyHeader& kit, const Corner& corner, const std::string& made_by) {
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
  return out;
}

std::string cell(const Cell& cell, const nlohmann::json& characterised, double area_um2, const LibertyHeader& kit) {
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
    out += "    }\n";
  }
  out += "  }\n";
  return out;
}

std::string footer() { return "}\n"; }

}  // namespace opgate::liberty
