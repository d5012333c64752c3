#include "cluster/netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "logic.h"

namespace opgate::cluster {

namespace {

using nlohmann::json;

// One bit of a Yosys JSON bit list: a net number, or "0" and "1" for a tie
Net read_bit(const json& bit, const std::string& where) {
  if (bit.is_number_integer() && bit.get<long long>() >= 0 && bit.get<long long>() <= 1 << 30)
    return Net{static_cast<int>(bit.get<long long>()), false};
  if (bit.is_string()) {
    const std::string level = bit.get<std::string>();
    if (level == "0" || level == "1") return Net{-1, level == "1"};
    throw std::runtime_error(where + " is tied to '" + level + "', which is neither 0 nor 1");
  }
  throw std::runtime_error(where + " has the bit " + bit.dump() + ", which is neither a net number nor a tie");
}

std::vector<Net> read_bits(const json& bits, const std::string& where) {
  if (!bits.is_array()) throw std::runtime_error(where + " has no bit list");
  std::vector<Net> nets;
  for (const auto& bit : bits) nets.push_back(read_bit(bit, where));
  return nets;
}

std::string net_text(const Netlist& netlist, const Net& net) {
  if (net.constant()) return net.value ? "1'b1" : "1'b0";
  auto name = netlist.names.find(net.bit);
  return name != netlist.names.end() ? name->second + " (bit " + std::to_string(net.bit) + ")" : "bit " + std::to_string(net.bit);
}

// Every input port has a value that fits its width, and no other port is named
void check_vector(const std::map<std::string, std::uint64_t>& vector, const Netlist& netlist) {
  for (const auto& [port, value] : vector) {
    auto found = netlist.inputs.find(port);
    if (found == netlist.inputs.end()) throw std::runtime_error("vector names " + port + ", which is not an input of " + netlist.top);
    const std::size_t width = found->second.size();
    if (width > 64) throw std::runtime_error("input " + port + " of " + netlist.top + " is wider than 64 bits");
    if (width < 64 && (value >> width) != 0)
    {
      std::ostringstream hex;
      hex << std::hex << std::uppercase << value;
      throw std::runtime_error("vector value " + std::to_string(value) + " (0x" + hex.str() + ") of " + port + " does not fit its " +
                               std::to_string(width) + " bits");
    }
  }
  for (const auto& [port, bits] : netlist.inputs)
    if (!vector.count(port)) throw std::runtime_error("vector gives no value for input " + port + " of " + netlist.top);
}

std::string trimmed(const std::string& text) {
  const auto begin = text.find_first_not_of(" \t");
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(" \t") - begin + 1);
}

}  // namespace

std::vector<int> Netlist::bits() const {
  std::set<int> seen;
  for (const auto* ports : {&inputs, &outputs})
    for (const auto& [port, nets] : *ports)
      for (const auto& net : nets)
        if (!net.constant()) seen.insert(net.bit);
  for (const auto& instance : instances)
    for (const auto& [pin, net] : instance.pins)
      if (!net.constant()) seen.insert(net.bit);
  return {seen.begin(), seen.end()};
}

