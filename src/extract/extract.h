#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit.h"

namespace opgate::extract {

// A MOSFET line, nets in d g s b order, parameters as read (w, l, ad, as, pd, ps)
struct Fet {
  std::string name, drain, gate, source, bulk, model;
  std::map<std::string, double> parameters;
  double parameter(const std::string& key) const;  // throws naming the device when absent
};

// A capacitor line of the extracted body, value in farads
struct Capacitor {
  std::string name, first, second;
  double farads = 0;
};

struct Body {
  std::vector<Fet> fets;
  std::vector<Capacitor> capacitors;
};

// The extracted body as ext2spice writes it: comments, X lines of sky130_fd_pr FETs and C
// lines. Any other line throws, naming the cell and the line.
Body read_body(const std::string& text, const std::string& cell);

// The kit's .subckt line of one cell, continuations joined, and its FETs with w and l
std::string kit_subckt_line(const std::filesystem::path& netlist, const std::string& subckt);
std::vector<Fet> kit_fets(const std::filesystem::path& netlist, const std::string& subckt);

// Every kit device against the extraction: model, w, l, gate, bulk and the drain and source
// nets in either order. Returns one line per device without its match, naming it.
std::vector<std::string> device_mismatches(const std::vector<Fet>& kit, const std::vector<Fet>& extracted);

// The body with its capacitor lines last, each pair of nets in name order, sorted and numbered
// C0, C1 and so on, so that one layout always gives the same text
std::string in_fixed_order(const std::string& text);

// Sum of the capacitors between two nets of a body, in farads
double capacitance_between(const Body& body, const std::string& first, const std::string& second);

struct Inputs {
  std::string cell;    // xnor2_1
  std::string subckt;  // sky130_fd_sc_hd__xnor2_1
  std::filesystem::path mag, netlist, magicrc, script;
  std::string magic = "magic";
};

// The kit's files for a cell named short or in full; throws naming the cell when the kit
// has no such .subckt or .mag.
Inputs kit_inputs(const Kit& kit, const std::string& cell, const std::filesystem::path& root);

struct Result {
  std::filesystem::path netlist;  // the written CELL.spice
  std::string magic_version, mag_sha256;
  Body body;
  double seconds = 0;
};

// Copies the .mag into folder, runs magic on the script there, checks the devices against
// the kit and writes output. Throws naming the cell on any failure, and then writes nothing.
Result extract_cell(const Inputs& inputs, const std::filesystem::path& folder, const std::filesystem::path& output);

}  // namespace opgate::extract
