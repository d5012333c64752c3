#include "leakage/mechanism.h"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "deck.h"
#include "leakage/leakage.h"
#include "simulate.h"

namespace opgate {

namespace fs = std::filesystem;
using nlohmann::json;

std::vector<Device> read_subckt_devices(const fs::path& netlist, const std::string& subckt) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot open netlist " + netlist.string());

  // Logical lines of the cell, continuations joined
  std::vector<std::string> lines;
  bool inside = false, found = false;
  for (std::string line; std::getline(in, line);) {
    std::istringstream words(line);
    std::string head, name;
    words >> head >> name;
    std::string lower = head;
    for (auto& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (!inside) {
      inside = found = lower == ".subckt" && name == subckt;
      continue;
    }
    if (lower == ".ends") break;
    if (!head.empty() && head[0] == '+') {
      if (lines.empty()) throw std::runtime_error(netlist.string() + ": continuation line first in " + subckt);
      lines.back() += " " + line.substr(line.find('+') + 1);
    } else if (!head.empty() && head[0] != '*' && head[0] != 'C' && head[0] != 'c') {
      // capacitors of an extracted netlist carry no DC current
      lines.push_back(line);
    }
  }
  if (!found) throw std::runtime_error(netlist.string() + ": no .subckt " + subckt);

  std::vector<Device> devices;
  for (const auto& line : lines) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
      if (word.find('=') == std::string::npos) fields.push_back(word);
    const bool fet = fields.size() == 6 && (fields[0][0] == 'X' || fields[0][0] == 'x') &&
                     fields[5].rfind("sky130_fd_pr__", 0) == 0 &&
                     (fields[5].find("nfet") != std::string::npos || fields[5].find("pfet") != std::string::npos);
    if (!fet) throw std::runtime_error(subckt + ": cannot split the current of '" + line.substr(0, 80) + "', which is not a sky130_fd_pr FET");
    devices.push_back({fields[0], fields[1], fields[2], fields[3], fields[4], fields[5]});
  }
  if (devices.empty()) throw std::runtime_error(subckt + " has no device");
  return devices;
}

Mechanisms& Mechanisms::operator+=(const Mechanisms& more) {
  channel += more.channel;
  gidl += more.gidl;
  junction += more.junction;
  other += more.other;
  return *this;
}

Mechanisms terminal_parts(char terminal, bool pfet, const DeviceValues& v) {
  const double t = pfet ? -1 : 1;
  const bool forward = v.vds >= 0;
  Mechanisms parts;
  switch (terminal) {
    case 'd':
      parts.channel = (forward ? t : -t) * v.id;
      parts.gidl = t * v.igidl;
      parts.junction = -t * v.ibd;
      parts.other = forward ? t * (v.isub - v.igd - v.igcd) : -t * (v.igd + v.igcs);
      break;
    case 's':
      parts.channel = (forward ? -t : t) * v.id;
      parts.gidl = t * v.igisl;
      parts.junction = -t * v.ibs;
      parts.other = forward ? -t * (v.igs + v.igcs) : t * (v.isub - v.igs - v.igcd);
      break;
    case 'g':
      parts.other = t * (v.igs + v.igd + v.igcs + v.igcd + v.igb);
      break;
    case 'b':
      parts.gidl = -t * (v.igidl + v.igisl);
      parts.junction = t * (v.ibd + v.ibs);
      parts.other = -t * (v.isub + v.igb);
      break;
    default:
      throw std::invalid_argument(std::string("no terminal '") + terminal + "'");
  }
  return parts;
}

double mismatch_pct(const Mechanisms& parts, double measured) {
  if (!(std::abs(measured) > 0) || !std::isfinite(measured) || !std::isfinite(parts.sum()))
    throw std::invalid_argument("mechanism split against a measured current of zero or not finite");
  return std::abs(parts.sum() - measured) / std::abs(measured) * 100;
}

bool adds_up(const Mechanisms& parts, double measured) { return mismatch_pct(parts, measured) <= mechanism_limit_pct; }

