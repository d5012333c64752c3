#include "wakeup/switches.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "deck.h"
#include "files.h"

namespace opgate::switches {

namespace fs = std::filesystem;
using nlohmann::json;

std::string Switch::type() const {
  const auto prefix = device.rfind("__");
  return prefix == std::string::npos ? device : device.substr(prefix + 2);
}

namespace {

std::string size_text(double value) { return std::isfinite(value) ? format_number(value) : std::isnan(value) ? "nan" : "inf"; }

}  // namespace

std::string Switch::label() const { return type() + " W=" + size_text(width); }

namespace {

// Switch list

void only_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table)
    if (!known.count(std::string(key.str()))) throw std::runtime_error(where + " has an unknown key '" + std::string(key.str()) + "'");
}

double size_of(const toml::node* node, const std::string& what) {
  const auto value = node ? node->value<double>() : std::optional<double>();
  if (!value) throw std::runtime_error(what + " is missing or not a number");
  if (!std::isfinite(*value)) throw std::runtime_error(what + " is not a positive size");
  if (*value <= 0) throw std::runtime_error(what + " is " + format_number(*value) + " um, not a positive size");
  return *value;
}

}  // namespace

SwitchList read_switches(const fs::path& file) {
  const std::string name = file.string();
  if (!fs::is_regular_file(file)) throw std::runtime_error("cannot read switch list " + name);
  toml::table table;
  try {
    table = toml::parse_file(name);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error("cannot read switch list " + name + ": " + std::string(error.description()));
  }
  only_keys(table, {"device", "scope"}, name);

  SwitchList list;
  auto* devices = table["device"].as_array();
  if (!devices || devices->empty()) throw std::runtime_error("switch list " + name + " has no [[device]]");
  std::set<std::string> seen_devices;
  for (auto& node : *devices) {
    auto* entry = node.as_table();
    if (!entry) throw std::runtime_error("a [[device]] of " + name + " is not a table");
    const std::string device = (*entry)["name"].value_or(std::string());
    if (device.empty()) throw std::runtime_error("a [[device]] of " + name + " has no name");
    only_keys(*entry, {"name", "length", "widths"}, name + " device " + device);
    if (!seen_devices.insert(device).second) throw std::runtime_error(name + " lists device " + device + " twice");

    const double length = size_of(entry->get("length"), name + " device " + device + " length");
    auto* widths = (*entry)["widths"].as_array();
    if (!widths || widths->empty()) throw std::runtime_error(name + " device " + device + " has no widths");
    for (auto& width_node : *widths) {
      Switch sw{device, length, size_of(&width_node, name + " device " + device + " width")};
      for (const auto& other : list.all)
        if (other.device == device && other.width == sw.width) throw std::runtime_error(name + " gives " + sw.label() + " twice");
      list.all.push_back(sw);
    }
  }

  if (auto* scope = table["scope"].as_table()) {
    only_keys(*scope, {"ci"}, name + " [scope]");
    auto* ci = (*scope)["ci"].as_table();
    if (!ci) throw std::runtime_error(name + " [scope.ci] is not a table");
    only_keys(*ci, {"switches"}, name + " [scope.ci]");
    auto* picked = (*ci)["switches"].as_array();
    if (!picked || picked->empty()) throw std::runtime_error(name + " [scope.ci] lists no switches");
    for (auto& node : *picked) {
      auto* entry = node.as_table();
      if (!entry) throw std::runtime_error(name + " [scope.ci] holds a switch that is not a table");
      only_keys(*entry, {"device", "width"}, name + " [scope.ci] switch");
      const std::string device = (*entry)["device"].value_or(std::string());
      const double width = size_of(entry->get("width"), name + " [scope.ci] width of " + device);
      auto found = std::find_if(list.all.begin(), list.all.end(), [&](const Switch& sw) { return sw.device == device && sw.width == width; });
      if (found == list.all.end())
        throw std::runtime_error(name + " [scope.ci] names " + device + " W=" + format_number(width) + ", which the device list does not hold");
      list.ci.push_back(*found);
    }
  }
  if (list.ci.empty()) throw std::runtime_error(name + " has no [scope.ci] switches");
  return list;
}