Netlist read_mapped(const std::filesystem::path& path, const std::string& top, const Catalog& catalog, const std::string& cell_prefix) {
  const std::string source = "mapped netlist " + path.string();
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + source);

  json document;
  try {
    document = json::parse(in);
  } catch (const json::parse_error& error) {
    throw std::runtime_error(source + " is not valid JSON: " + error.what());
  }

  try {
    const json* modules = document.is_object() && document.contains("modules") ? &document["modules"] : nullptr;
    if (!modules || !modules->is_object()) throw std::runtime_error("no modules");
    if (!modules->contains(top)) {
      std::string present;
      for (const auto& [name, module] : modules->items()) present += (present.empty() ? "" : ", ") + name;
      throw std::runtime_error("no module " + top + " (modules: " + (present.empty() ? "none" : present) + ")");
    }
    const json& module = (*modules)[top];

    Netlist netlist;
    netlist.top = top;

    // ports
    if (!module.contains("ports") || !module["ports"].is_object()) throw std::runtime_error("module " + top + " has no ports");
    for (const auto& [name, port] : module["ports"].items()) {
      const std::string direction = port.value("direction", "");
      auto bits = read_bits(port.value("bits", json()), "port " + name);
      if (direction == "input")
        netlist.inputs[name] = bits;
      else if (direction == "output")
        netlist.outputs[name] = bits;
      else
        throw std::runtime_error("port " + name + " has direction '" + direction + "'; only input and output are handled");
    }

    // readable names, shown names ahead of hidden ones
    if (module.contains("netnames")) {
      std::map<int, bool> hidden;
      for (const auto& [name, entry] : module["netnames"].items()) {
        const bool hide = entry.value("hide_name", 0) != 0;
        const auto bits = read_bits(entry.value("bits", json()), "net " + name);
        for (std::size_t k = 0; k < bits.size(); ++k) {
          if (bits[k].constant()) continue;
          const std::string label = bits.size() > 1 ? name + "[" + std::to_string(k) + "]" : name;
          auto known = hidden.find(bits[k].bit);
          if (known == hidden.end() || (known->second && !hide)) {
            netlist.names[bits[k].bit] = label;
            hidden[bits[k].bit] = hide;
          }
        }
      }
    }

    // instances
    if (!module.contains("cells") || !module["cells"].is_object()) throw std::runtime_error("module " + top + " has no cells");
    for (const auto& [name, entry] : module["cells"].items()) {
      const std::string where = "instance " + name;
      std::string type = entry.value("type", "");
      if (type.rfind(cell_prefix, 0) != 0)
        throw std::runtime_error(where + " is a " + (type.empty() ? "cell without a type" : type) + ", not a " + cell_prefix + " cell");
      type.erase(0, cell_prefix.size());
      const Cell* cell = nullptr;
      try {
        cell = &catalog.cell(type);
      } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + ": " + error.what());
      }

      Instance instance{name, cell->name, {}};
      const json connections = entry.value("connections", json::object());
      for (const auto& [pin, bits] : connections.items()) {
        const Pin* known = nullptr;
        for (const auto& candidate : cell->pins)
          if (candidate.name == pin && (candidate.direction == "input" || candidate.direction == "output")) known = &candidate;
        if (!known) throw std::runtime_error(where + " (" + cell->name + ") connects " + pin + ", which is not a signal pin of the cell");
        auto nets = read_bits(bits, where + " pin " + pin);
        if (nets.size() != 1)
          throw std::runtime_error(where + " pin " + pin + " carries " + std::to_string(nets.size()) + " bits, not one");
        instance.pins[pin] = nets.front();
      }

      // The fa_1 rules leave the output they do not use open, so only inputs are required.
      for (const auto* input : cell->inputs())
        if (!instance.pins.count(input->name))
          throw std::runtime_error(where + " (" + cell->name + ") leaves input " + input->name + " unconnected");
      netlist.instances.push_back(std::move(instance));
    }
    return netlist;
  } catch (const json::exception& error) {
    throw std::runtime_error(source + ": " + error.what());
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }
}

std::map<std::string, std::uint64_t> parse_vector(const std::string& text, const Netlist& netlist) {
  std::map<std::string, std::uint64_t> vector;
  std::istringstream items(text);
  for (std::string item; std::getline(items, item, ',');) {
    const auto equals = item.find('=');
    const std::string port = trimmed(item.substr(0, equals));
    if (equals == std::string::npos || port.empty())
      throw std::runtime_error("vector \"" + text + "\": '" + trimmed(item) + "' is not PORT=VALUE");
    const std::string value = trimmed(item.substr(equals + 1));

    // digits, hex after 0x
    const bool hex = value.size() > 2 && value[0] == '0' && (value[1] == 'x' || value[1] == 'X');
    const std::string digits = hex ? value.substr(2) : value;
    const bool valid = !digits.empty() && std::all_of(digits.begin(), digits.end(), [hex](char c) {
      return hex ? std::isxdigit(static_cast<unsigned char>(c)) != 0 : std::isdigit(static_cast<unsigned char>(c)) != 0;
    });
    if (!valid) throw std::runtime_error("vector \"" + text + "\": value '" + value + "' of " + port + " is not a decimal or 0x hex number");
    std::uint64_t number = 0;
    const unsigned base = hex ? 16 : 10;
    for (char c : digits) {
      const unsigned digit = std::isdigit(static_cast<unsigned char>(c)) ? c - '0' : std::tolower(static_cast<unsigned char>(c)) - 'a' + 10;
      if (number > (UINT64_MAX - digit) / base)
        throw std::runtime_error("vector \"" + text + "\": value '" + value + "' of " + port + " does not fit 64 bits");
      number = number * base + digit;
    }

    if (!vector.emplace(port, number).second) throw std::runtime_error("vector \"" + text + "\" gives " + port + " twice");
  }
  check_vector(vector, netlist);
  return vector;
}

