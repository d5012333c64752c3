#include "paths/sensitise.h"

#include <algorithm>
#include <functional>
#include <regex>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "logic.h"

namespace fs = std::filesystem;

namespace opgate::paths {

PortBit parse_port_bit(const std::string& text) {
  static const std::regex form(R"(([A-Za-z_][A-Za-z0-9_]*)(\[([0-9]{1,4})\])?)");
  std::smatch match;
  if (!std::regex_match(text, match, form)) throw std::runtime_error("'" + text + "' is not a port bit such as b[0], or a scalar port");
  if (!match[2].matched) return {match[1].str(), 0, true};
  return {match[1].str(), std::stoi(match[3].str()), false};
}

PortBit port_bit(const std::string& port, int index, std::size_t width) { return {port, index, width == 1}; }

std::vector<PathPair> read_pairs(const fs::path& file) {
  const std::string name = file.string();
  if (!fs::is_regular_file(file)) throw std::runtime_error("cannot read path list " + name);
  toml::table table;
  try {
    table = toml::parse_file(name);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error("cannot read path list " + name + ": " + std::string(error.description()));
  }
  for (auto&& [key, node] : table)
    if (key.str() != "pair") throw std::runtime_error(name + " has an unknown key '" + std::string(key.str()) + "'");
  const auto* pairs = table["pair"].as_array();
  if (!pairs || pairs->empty()) throw std::runtime_error("path list " + name + " has no [[pair]]");

  std::vector<PathPair> out;
  std::set<std::string> names;
  for (auto&& node : *pairs) {
    const auto* entry = node.as_table();
    if (!entry) throw std::runtime_error("a [[pair]] of " + name + " is not a table");
    const std::string where = "a [[pair]] of " + name;
    auto text = [&](const char* key, bool required) {
      const auto value = (*entry)[key].value<std::string>();
      if (required && (!value || value->empty())) throw std::runtime_error(where + " has no " + key);
      return value.value_or("");
    };
    for (auto&& [key, value] : *entry)
      if (!std::set<std::string>{"name", "about", "first", "toggle", "output"}.count(std::string(key.str())))
        throw std::runtime_error(where + " has an unknown key '" + std::string(key.str()) + "'");
    PathPair pair;
    pair.name = text("name", true);
    pair.about = text("about", false);
    pair.first = text("first", true);
    try {
      pair.toggle = parse_port_bit(text("toggle", true));
      pair.output = parse_port_bit(text("output", true));
    } catch (const std::runtime_error& error) {
      throw std::runtime_error("pair " + pair.name + " of " + name + ": " + error.what());
    }
    if (!names.insert(pair.name).second) throw std::runtime_error(name + " names pair " + pair.name + " twice");
    out.push_back(pair);
  }
  return out;
}

namespace {

int port_net(const std::map<std::string, std::vector<cluster::Net>>& ports, const PortBit& bit, const std::string& kind,
             const std::string& top) {
  auto found = ports.find(bit.port);
  if (found == ports.end()) throw std::runtime_error(top + " has no " + kind + " port " + bit.port);
  if (bit.scalar != (found->second.size() == 1))
    throw std::runtime_error(kind + " port " + bit.port + " of " + top + " is " + std::to_string(found->second.size()) + " bits wide, so its bit is named " +
                             port_bit(bit.port, bit.index, found->second.size()).text() + ", not " + bit.text());
  if (bit.index >= static_cast<int>(found->second.size()))
    throw std::runtime_error(kind + " port " + bit.port + " of " + top + " has " + std::to_string(found->second.size()) + " bits, not " +
                             bit.text());
  const auto& net = found->second[bit.index];
  if (net.constant()) throw std::runtime_error(kind + " " + bit.text() + " of " + top + " is a constant");
  return net.bit;
}

// the net of a port bit as a name, for messages
std::string output_name(const cluster::Netlist& netlist, int bit) {
  for (const auto& [port, nets] : netlist.outputs)
    for (std::size_t k = 0; k < nets.size(); ++k)
      if (!nets[k].constant() && nets[k].bit == bit) return port_bit(port, static_cast<int>(k), nets.size()).text();
  return "";
}

// An edge of the toggling graph: an instance whose toggling input pin moves its toggling output pin
struct Arc {
  std::size_t instance;
  std::string input, output;
  int from;
};

}  // namespace

Sensitised sensitise(const cluster::Netlist& netlist, const Catalog& catalog, const PathPair& pair) {
  const std::string label = "pair " + pair.name;
  Sensitised out;
  out.pair = pair;
  try {
    out.first = cluster::parse_vector(pair.first, netlist);
    out.input = port_net(netlist.inputs, pair.toggle, "input", netlist.top);
    out.output = port_net(netlist.outputs, pair.output, "output", netlist.top);
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(label + ": " + error.what());
  }
  out.second = out.first;
  out.second[pair.toggle.port] ^= std::uint64_t{1} << pair.toggle.index;
  out.input_rises = (out.second[pair.toggle.port] >> pair.toggle.index) & 1;

  const auto before = cluster::evaluate(netlist, catalog, out.first);
  const auto after = cluster::evaluate(netlist, catalog, out.second);
  std::set<int> toggling;
  for (const auto& [bit, level] : before.nets)
    if (after.nets.at(bit) != level) toggling.insert(bit);
  out.toggling.assign(toggling.begin(), toggling.end());
  for (int bit : out.toggling) {
    const std::string name = output_name(netlist, bit);
    if (!name.empty() && bit != out.output) out.other_outputs.push_back(name);
  }

  // the toggling graph, by the net each arc drives
  std::map<int, std::vector<Arc>> into;
  std::map<int, StillNet> still;
  std::map<int, std::size_t> driven_by;  // net -> instance
  for (const auto& [port, nets] : netlist.inputs)
    for (std::size_t k = 0; k < nets.size(); ++k)
      if (!nets[k].constant() && !toggling.count(nets[k].bit))
        still[nets[k].bit] = {nets[k].bit, before.nets.at(nets[k].bit), true, port_bit(port, static_cast<int>(k), nets.size()).text()};
  for (std::size_t i = 0; i < netlist.instances.size(); ++i) {
    const auto& instance = netlist.instances[i];
    const Cell& cell = catalog.cell(instance.cell);
    for (const auto* output : cell.outputs()) {
      auto driven = instance.pins.find(output->name);
      if (driven == instance.pins.end()) continue;
      const int to = driven->second.bit;
      driven_by[to] = i;
      if (!toggling.count(to)) {
        still[to] = {to, before.nets.at(to), false, instance.name + "/" + output->name};
        continue;
      }
      for (const auto* input : cell.inputs()) {
        const auto& net = instance.pins.at(input->name);
        if (!net.constant() && toggling.count(net.bit)) into[to].push_back({i, input->name, output->name, net.bit});
      }
    }
  }
  for (const auto& [bit, net] : still) out.still.push_back(net);

  // paths from the input to each toggling net, counted up to 2
  std::map<int, int> paths{{out.input, 1}};
  std::function<int(int)> count = [&](int bit) -> int {
    if (auto known = paths.find(bit); known != paths.end()) return known->second;
    int total = 0;
    if (auto arcs = into.find(bit); arcs != into.end())
      for (const auto& arc : arcs->second) total = std::min(2, total + count(arc.from));
    paths[bit] = total;
    return total;
  };
  const int reaching = toggling.count(out.output) ? count(out.output) : 0;
  if (reaching == 0) {
    std::string toggled;
    for (const auto& name : out.other_outputs) toggled += (toggled.empty() ? "" : " ") + name;
    throw std::runtime_error(label + ": toggling " + pair.toggle.text() + " does not reach " + pair.output.text() +
                             (toggled.empty() ? "; no output toggles" : "; the outputs that toggle are " + toggled));
  }
  if (reaching > 1) throw std::runtime_error(label + ": toggling " + pair.toggle.text() + " reaches " + pair.output.text() + " by more than one path");

  // the one path, walked back from the output
  for (int bit = out.output; bit != out.input;) {
    const Arc* taken = nullptr;
    for (const auto& arc : into.at(bit))
      if (count(arc.from) > 0) taken = &arc;
    const auto& instance = netlist.instances[taken->instance];
    const Cell& cell = catalog.cell(instance.cell);
    Stage stage;
    stage.instance = taken->instance;
    stage.name = instance.name;
    stage.cell = cell.name;
    stage.input = taken->input;
    stage.output = taken->output;
    stage.from = taken->from;
    stage.to = bit;
    stage.rises = after.nets.at(bit);
    for (const auto* input : cell.inputs()) {
      if (input->name == stage.input) continue;
      const auto& net = instance.pins.at(input->name);
      const bool level = net.constant() ? net.value : before.nets.at(net.bit);
      stage.side[input->name] = level;
      stage.when += (stage.when.empty() ? "" : "&") + std::string(level ? "" : "!") + input->name;
    }
    stage.positive = stage.rises == static_cast<bool>(after.nets.at(stage.from));
    out.stages.push_back(stage);
    bit = taken->from;
  }
  std::reverse(out.stages.begin(), out.stages.end());

  // Every side input must hold still without a glitch: its driver has no toggling input, or one
  // that its state masks and that is itself clean. A driver whose toggling inputs cancel (two or
  // more) may glitch, and the transient then crosses half the rail where logic sees none.
  std::map<int, std::string> verdict;  // net -> "" when clean, else the instance that may glitch
  std::function<std::string(int)> glitch = [&](int bit) -> std::string {
    if (auto known = verdict.find(bit); known != verdict.end()) return known->second;
    std::string found;
    if (auto driver = driven_by.find(bit); driver != driven_by.end()) {
      const auto& instance = netlist.instances[driver->second];
      int moving = 0;
      for (const auto* input : catalog.cell(instance.cell).inputs()) {
        const auto& net = instance.pins.at(input->name);
        if (!net.constant() && toggling.count(net.bit)) ++moving;
      }
      if (moving > 1) {
        found = instance.name + " (" + std::to_string(moving) + " toggling inputs)";
      } else {
        for (const auto* input : catalog.cell(instance.cell).inputs()) {
          const auto& net = instance.pins.at(input->name);
          if (!net.constant() && found.empty()) found = glitch(net.bit);
        }
      }
    }
    verdict[bit] = found;
    return found;
  };
  for (const auto& stage : out.stages)
    for (const auto& [pin, level] : stage.side) {
      const auto& net = netlist.instances[stage.instance].pins.at(pin);
      if (net.constant()) continue;
      const std::string cause = glitch(net.bit);
      if (!cause.empty())
        throw std::runtime_error(label + ": side input " + stage.name + "/" + pin + " holds still in logic but may glitch, through " + cause);
    }
  return out;
}

}  // namespace opgate::paths