std::vector<Switch> in_scope(const SwitchList& list, const std::string& scope) {
  if (scope == "release") return list.all;
  if (scope == "ci") return list.ci;
  throw std::runtime_error("scope " + scope + " is neither ci nor release");
}

// Model bins

namespace {

struct Bin {
  double lmin = 0, lmax = 0, wmin = 0, wmax = 0;  // m
};

struct Device {
  bool defined = false;
  std::string family;  // the model that the device's M line names
  std::vector<Bin> bins;
};

// ngspice 45 counts a size equal to either limit within 1e-9 (in metres) as inside. A probe
// with our libngspice took a length 0.8 nm past a bin's limit and refused one 1.2 nm past.
bool in_range(double value, double low, double high) {
  return std::abs(value - low) < 1e-9 || std::abs(value - high) < 1e-9 || (low < value && value < high);
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Tokens of a logical line, with "=" and brackets as separators of their own
std::vector<std::string> tokens_of(const std::string& line) {
  std::string spaced;
  for (char c : line) {
    if (c == '=') spaced += " = ";
    else if (c == '(' || c == ')') spaced += ' ';
    else spaced += c;
  }
  std::istringstream in(spaced);
  std::vector<std::string> out;
  for (std::string token; in >> token;) out.push_back(token);
  return out;
}

// The value after "name =" in tokens, or empty
std::string value_of(const std::vector<std::string>& tokens, const std::string& name) {
  for (size_t k = 0; k + 2 < tokens.size(); ++k)
    if (tokens[k] == name && tokens[k + 1] == "=") return tokens[k + 2];
  return {};
}

// Continuation lines joined, comments and blank lines dropped, lower case
std::vector<std::string> logical_lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    const auto start = line.find_first_not_of(" \t\r");
    if (start == std::string::npos || line[start] == '*') continue;
    if (line[start] == '+') {
      if (out.empty()) throw std::runtime_error("model text starts with a continuation line");
      out.back() += " " + lower(line.substr(start + 1));
    } else {
      out.push_back(lower(line.substr(start)));
    }
  }
  return out;
}

struct Section {
  double scale = 1;  // m per unit of an instance's W and L
  std::map<std::string, Device> devices;
};

Section read_section(const Context& context, const std::set<std::string>& wanted) {
  Section section;
  std::set<double> scales;
  std::map<std::string, std::vector<std::pair<std::string, Bin>>> models;  // subckt ("" at top) -> family, bin
  std::vector<std::string> open;

  for (const auto& line : logical_lines(expand_includes(model_lines(context), context.root))) {
    const auto tokens = tokens_of(line);
    if (tokens.empty()) continue;
    const std::string& head = tokens[0];
    const std::string inside = open.empty() ? "" : open.back();
    if (head == ".subckt" && tokens.size() > 1) {
      open.push_back(tokens[1]);
      if (wanted.count(tokens[1])) section.devices[tokens[1]].defined = true;
    } else if (head == ".ends") {
      if (open.empty()) throw std::runtime_error(".ends without .subckt in the model section: " + line.substr(0, 80));
      open.pop_back();
    } else if ((head == ".option" || head == ".options") && !value_of(tokens, "scale").empty()) {
      scales.insert(spice_number(value_of(tokens, "scale")));
    } else if (head[0] == 'm' && wanted.count(inside) && section.devices[inside].family.empty() && tokens.size() > 5) {
      section.devices[inside].family = tokens[5];
    } else if (head == ".model" && tokens.size() > 2 && tokens[1].find('.') != std::string::npos) {
      const std::string name = tokens[1];
      const std::string number = name.substr(name.rfind('.') + 1);
      if (number.empty() || number.find_first_not_of("0123456789") != std::string::npos) continue;
      std::vector<std::string> limits;
      for (const char* limit : {"lmin", "lmax", "wmin", "wmax"}) limits.push_back(value_of(tokens, limit));
      // ngspice passes over a bin that lacks a limit
      if (std::find(limits.begin(), limits.end(), std::string()) != limits.end()) continue;
      Bin bin;
      try {
        bin = {spice_number(limits[0]), spice_number(limits[1]), spice_number(limits[2]),
               spice_number(limits[3])};
      } catch (const std::exception& error) {
        throw std::runtime_error("model " + name + " in the " + context.corner.process + " section: a bin limit we cannot read (" + error.what() + ")");
      }
      models[inside].push_back({name.substr(0, name.rfind('.')), bin});
    }
  }

  if (scales.size() > 1) throw std::runtime_error("the " + context.corner.process + " model section sets more than one scale");
  if (!scales.empty()) section.scale = *scales.begin();

  // A device's bins are those of its own subckt, or else those at the top level
  for (auto& [name, device] : section.devices) {
    for (const std::string& scope : {name, std::string()}) {
      const auto* list = &models[scope];
      for (const auto& [family, bin] : *list)
        if (family == device.family) device.bins.push_back(bin);
      if (!device.bins.empty()) break;
    }
  }
  return section;
}

