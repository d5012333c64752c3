#include "context.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include <nlohmann/json.hpp>

namespace opgate {

std::filesystem::path Context::results_folder() const { return root / "build" / "char" / view / corner.name; }

std::filesystem::path Context::characterised(const std::string& cell) const { return results_folder() / (cell + ".json"); }

std::filesystem::path Context::timed(const std::string& cell) const { return results_folder() / (cell + ".timing.json"); }

std::filesystem::path Context::cluster_folder() const { return root / "build" / "cluster" / view / corner.name; }

std::string Context::library_set() const { return view == "plain" ? corner.name : corner.name + "_" + view; }

std::filesystem::path Context::merged_library() const {
  return root / "build" / "lib" / library_set() / ("opgate_" + library_set() + ".lib");
}

std::filesystem::path Context::cell_netlist(const std::string& cell) const {
  if (view == "plain") return kit.netlist;
  return root / "build" / "extract" / (cell + ".spice");
}

void check_view(const std::string& view) {
  if (std::find(views.begin(), views.end(), view) != views.end()) return;
  std::string names;
  for (const auto& known : views) names += (names.empty() ? "" : " or ") + known;
  throw std::runtime_error("view " + view + " is not a netlist view of opgate (" + names + ")");
}

const Cell& Context::cell(const std::string& name) const {
  const bool full = name.size() > kit.cell_prefix.size() && name.compare(0, kit.cell_prefix.size(), kit.cell_prefix) == 0;
  return catalog.cell(full ? name.substr(kit.cell_prefix.size()) : name);
}

void check_catalog_against_kit(const Catalog& catalog, const Kit& kit) {
  const auto subckts = read_subckt_ports(kit.netlist);
  for (const auto& cell : catalog.cells) {
    const std::string full = kit.cell_prefix + cell.name;
    auto found = subckts.find(full);
    if (found == subckts.end())
      throw std::runtime_error("catalog cell " + cell.name + ": the kit netlist " + kit.netlist.string() + " has no .subckt " + full);
    const auto& ports = found->second;
    std::string order;
    for (const auto& port : ports) order += (order.empty() ? "" : " ") + port;

    for (size_t k = 0; k < std::max(ports.size(), cell.pins.size()); ++k) {
      if (k < ports.size() && k < cell.pins.size() && ports[k] == cell.pins[k].name) continue;
      std::string problem;
      bool in_catalog = false, in_kit = false;
      if (k < ports.size())
        for (const auto& pin : cell.pins) in_catalog |= pin.name == ports[k];
      if (k < cell.pins.size())
        for (const auto& port : ports) in_kit |= port == cell.pins[k].name;
      if (k < ports.size() && !in_catalog)
        problem = "lacks pin " + ports[k] + " of the kit's .subckt";
      else if (k < cell.pins.size() && !in_kit)
        problem = "names pin " + cell.pins[k].name + ", which the kit's .subckt does not have";
      else
        problem = "puts pin " + (k < cell.pins.size() ? cell.pins[k].name : ports[k]) + " at position " + std::to_string(k + 1) +
                  ", out of the kit's order";
      throw std::runtime_error("catalog cell " + cell.name + " " + problem + " (kit order: " + order + ")");
    }
  }
}

Context make_context(const std::filesystem::path& root, const std::string& kit, const std::string& corner,
                     const std::string& options, const std::string& view) {
  check_view(view);
  Context context;
  context.root = root;
  context.view = view;
  context.kit = kit_by_name(kit);
  context.corner = corner_by_name(corner);
  context.catalog = read_catalog(root / "cells" / "catalog.toml");
  check_catalog_against_kit(context.catalog, context.kit);
  context.options = options;
  context.cache = Cache(root / "build" / "cache");
  return context;
}

namespace {

std::vector<std::string> tokens(const std::string& options) {
  std::istringstream in(options);
  std::vector<std::string> out;
  for (std::string token; in >> token;) {
    if (token.find('=') == std::string::npos || token.front() == '=' || token.back() == '=')
      throw std::runtime_error("option token '" + token + "' is not name=value");
    out.push_back(token);
  }
  return out;
}

}  // namespace

std::string option_value(const std::string& options, const std::string& name) {
  std::string found;
  int count = 0;
  for (const auto& token : tokens(options))
    if (token.substr(0, token.find('=')) == name) {
      found = token.substr(token.find('=') + 1);
      ++count;
    }
  if (count == 0) throw std::runtime_error("option string '" + options + "' has no " + name);
  if (count > 1) throw std::runtime_error("option string '" + options + "' gives " + name + " twice");
  return found;
}

std::string with_option(const std::string& options, const std::string& name, const std::string& value) {
  std::string out;
  bool replaced = false;
  for (const auto& token : tokens(options)) {
    bool match = token.substr(0, token.find('=')) == name;
    out += (out.empty() ? "" : " ") + (match ? name + "=" + value : token);
    replaced |= match;
  }
  if (!replaced) out += (out.empty() ? "" : " ") + name + "=" + value;
  return out;
}

std::string model_lines(const Context& context) {
  std::ifstream in(context.kit.models);
  if (!in) throw std::runtime_error("cannot read " + context.kit.models.string());
  const auto folder = context.kit.models.parent_path();
  std::string out, line;
  bool inside = false, found = false;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string head, argument;
    words >> head >> argument;
    for (auto& c : head) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (!inside && head == ".lib" && argument == context.corner.process && !(words >> head)) {
      inside = found = true;
      out += "* section " + context.corner.process + " of " + context.kit.models.string() + "\n";
    } else if (inside && head == ".endl") {
      inside = false;
    } else if (inside && (head == ".include" || head == ".inc")) {
      std::string path = argument;
      if (path.size() > 1 && (path.front() == '"' || path.front() == '\'')) path = path.substr(1, path.size() - 2);
      out += ".include " + (std::filesystem::path(path).is_absolute() ? std::filesystem::path(path) : folder / path).string() + "\n";
    } else if (inside && head == ".lib") {
      throw std::runtime_error("section " + context.corner.process + " of " + context.kit.models.string() + " calls another section");
    } else if (inside) {
      out += line + "\n";
    }
  }
  if (!found) throw std::runtime_error("no section " + context.corner.process + " in " + context.kit.models.string());
  return out;
}

