#include "kit.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <system_error>

#include "liberty/parser.h"

namespace opgate {

namespace fs = std::filesystem;

namespace {

const char* const kHeaderSimple[] = {
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "delay_model",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
    "default_operating_conditions",
};

const char* const kHeaderNumeric[] = {
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
};

const char* const kOperatingConditions[] = {"voltage", "process", "temperature", "tree_type"};

std::optional<double> to_number(const std::string& text) {
  const char* begin = text.data();
  const char* end = begin + text.size();
  if (begin != end && *begin == '+') ++begin;
  double value = 0;
  auto [stop, error] = std::from_chars(begin, end, value);
  if (begin == end || error != std::errc() || stop != end || !std::isfinite(value)) return std::nullopt;
  return value;
}


double time_unit_seconds(const std::string& unit) {
  if (unit == "1ns") return 1e-9;
  if (unit == "1ps") return 1e-12;
  throw std::runtime_error("unsupported time_unit '" + unit + "'");
}

double capacitance_unit_farads(double scale, const std::string& unit) {
  if (scale == 1.0 && unit == "pf") return 1e-12;
  if (scale == 1.0 && unit == "ff") return 1e-15;
  std::ostringstream text;
  text << "unsupported capacitive_load_unit (" << scale << ", " << unit << ")";
  throw std::runtime_error(text.str());
}

bool is_cell_line(const std::string& line) {
  size_t pos = line.find_first_not_of(" \t");
  if (pos == std::string::npos || line.compare(pos, 4, "cell") != 0) return false;
  pos = line.find_first_not_of(" \t", pos + 4);
  return pos != std::string::npos && line[pos] == '(';
}

fs::path pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return root && *root ? fs::path(root) : fs::path("/opt/pdk");
}

void require_file(const std::string& kit, const fs::path& path, bool directory = false) {
  std::error_code error;
  bool present = directory ? fs::is_directory(path, error) : fs::is_regular_file(path, error);
  if (!present) throw std::runtime_error("kit " + kit + ": missing " + path.string());
}

}  // namespace

double power_unit_watts(const std::string& unit) {
  if (unit == "1W") return 1.0;
  if (unit == "1mW") return 1e-3;
  if (unit == "1uW") return 1e-6;
  if (unit == "1nW") return 1e-9;
  if (unit == "1pW") return 1e-12;
  throw std::runtime_error("unsupported leakage_power_unit '" + unit + "'");
}

Corner corner_by_name(const std::string& name) {
  if (name == "tt") return {"tt", "tt", 1.80, 25, "tt_025C_1v80"};
  if (name == "ss") return {"ss", "ss", 1.60, 100, "ss_100C_1v60"};
  if (name == "ff") return {"ff", "ff", 1.95, -40, "ff_n40C_1v95"};

  // The kit ships no sf or fs Liberty, so these corners take the tt header.
  if (name == "sf") return {"sf", "sf", 1.80, 25, "tt_025C_1v80"};
  if (name == "fs") return {"fs", "fs", 1.80, 25, "tt_025C_1v80"};
  throw std::runtime_error("unknown corner '" + name + "' (known: tt, ss, ff, sf, fs)");
}

Kit kit_by_name(const std::string& name) {
  if (name != "sky130hd") throw std::runtime_error("unknown kit '" + name + "' (known: sky130hd)");

  fs::path base = pdk_root() / "sky130A";
  fs::path library = base / "libs.ref" / "sky130_fd_sc_hd";
  Kit kit;
  kit.name = name;
  kit.models = base / "libs.tech" / "combined" / "sky130.lib.spice";
  kit.netlist = library / "spice" / "sky130_fd_sc_hd.spice";
  kit.lef = library / "lef" / "sky130_fd_sc_hd.lef";
  kit.liberty_dir = library / "lib";
  kit.mag_dir = library / "mag";
  kit.magicrc = base / "libs.tech" / "magic" / "sky130A.magicrc";
  kit.cell_prefix = "sky130_fd_sc_hd__";

  require_file(name, kit.models);
  require_file(name, kit.netlist);
  require_file(name, kit.lef);
  require_file(name, kit.liberty_dir, true);
  return kit;
}

