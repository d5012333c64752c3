#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace opgate {

struct Pin {
  std::string name;
  std::string direction;  // input, output, power, ground, nwell, pwell
  std::string function;
  std::string three_state;
};

// One input combination; level[k] belongs to the k-th input in catalog order.
struct State {
  std::vector<bool> level;
};

struct Cell {
  std::string name;  // fa_1
  std::vector<Pin> pins;

  std::vector<const Pin*> inputs() const;
  std::vector<const Pin*> outputs() const;
  const Pin& pin(const std::string& name) const;

  std::vector<State> states() const;       // all 2^n, first input most significant
  std::string when(const State& state) const;  // "!A&B&CIN"
  State parse_when(const std::string& when) const;  // throws on anything but a full product of input literals
};

struct Catalog {
  std::vector<Cell> cells;
  const Cell& cell(const std::string& name) const;
};

// Also checks that every function and three_state names only input pins of its cell.
Catalog read_catalog(const std::filesystem::path& path);

// The variables of a Liberty function string, in order of appearance ("A&!B" -> A, B).
std::vector<std::string> function_variables(const std::string& function);

}  // namespace opgate