std::string um(double metres) { return format_number(metres * 1e6); }

}  // namespace

void check_bins(const Context& context, const std::vector<Switch>& switches) {
  const std::string where = "the " + context.corner.process + " section of " + context.kit.models.string();
  std::set<std::string> wanted;
  for (const auto& sw : switches) {
    if (!std::isfinite(sw.width) || !std::isfinite(sw.length) || sw.width <= 0 || sw.length <= 0)
      throw std::runtime_error("switch " + sw.label() + " L=" + size_text(sw.length) + ": W and L must be positive sizes in um");
    wanted.insert(lower(sw.device));
  }
  if (switches.empty()) return;
  const auto section = read_section(context, wanted);

  for (const auto& sw : switches) {
    const std::string name = "switch " + sw.label() + " L=" + format_number(sw.length);
    auto found = section.devices.find(lower(sw.device));
    if (found == section.devices.end() || !found->second.defined) throw std::runtime_error(name + ": " + where + " defines no device " + sw.device);
    const auto& device = found->second;
    if (device.family.empty() || device.bins.empty())
      throw std::runtime_error(name + ": device " + sw.device + " in " + where + " has no binned model");

    for (const double length : {sw.length, 2 * sw.length}) {
      const double l = length * section.scale, w = sw.width * section.scale;
      bool held = false;
      Bin span = device.bins.front();
      for (const auto& bin : device.bins) {
        held |= in_range(l, bin.lmin, bin.lmax) && in_range(w, bin.wmin, bin.wmax);
        span = {std::min(span.lmin, bin.lmin), std::max(span.lmax, bin.lmax), std::min(span.wmin, bin.wmin), std::max(span.wmax, bin.wmax)};
      }
      if (!held)
        throw std::runtime_error(name + ": no bin of " + device.family + " holds L=" + format_number(length) + " um W=" + format_number(sw.width) +
                                 " um" + (length == sw.length ? "" : " (its length doubled)") + "; its bins span L " + um(span.lmin) + " to " +
                                 um(span.lmax) + " um and W " + um(span.wmin) + " to " + um(span.wmax) + " um");
    }
  }
}

// Rlin

namespace {

struct Fitted {
  double slope = 0;
  size_t points = 0;
};

Fitted fit_through_origin(const Curve& on, double vdd) {
  if (!(vdd > 0)) throw std::invalid_argument("rlin needs a positive vdd");
  if (on.vsd.size() != on.isd.size()) throw std::invalid_argument("on-state curve has " + std::to_string(on.vsd.size()) + " voltages and " +
                                                                  std::to_string(on.isd.size()) + " currents");
  if (on.vsd.empty() || on.vsd.front() != 0) throw std::invalid_argument("on-state curve does not start at VSD = 0");
  for (size_t k = 0; k < on.vsd.size(); ++k) {
    if (!std::isfinite(on.vsd[k]) || !std::isfinite(on.isd[k])) throw std::invalid_argument("on-state curve holds a value that is not finite");
    if (on.vsd[k] < 0) throw std::invalid_argument("on-state curve has a negative VSD (" + format_number(on.vsd[k]) + " V)");
    if (k > 0 && on.vsd[k] <= on.vsd[k - 1]) throw std::invalid_argument("on-state curve does not ascend in VSD at " + format_number(on.vsd[k]) + " V");
  }
  if (on.vsd.back() < vdd * (1 - 1e-9)) throw std::invalid_argument("on-state curve ends at " + format_number(on.vsd.back()) + " V, short of vdd");

  const double bound = rlin_span * vdd * (1 + 1e-9);
  double products = 0, squares = 0;
  Fitted fitted;
  for (size_t k = 0; k < on.vsd.size() && on.vsd[k] <= bound; ++k) {
    if (on.vsd[k] > 0 && on.isd[k] <= 0)
      throw std::invalid_argument("on-state ISD is " + format_number(on.isd[k]) + " A at VSD = " + format_number(on.vsd[k]) +
                                  " V; a switch that is on conducts from source to drain");
    products += on.vsd[k] * on.isd[k];
    squares += on.vsd[k] * on.vsd[k];
    ++fitted.points;
  }
  if (fitted.points < 3) throw std::invalid_argument("on-state curve has " + std::to_string(fitted.points) + " points up to 0.1 vdd, fewer than 3");
  fitted.slope = products / squares;
  if (!(fitted.slope > 0)) throw std::invalid_argument("on-state curve has no positive slope up to 0.1 vdd");
  return fitted;
}

}  // namespace

