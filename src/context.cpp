#include "context.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace opgate {

std::filesystem::path Context::characterised(const std::string& cell) const {
  return root / "build" / "char" / corner.name / (cell + ".json");
}

Context make_context(const std::filesystem::path& root, const std::string& kit, const std::string& corner,
                     const std::string& options) {
  Context context;
  context.root = root;
  context.kit = kit_by_name(kit);
  context.corner = corner_by_name(corner);
  context.catalog = read_catalog(root / "cells" / "catalog.toml");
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

std::map<std::string, std::string> deck_fields(const Context& context, const std::string& cell, const std::string& options) {
  return {{"cell", cell},
          {"corner", context.corner.name},
          {"options", options},
          {"models", model_lines(context)},
          {"netlist", context.kit.netlist.string()},
          {"temp", format_number(context.corner.temp)},
          {"vdd", format_number(context.corner.vdd)}};
}

std::string format_number(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("a deck value is not a finite number");
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

}  // namespace opgate