namespace {

std::string device_path(const std::string& instance, const Device& device) {
  std::string path = "@m." + instance + "." + device.name + ".m" + device.model;
  for (auto& c : path) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return path;
}

double saved_value(const ngspice::Analysis& point, const std::string& name) {
  for (const auto& candidate : {name, "i(" + name + ")", "v(" + name + ")"}) {
    auto found = point.vectors.find(candidate);
    if (found != point.vectors.end()) {
      if (found->second.size() != 1) throw ngspice::SimulationError(name + " has " + std::to_string(found->second.size()) + " values");
      return found->second[0];
    }
  }
  throw ngspice::SimulationError("operating point has no " + name);
}

json parts_json(const Mechanisms& parts) {
  return json{{"channel", parts.channel}, {"gidl", parts.gidl}, {"junction", parts.junction}, {"other", parts.other}};
}

}  // namespace

MechanismRun measure_mechanisms(const Context& context, const Cell& cell) {
  const auto devices = read_subckt_devices(context.cell_netlist(cell.name), context.kit_cell(cell.name));
  std::vector<StateProbes> probes;
  std::string saves;
  const std::string instances = state_instances(context, cell, cell.states(), probes, saves);

  // Instance nodes of the cell's nets that sit on the rail
  auto rail_node = [&](const StateProbes& state, const std::string& net) -> std::string {
    const auto inputs = cell.inputs();
    for (size_t k = 0; k < inputs.size(); ++k)
      if (inputs[k]->name == net) return state.state.level[k] ? "p" : "";
    for (const auto& pin : cell.pins) {
      if (pin.name != net) continue;
      if (pin.direction == "power") return "p";
      if (pin.direction == "nwell") return "b";
    }
    return "";
  };

  std::string save_lines = ".save " + saves + "\n";
  for (const auto& state : probes)
    for (const auto& probe : state.probes)
      for (const auto& device : devices) {
        save_lines += ".save";
        for (const auto& parameter : device_parameters) save_lines += " " + device_path("x" + probe.id, device) + "[" + parameter + "]";
        save_lines += "\n";
      }

  auto fields = deck_fields(context, cell.name, context.options);
  fields.insert({{"instances", instances}, {"saves", save_lines}});
  auto simulated = simulate(render_file(context.deck("leakage_mechanisms.sp"), fields), context.cache, context.root,
                            cell.name + " leakage mechanisms");
  const auto& point = simulated.outcome.analysis("op");

  MechanismRun run;
  run.key = simulated.key;
  run.from_cache = simulated.from_cache;
  run.outcome = simulated.outcome.without_vectors();
  for (const auto& state : probes) {
    std::vector<Reading> readings;
    std::vector<double> rail;
    for (const auto& probe : state.probes) {
      readings.push_back(read_probe(point, probe));
      rail.push_back(readings.back().rail());
    }
    const size_t kept = larger_leakage(rail);
    const Probe& probe = state.probes[kept];

    Mechanisms on_vpwr, on_vpb;
    for (const auto& device : devices) {
      DeviceValues values;
      const std::string path = device_path("x" + probe.id, device);
      double* slots[] = {&values.id,  &values.isub, &values.igidl, &values.igisl, &values.ibd,  &values.ibs,
                         &values.igs, &values.igd,  &values.igb,   &values.igcs,  &values.igcd, &values.vds};
      for (size_t k = 0; k < device_parameters.size(); ++k) *slots[k] = saved_value(point, path + "[" + device_parameters[k] + "]");

      const std::pair<char, const std::string*> terminals[] = {{'d', &device.drain}, {'g', &device.gate}, {'s', &device.source}, {'b', &device.bulk}};
      for (const auto& [terminal, net] : terminals) {
        const std::string node = rail_node(state, *net);
        if (node == "p") on_vpwr += terminal_parts(terminal, device.pfet(), values);
        if (node == "b") on_vpb += terminal_parts(terminal, device.pfet(), values);
      }
    }
    Mechanisms total = on_vpwr;
    total += on_vpb;
    const double measured = readings[kept].rail();
    const double mismatch = mismatch_pct(total, measured);
    json entry{{"when", state.when}, {"hold", probe.hold}, {"measured", measured}, {"measured_vpwr", readings[kept].vpwr},
               {"measured_vpb", readings[kept].vpb}, {"vpwr", parts_json(on_vpwr)}, {"vpb", parts_json(on_vpb)},
               {"total", parts_json(total)}, {"mismatch_pct", mismatch}};
    if (!adds_up(total, measured))
      run.failures.push_back(cell.name + " " + state.when + ": the mechanism parts miss the rail current by " + format_number(mismatch) + "%");
    run.states.push_back(entry);
  }
  return run;
}

}  // namespace opgate
