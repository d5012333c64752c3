#include "catalog.h"

#include <cctype>
#include <set>
#include <string_view>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace opgate {

std::vector<const Pin*> Cell::inputs() const {
  std::vector<const Pin*> out;
  for (const auto& pin : pins)
    if (pin.direction == "input") out.push_back(&pin);
  return out;
}

std::vector<const Pin*> Cell::outputs() const {
  std::vector<const Pin*> out;
  for (const auto& pin : pins)
    if (pin.direction == "output") out.push_back(&pin);
  return out;
}

const Pin& Cell::pin(const std::string& wanted) const {
  for (const auto& pin : pins)
    if (pin.name == wanted) return pin;
  throw std::runtime_error("cell " + name + " has no pin " + wanted);
}

std::vector<State> Cell::states() const {
  const size_t count = inputs().size();
  std::vector<State> out;
  for (size_t code = 0; code < (size_t{1} << count); ++code) {
    State state;
    for (size_t k = 0; k < count; ++k) state.level.push_back((code >> (count - 1 - k)) & 1);
    out.push_back(state);
  }
  return out;
}

std::string Cell::when(const State& state) const {
  auto in = inputs();
  if (state.level.size() != in.size()) throw std::runtime_error("state does not fit the inputs of " + name);
  std::string out;
  for (size_t k = 0; k < in.size(); ++k) out += (k ? "&" : "") + std::string(state.level[k] ? "" : "!") + in[k]->name;
  return out;
}

State Cell::parse_when(const std::string& when) const {
  auto in = inputs();
  std::map<std::string, bool> seen;
  std::string compact;
  for (char c : when)
    if (c != ' ' && c != '(' && c != ')') compact += c;

  if (compact.empty() || compact.back() == '&') throw std::runtime_error("when \"" + when + "\" is not a product of literals");
  std::istringstream literals(compact);
  for (std::string literal; std::getline(literals, literal, '&');) {
    bool level = true;
    if (!literal.empty() && literal[0] == '!') {
      level = false;
      literal.erase(0, 1);
    }
    bool known = false;
    for (auto* pin : in) known |= pin->name == literal;
    if (!known) throw std::runtime_error("when \"" + when + "\" names no input of " + name + ": '" + literal + "'");
    if (seen.count(literal)) throw std::runtime_error("when \"" + when + "\" names " + literal + " twice");
    seen[literal] = level;
  }
  if (seen.size() != in.size()) throw std::runtime_error("when \"" + when + "\" does not give every input of " + name);

  State state;
  for (auto* pin : in) state.level.push_back(seen[pin->name]);
  return state;
}

const Cell& Catalog::cell(const std::string& name) const {
  std::string known;
  for (const auto& cell : cells) {
    if (cell.name == name) return cell;
    known += (known.empty() ? "" : ", ") + cell.name;
  }
  throw std::runtime_error("cell '" + name + "' is not in the catalog (cells: " + known + ")");
}

std::vector<std::string> function_variables(const std::string& function) {
  std::vector<std::string> out;
  for (size_t at = 0; at < function.size();) {
    const unsigned char c = static_cast<unsigned char>(function[at]);
    if (std::isalpha(c) || c == '_') {
      size_t end = at;
      while (end < function.size() && (std::isalnum(static_cast<unsigned char>(function[end])) || function[end] == '_')) ++end;
      out.push_back(function.substr(at, end - at));
      at = end;
    } else if (std::isspace(c) || std::string_view("!&|^()'*+01").find(static_cast<char>(c)) != std::string_view::npos) {
      ++at;
    } else {
      throw std::runtime_error("function \"" + function + "\" holds '" + std::string(1, static_cast<char>(c)) + "'");
    }
  }
  return out;
}

Catalog read_catalog(const std::filesystem::path& path) {
  toml::table table;
  try {
    table = toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw std::runtime_error("cannot read catalog " + path.string() + ": " + std::string(error.description()));
  }

  static const std::set<std::string> directions = {"input", "output", "power", "ground", "nwell", "pwell"};
  Catalog catalog;
  auto* cells = table["cell"].as_array();
  if (!cells || cells->empty()) throw std::runtime_error("catalog " + path.string() + " lists no [[cell]]");
  for (auto& node : *cells) {
    auto* entry = node.as_table();
    if (!entry) throw std::runtime_error("catalog entry is not a table");
    Cell cell;
    cell.name = (*entry)["name"].value_or(std::string());
    if (cell.name.empty()) throw std::runtime_error("catalog cell without a name");
    auto* pins = (*entry)["pins"].as_array();
    if (!pins) throw std::runtime_error("catalog cell " + cell.name + " has no pins");
    for (auto& pin_node : *pins) {
      auto* pin_table = pin_node.as_table();
      if (!pin_table) throw std::runtime_error("pin of " + cell.name + " is not a table");
      Pin pin;
      pin.name = (*pin_table)["name"].value_or(std::string());
      pin.direction = (*pin_table)["direction"].value_or(std::string());
      pin.function = (*pin_table)["function"].value_or(std::string());
      pin.three_state = (*pin_table)["three_state"].value_or(std::string());
      if (pin.name.empty() || !directions.count(pin.direction))
        throw std::runtime_error("pin of " + cell.name + " lacks a name or a known direction");
      if (pin.direction == "output" && pin.function.empty())
        throw std::runtime_error("output " + pin.name + " of " + cell.name + " has no function");
      for (const auto& other : cell.pins)
        if (other.name == pin.name) throw std::runtime_error("cell " + cell.name + " names pin " + pin.name + " twice");
      cell.pins.push_back(pin);
    }
    for (const auto& pin : cell.pins) {
      for (const auto* text : {&pin.function, &pin.three_state}) {
        std::vector<std::string> variables;
        try {
          variables = function_variables(*text);
        } catch (const std::runtime_error& error) {
          throw std::runtime_error("catalog cell " + cell.name + " pin " + pin.name + ": " + error.what());
        }
        for (const auto& variable : variables) {
          bool input = false;
          for (const auto* candidate : cell.inputs()) input |= candidate->name == variable;
          if (!input)
            throw std::runtime_error("catalog cell " + cell.name + ": the " + (text == &pin.function ? "function" : "three_state") +
                                     " of " + pin.name + " names " + variable + ", which is not an input pin of the cell");
        }
      }
    }
    for (const auto& other : catalog.cells)
      if (other.name == cell.name) throw std::runtime_error("catalog names cell " + cell.name + " twice");
    catalog.cells.push_back(cell);
  }
  return catalog;
}

}  // namespace opgate
