#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "catalog.h"

namespace opgate::cluster {

// Net of the mapped netlist: Yosys JSON bit number, or a constant
struct Net {
  int bit = -1;      // -1 for a constant
  bool value = false;  // the constant's level
  bool constant() const { return bit < 0; }
  bool operator<(const Net& other) const { return bit != other.bit ? bit < other.bit : value < other.value; }
  bool operator==(const Net& other) const { return bit == other.bit && value == other.value; }
};

struct Instance {
  std::string name;                  // Yosys cell name
  std::string cell;                  // catalog name, fa_1
  std::map<std::string, Net> pins;   // every input and each connected output, by pin name
};

// A mapped netlist of catalog cells, from the JSON that `make map` writes
struct Netlist {
  std::string top;
  std::map<std::string, std::vector<Net>> inputs;   // port -> bits, least significant first
  std::map<std::string, std::vector<Net>> outputs;
  std::vector<Instance> instances;
  std::map<int, std::string> names;  // a readable name per bit, from netnames

  std::vector<int> bits() const;     // every non-constant net, sorted
};

// Throws naming the file for a missing or garbled file, a cell that is not in the catalog
// (after the kit prefix), or an input pin left unconnected. An output may be left open,
// as the fa_1 rules leave SUM or COUT, and is then absent from Instance::pins.
Netlist read_mapped(const std::filesystem::path& json, const std::string& top, const Catalog& catalog, const std::string& cell_prefix);

// "a=0xA5,b=0x3C": every input port once, values in hex (0x) or decimal. Throws for an
// unknown or missing port, a value too wide for its port, or garbled text.
std::map<std::string, std::uint64_t> parse_vector(const std::string& text, const Netlist& netlist);

struct Evaluation {
  std::map<int, bool> nets;           // every non-constant net
  std::vector<State> states;          // per instance, the cell's input state
  std::vector<std::string> whens;     // per instance, Cell::when of its state
};

// Logic values of every net from the cells' functions, in dependency order. Throws for a
// combinational loop or a net without a driver.
Evaluation evaluate(const Netlist& netlist, const Catalog& catalog, const std::map<std::string, std::uint64_t>& vector);

// The value of an output port as a number, from an evaluation
std::uint64_t port_value(const Netlist& netlist, const Evaluation& evaluation, const std::string& port);

}  // namespace opgate::cluster
