#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace opgate {

struct Corner {
  std::string name;         // tt
  std::string process;      // tt, the combined models' .lib section
  double vdd = 0;           // V
  double temp = 0;          // C
  std::string kit_library;  // tt_025C_1v80
};

// tt, ss, ff, sf, fs; throws for any other name.
Corner corner_by_name(const std::string& name);

struct Kit {
  std::string name;  // sky130hd
  std::filesystem::path models;   // libs.tech/combined/sky130.lib.spice
  std::filesystem::path netlist;  // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  std::filesystem::path lef;      // libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
  std::filesystem::path liberty_dir;
  std::filesystem::path mag_dir;  // libs.ref/sky130_fd_sc_hd/mag
  std::filesystem::path magicrc;  // libs.tech/magic/sky130A.magicrc
  std::string cell_prefix;        // sky130_fd_sc_hd__
};

// sky130hd under $PDK_ROOT (default /opt/pdk); throws for an unknown kit name or missing files.
Kit kit_by_name(const std::string& name);
std::filesystem::path kit_liberty(const Kit& kit, const Corner& corner);

// What our header copies from the kit's Liberty of the corner. Tables are never read here.
struct LibertyHeader {
  std::string library;  // sky130_fd_sc_hd__tt_025C_1v80
  std::vector<std::pair<std::string, std::string>> simple;  // name, value as written (units, thresholds, nom_*, ...)
  std::pair<double, std::string> capacitive_load_unit;      // 1.0, "pf"
  std::vector<std::pair<std::string, double>> voltage_map;
  std::string default_operating_conditions;
  std::string operating_conditions_name;
  std::vector<std::pair<std::string, std::string>> operating_conditions;  // voltage, process, temperature, tree_type
  double default_max_transition = 0;

  std::string value(const std::string& name) const;  // throws when absent
  double leakage_power_unit_watts() const;           // "1nW" -> 1e-9
  double capacitance_unit_farads() const;            // (1, "pf") -> 1e-12
  double time_unit_seconds() const;
};

// "1nW" -> 1e-9; throws for any other spelling than 1W, 1mW, 1uW, 1nW, 1pW.
double power_unit_watts(const std::string& unit);

// Reads the library group's attributes up to the first cell. Throws for a missing file or
// a header without the units, thresholds or operating conditions that we copy.
LibertyHeader read_liberty_header(const std::filesystem::path& path);

// leakage_power of one cell, when -> watts with the file's unit applied. Throws when the
// file or the cell is missing or a group lacks its value.
std::map<std::string, double> read_kit_leakage(const std::filesystem::path& liberty, const std::string& cell);

// Port names of every .subckt of a SPICE netlist, continuation lines joined.
// Throws for a missing file or a .subckt line without a name.
std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::filesystem::path& netlist);

// SIZE of a MACRO in a LEF, as um^2. Throws when the macro or its SIZE is missing.
double lef_area(const std::filesystem::path& lef, const std::string& macro);

}  // namespace opgate
