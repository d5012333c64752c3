#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "catalog.h"
#include "cluster/netlist.h"

namespace opgate::paths {

// The two edges of a pair: first to second vector, and back
inline const std::vector<std::string> edge_names = {"first", "second"};

// A bit of a port as OpenSTA names it: b[0], or s for a port one bit wide. Yosys JSON does not
// tell `input s` from `input [0:0] s`, so a port one bit wide is always taken for a scalar.
struct PortBit {
  std::string port;
  int index = 0;
  bool scalar = false;
  std::string text() const { return scalar ? port : port + "[" + std::to_string(index) + "]"; }
};

// "b[0]", or "s" for a scalar; throws for garbled text
PortBit parse_port_bit(const std::string& text);

// The bit of a port of the given width, named as OpenSTA names it
PortBit port_bit(const std::string& port, int index, std::size_t width);

// One vector pair of designs/TOP/paths.toml: the first vector, and the input bit whose flip
// makes the second
struct PathPair {
  std::string name;
  std::string about;
  std::string first;  // a=0x56,b=0xBE
  PortBit toggle;     // b[0]
  PortBit output;     // p[14]
};

// The pairs of a paths file in file order. Throws naming the file for a missing or garbled file,
// a pair without name, first, toggle or output, a name given twice, or no pair at all.
std::vector<PathPair> read_pairs(const std::filesystem::path& file);

// One cell on the path: the toggling input pin and the toggling output pin of one instance
struct Stage {
  std::size_t instance = 0;  // index into Netlist::instances
  std::string name;          // instance name, as the mapped Verilog writes it
  std::string cell;          // catalog name, fa_1
  std::string input;         // pin, CIN
  std::string output;        // pin, SUM
  int from = -1;             // net bit of the input
  int to = -1;               // net bit of the output
  bool rises = false;        // the output rises from the first vector to the second
  std::map<std::string, bool> side;  // the other inputs and their still levels
  std::string when;          // the side state as Liberty writes it, B&!CIN
  bool positive = true;      // output moves with the input
};

// A net that the pair holds still, named by what drives it
struct StillNet {
  int bit = -1;
  bool level = false;
  bool port = false;   // a primary input bit; otherwise an instance output pin
  std::string driver;  // a[3], or g12/COUT
};

struct Sensitised {
  PathPair pair;
  std::map<std::string, std::uint64_t> first, second;
  int input = -1;        // net bit of the toggling input
  int output = -1;       // net bit of the named output
  bool input_rises = false;  // the toggling input rises from the first vector to the second
  std::vector<Stage> stages;            // input to output
  std::vector<StillNet> still;          // every non-constant net the pair holds still, by bit
  std::vector<int> toggling;            // every net that toggles, by bit, the input included
  std::vector<std::string> other_outputs;  // output bits other than the named one that toggle, p[3]
};

// Evaluates both vectors of the pair and finds the one path of toggling nets from the toggling
// input to the named output: each stage an instance whose output toggles because one of its
// inputs does. Throws naming the pair when the toggling input does not reach the output or
// reaches it by more than one path, when a side input of a stage may glitch (somewhere in its
// fan-in an instance has two or more toggling inputs), or for a port bit the netlist does not have.
Sensitised sensitise(const cluster::Netlist& netlist, const Catalog& catalog, const PathPair& pair);

}  // namespace opgate::paths