Evaluation evaluate(const Netlist& netlist, const Catalog& catalog, const std::map<std::string, std::uint64_t>& vector) {
  check_vector(vector, netlist);
  Evaluation evaluation;

  // drivers
  std::map<int, std::string> driver;
  auto drive = [&](const Net& net, const std::string& by) {
    if (net.constant()) throw std::runtime_error(by + " drives a tie (" + net_text(netlist, net) + ")");
    auto [at, fresh] = driver.emplace(net.bit, by);
    if (!fresh) throw std::runtime_error(net_text(netlist, net) + " has two drivers: " + at->second + " and " + by);
  };
  for (const auto& [port, nets] : netlist.inputs) {
    const std::uint64_t value = vector.at(port);
    for (std::size_t k = 0; k < nets.size(); ++k) {
      drive(nets[k], "input " + port);
      evaluation.nets[nets[k].bit] = (value >> k) & 1;
    }
  }
  std::vector<const Cell*> cells;
  for (const auto& instance : netlist.instances) {
    cells.push_back(&catalog.cell(instance.cell));
    for (const auto* output : cells.back()->outputs()) {
      auto pin = instance.pins.find(output->name);
      if (pin != instance.pins.end()) drive(pin->second, "instance " + instance.name + " pin " + output->name);
    }
  }
  auto check_driven = [&](const Net& net, const std::string& reader) {
    if (!net.constant() && !driver.count(net.bit))
      throw std::runtime_error(net_text(netlist, net) + " has no driver, but " + reader + " reads it");
  };
  for (std::size_t i = 0; i < netlist.instances.size(); ++i)
    for (const auto* input : cells[i]->inputs())
      check_driven(netlist.instances[i].pins.at(input->name), "instance " + netlist.instances[i].name + " pin " + input->name);
  for (const auto& [port, nets] : netlist.outputs)
    for (const auto& net : nets) check_driven(net, "output " + port);

  // topological order by pending input count
  std::map<int, std::vector<std::size_t>> readers;
  std::vector<std::size_t> pending(netlist.instances.size(), 0);
  std::vector<std::size_t> ready;
  for (std::size_t i = 0; i < netlist.instances.size(); ++i) {
    for (const auto* input : cells[i]->inputs()) {
      const Net& net = netlist.instances[i].pins.at(input->name);
      if (net.constant() || evaluation.nets.count(net.bit)) continue;
      readers[net.bit].push_back(i);
      ++pending[i];
    }
    if (pending[i] == 0) ready.push_back(i);
  }

  evaluation.states.resize(netlist.instances.size());
  evaluation.whens.resize(netlist.instances.size());
  std::size_t evaluated = 0;
  while (!ready.empty()) {
    const std::size_t i = ready.back();
    ready.pop_back();
    const Instance& instance = netlist.instances[i];
    const Cell& cell = *cells[i];

    State state;
    for (const auto* input : cell.inputs()) {
      const Net& net = instance.pins.at(input->name);
      state.level.push_back(net.constant() ? net.value : evaluation.nets.at(net.bit));
    }
    const auto values = levels(cell, state);
    for (const auto* output : cell.outputs()) {
      auto pin = instance.pins.find(output->name);
      if (pin == instance.pins.end()) continue;
      if (disabled(*output, cell, state))
        throw std::runtime_error("instance " + instance.name + " (" + cell.name + ") has output " + output->name +
                                 " off in state " + cell.when(state) + ", so " + net_text(netlist, pin->second) + " floats");
      evaluation.nets[pin->second.bit] = opgate::evaluate(output->function, values);
      for (std::size_t reader : readers[pin->second.bit])
        if (--pending[reader] == 0) ready.push_back(reader);
    }
    evaluation.states[i] = state;
    evaluation.whens[i] = cell.when(state);
    ++evaluated;
  }

  if (evaluated < netlist.instances.size()) {
    std::string stuck;
    int shown = 0;
    for (std::size_t i = 0; i < netlist.instances.size() && shown < 4; ++i)
      if (pending[i] > 0) stuck += (shown++ ? ", " : "") + netlist.instances[i].name;
    const std::size_t left = netlist.instances.size() - evaluated;
    throw std::runtime_error("combinational loop in " + netlist.top + ": " + std::to_string(left) +
                             " instances never get all their inputs (" + stuck + (left > 4 ? ", ..." : "") + ")");
  }
  return evaluation;
}

std::uint64_t port_value(const Netlist& netlist, const Evaluation& evaluation, const std::string& port) {
  const std::vector<Net>* found = nullptr;
  for (const auto* ports : {&netlist.outputs, &netlist.inputs}) {
    auto match = ports->find(port);
    if (match != ports->end()) found = &match->second;
  }
  if (!found) throw std::runtime_error(netlist.top + " has no port " + port);
  const auto& nets = *found;
  if (nets.size() > 64) throw std::runtime_error("port " + port + " of " + netlist.top + " is wider than 64 bits");

  std::uint64_t value = 0;
  for (std::size_t k = 0; k < nets.size(); ++k) {
    bool level = nets[k].value;
    if (!nets[k].constant()) {
      auto known = evaluation.nets.find(nets[k].bit);
      if (known == evaluation.nets.end())
        throw std::runtime_error("evaluation has no value for " + net_text(netlist, nets[k]) + " of port " + port);
      level = known->second;
    }
    value |= std::uint64_t{level} << k;
  }
  return value;
}

}  // namespace opgate::cluster