std::string netlist_lines(const Context& context, const std::vector<std::string>& cells) {
  if (context.view == "plain") return ".include " + context.kit.netlist.string();
  std::string out = "* view " + context.view;
  for (const auto& cell : cells) {
    const auto path = context.cell_netlist(cell);
    std::ifstream in(path);
    if (!in) throw std::runtime_error("the " + context.view + " view of " + cell + " needs " + path.string() + "; run make extract");
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    if (body.find(".subckt " + context.kit_cell(cell) + " ") == std::string::npos)
      throw std::runtime_error(path.string() + " holds no .subckt " + context.kit_cell(cell));
    while (!body.empty() && body.back() == '\n') body.pop_back();
    out += "\n* netlist build/extract/" + cell + ".spice\n" + body;
  }
  return out;
}

std::map<std::string, std::string> deck_fields(const Context& context, const std::string& cell, const std::string& options,
                                               const std::vector<std::string>& netlist_cells) {
  return {{"cell", cell},
          {"corner", context.corner.name},
          {"options", options},
          {"models", model_lines(context)},
          {"netlist", netlist_lines(context, netlist_cells.empty() ? std::vector<std::string>{cell} : netlist_cells)},
          {"temp", format_number(context.corner.temp)},
          {"vdd", format_number(context.corner.vdd)}};
}

std::string format_any(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string format_number(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("a deck value is not a finite number");
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string format_exact(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("a deck value is not a finite number");
  char text[40];
  for (int digits = 9; digits <= 17; ++digits) {
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    if (std::strtod(text, nullptr) == value) break;
  }
  return text;
}

}  // namespace opgate