double rlin(const Curve& on, double vdd) { return 1 / fit_through_origin(on, vdd).slope; }

size_t rlin_points(const Curve& on, double vdd) { return fit_through_origin(on, vdd).points; }

// Results file

fs::path results_file(const Context& context) { return context.root / "build" / "char" / context.corner.name / "switches.json"; }

json to_results(const Context& context, const std::string& scope, const std::vector<Characterised>& switches) {
  if (scope != "ci" && scope != "release") throw std::invalid_argument("switch table of scope '" + scope + "', neither ci nor release");
  json list = json::array();
  for (const auto& entry : switches)
    list.push_back({{"device", entry.sw.device},
                    {"type", entry.sw.type()},
                    {"length", entry.sw.length},
                    {"width", entry.sw.width},
                    {"label", entry.sw.label()},
                    {"rlin", entry.rlin},
                    {"ioff", entry.ioff},
                    {"rlin_points", rlin_points(entry.on, context.corner.vdd)},
                    {"on", {{"vsd", entry.on.vsd}, {"isd", entry.on.isd}}},
                    {"off", {{"vsd", entry.off.vsd}, {"isd", entry.off.isd}}},
                    {"key", entry.key},
                    {"gmin_stepped", entry.gmin_stepped}});
  return {{"corner", context.corner.name},
          {"vdd", context.corner.vdd},
          {"temp", context.corner.temp},
          {"options", context.options},
          {"source", "designs/switches.toml"},
          {"scope", scope},
          {"switches", list}};
}

std::vector<Characterised> read_characterised(const fs::path& file) {
  const json results = read_results(file, "make switches");
  std::vector<Characterised> out;
  try {
    const double vdd = results.at("vdd").get<double>();
    for (const auto& entry : results.at("switches")) {
      Characterised sw;
      sw.sw = {entry.at("device").get<std::string>(), entry.at("length").get<double>(), entry.at("width").get<double>()};
      sw.on = {entry.at("on").at("vsd").get<std::vector<double>>(), entry.at("on").at("isd").get<std::vector<double>>()};
      sw.off = {entry.at("off").at("vsd").get<std::vector<double>>(), entry.at("off").at("isd").get<std::vector<double>>()};
      sw.rlin = entry.at("rlin").get<double>();
      sw.ioff = entry.at("ioff").get<double>();
      sw.key = entry.at("key").get<std::string>();
      sw.gmin_stepped = entry.at("gmin_stepped").get<std::vector<std::string>>();
      if (sw.rlin != rlin(sw.on, vdd)) throw std::runtime_error(sw.sw.label() + " has an rlin that its own curve does not give");
      out.push_back(sw);
    }
  } catch (const json::exception& error) {
    throw ResultsError(file.string() + " lacks a member of a switch result: " + error.what());
  }
  return out;
}

const Characterised& find(const std::vector<Characterised>& all, const Switch& sw) {
  for (const auto& entry : all)
    if (entry.sw.device == sw.device && entry.sw.width == sw.width && entry.sw.length == sw.length) return entry;
  throw std::runtime_error("switch " + sw.label() + " L=" + format_number(sw.length) + " is not among the characterised switches; run make switches");
}

}  // namespace opgate::switches