fs::path kit_liberty(const Kit& kit, const Corner& corner) {
  return kit.liberty_dir / (kit.cell_prefix + corner.kit_library + ".lib");
}

std::string LibertyHeader::value(const std::string& name) const {
  for (const auto& [key, text] : simple) {
    if (key == name) return text;
  }
  throw std::runtime_error("Liberty header of " + library + " has no " + name);
}

double LibertyHeader::leakage_power_unit_watts() const { return power_unit_watts(value("leakage_power_unit")); }

double LibertyHeader::capacitance_unit_farads() const {
  return opgate::capacitance_unit_farads(capacitive_load_unit.first, capacitive_load_unit.second);
}

double LibertyHeader::time_unit_seconds() const { return opgate::time_unit_seconds(value("time_unit")); }

LibertyHeader read_liberty_header(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot open Liberty file " + path.string());

  // Cut the text at the first cell and close the library group ourselves, so the
  // 12 MB of cell tables are never read.
  std::string text;
  std::string line;
  bool cut = false;
  while (std::getline(in, line)) {
    if (is_cell_line(line)) {
      cut = true;
      break;
    }
    text += line;
    text += '\n';
  }
  if (cut) text += "}\n";

  const std::string source = path.string();
  liberty::Group library = liberty::parse(text, source + " (header)");
  if (library.type != "library" || library.args.size() != 1)
    throw std::runtime_error(source + ": top group is " + library.type + ", not library (NAME)");

  LibertyHeader header;
  header.library = library.args.front();

  // Simple attributes
  std::string missing;
  auto note_missing = [&missing](const std::string& what) { missing += (missing.empty() ? "" : ", ") + what; };
  auto simple = [&source](const liberty::Group& group, const std::string& name) {
    try {
      return group.simple(name);
    } catch (const liberty::ParseError& error) {
      throw std::runtime_error(source + ": " + error.what());
    }
  };
  for (const char* name : kHeaderSimple) {
    std::optional<std::string> text_value = simple(library, name);
    if (text_value)
      header.simple.emplace_back(name, *text_value);
    else
      note_missing(name);
  }

  // Capacitance unit and voltage maps
  const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit) {
    note_missing("capacitive_load_unit");
  } else {
    std::optional<double> scale = load_unit->values.size() == 2 ? to_number(load_unit->values[0]) : std::nullopt;
    if (!load_unit->complex || !scale)
      throw std::runtime_error(source + ": capacitive_load_unit is not (number, unit)");
    header.capacitive_load_unit = {*scale, load_unit->values[1]};
  }

  for (const liberty::Attribute& attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    std::optional<double> volts = attribute.values.size() == 2 ? to_number(attribute.values[1]) : std::nullopt;
    if (!attribute.complex || !volts) throw std::runtime_error(source + ": voltage_map is not (name, number)");
    header.voltage_map.emplace_back(attribute.values[0], *volts);
  }
  if (header.voltage_map.empty()) note_missing("voltage_map");

  if (!missing.empty()) throw std::runtime_error(source + ": Liberty header lacks " + missing);

  // Numbers and units
  for (const char* name : kHeaderNumeric) {
    if (!to_number(header.value(name)))
      throw std::runtime_error(source + ": " + name + " is not a number: '" + header.value(name) + "'");
  }
  header.default_max_transition = *to_number(header.value("default_max_transition"));
  try {
    header.leakage_power_unit_watts();
    header.time_unit_seconds();
    header.capacitance_unit_farads();
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }

  // Default operating conditions
  header.default_operating_conditions = header.value("default_operating_conditions");
  const liberty::Group* conditions = library.child("operating_conditions", header.default_operating_conditions);
  if (!conditions)
    throw std::runtime_error(source + ": no operating_conditions group " + header.default_operating_conditions +
                             " named by default_operating_conditions");
  header.operating_conditions_name = header.default_operating_conditions;
  for (const char* name : kOperatingConditions) {
    std::optional<std::string> text_value = simple(*conditions, name);
    if (!text_value)
      throw std::runtime_error(source + ": operating_conditions " + header.operating_conditions_name + " lacks " +
                               name);
    if (std::string(name) != "tree_type" && !to_number(*text_value))
      throw std::runtime_error(source + ": operating_conditions " + header.operating_conditions_name + " " + name +
                               " is not a number: '" + *text_value + "'");
    header.operating_conditions.emplace_back(name, *text_value);
  }
  return header;
}

std::map<std::string, double> read_kit_leakage(const fs::path& liberty_path, const std::string& cell) {
  std::error_code error;
  if (!fs::is_regular_file(liberty_path, error))
    throw std::runtime_error("missing Liberty file " + liberty_path.string());

  const std::string source = liberty_path.string();
  liberty::Group library = liberty::parse_file(liberty_path);

  std::optional<std::string> unit = library.simple("leakage_power_unit");
  if (!unit) throw std::runtime_error(source + ": library has no leakage_power_unit");
  double watts;
  try {
    watts = power_unit_watts(*unit);
  } catch (const std::runtime_error& unit_error) {
    throw std::runtime_error(source + ": " + unit_error.what());
  }

  const liberty::Group* found = library.child("cell", cell);
  if (!found) throw std::runtime_error(source + ": no cell " + cell);

  std::map<std::string, double> leakage;
  for (const liberty::Group* group : found->children("leakage_power")) {
    std::string when;
    std::optional<double> value;
    try {
      when = group->simple("when").value_or("1");
      value = group->number("value");
    } catch (const liberty::ParseError& parse_error) {
      throw std::runtime_error(source + ": cell " + cell + ": " + parse_error.what());
    }
    if (!value) throw std::runtime_error(source + ": cell " + cell + " leakage_power when " + when + " has no value");
    if (!leakage.emplace(when, *value * watts).second)
      throw std::runtime_error(source + ": cell " + cell + " has two leakage_power groups for when " + when);
  }
  if (leakage.empty()) throw std::runtime_error(source + ": cell " + cell + " has no leakage_power group");
  return leakage;
}

std::map<std::string, std::vector<std::string>> read_subckt_ports(const fs::path& netlist) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot open netlist " + netlist.string());

  std::map<std::string, std::vector<std::string>> out;
  std::vector<std::string>* open = nullptr;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string head;
    words >> head;
    if (head == "+" && open) {
      for (std::string word; words >> word;) open->push_back(word);
      continue;
    }
    if (!head.empty() && head[0] == '+' && open) {
      open->push_back(head.substr(1));
      for (std::string word; words >> word;) open->push_back(word);
      continue;
    }
    open = nullptr;
    for (auto& c : head) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (head != ".subckt") continue;
    std::string name;
    if (!(words >> name)) throw std::runtime_error(netlist.string() + ": .subckt line without a name");
    open = &out[name];
    open->clear();
    for (std::string word; words >> word;) open->push_back(word);
  }
  for (auto& [name, ports] : out) {
    // Parameters after the ports are not ports
    auto param = std::find_if(ports.begin(), ports.end(), [](const std::string& word) { return word.find('=') != std::string::npos; });
    ports.erase(param, ports.end());
  }
  return out;
}

double lef_area(const fs::path& lef, const std::string& macro) {
  std::ifstream in(lef);
  if (!in) throw std::runtime_error("cannot open LEF " + lef.string());

  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword;
    std::string name;
    words >> keyword >> name;
    if (!inside) {
      inside = keyword == "MACRO" && name == macro;
      continue;
    }
    if (keyword == "END" && name == macro) break;
    if (keyword != "SIZE") continue;

    std::string width_text;
    std::string by;
    std::string height_text;
    width_text = name;
    words >> by >> height_text;
    if (!height_text.empty() && height_text.back() == ';') height_text.pop_back();
    std::optional<double> width = to_number(width_text);
    std::optional<double> height = to_number(height_text);
    if (by != "BY" || !width || !height || *width <= 0 || *height <= 0)
      throw std::runtime_error(lef.string() + ": MACRO " + macro + " has a garbled SIZE line: " + line);
    return *width * *height;
  }
  if (!inside) throw std::runtime_error(lef.string() + ": no MACRO " + macro);
  throw std::runtime_error(lef.string() + ": MACRO " + macro + " has no SIZE");
}

}  // namespace opgate
