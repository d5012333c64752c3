#include "leakage/replay.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>

#include "deck.h"
#include "figures.h"
#include "leakage/leakage.h"
#include "liberty/parser.h"
#include "simulate.h"

namespace opgate {

namespace {

double power_unit(const liberty::Group& library) {
  auto unit = library.simple("leakage_power_unit");
  if (!unit) throw std::runtime_error("Liberty has no leakage_power_unit");
  return power_unit_watts(*unit);
}

}  // namespace

void check_header_file(const std::filesystem::path& path) {
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) throw std::runtime_error("model header " + path.string() + " is not a file");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read model header " + path.string());
  size_t offset = 0;
  for (char c; in.get(c); ++offset) {
    const auto byte = static_cast<unsigned char>(c);
    if ((byte < 0x20 && c != '\n' && c != '\r' && c != '\t') || byte == 0x7f) {
      char said[120];
      std::snprintf(said, sizeof said, "byte 0x%02x at offset %zu", byte, offset);
      throw std::runtime_error("model header " + path.string() + " is not SPICE text: " + said);
    }
  }
  if (offset == 0) throw std::runtime_error("model header " + path.string() + " is empty");
}

std::vector<ReplayRow> replay_leakage(const Context& context, const std::filesystem::path& liberty_file,
                                      const std::filesystem::path& header_file) {
  const auto library = liberty::parse_file(liberty_file);
  const double unit = power_unit(library);
  const double vdd = context.corner.vdd;

  std::string header;
  if (header_file.empty())
    header = model_lines(context) + ".option " + context.options +
             "\n.temp " + format_number(context.corner.temp);
  else {
    check_header_file(header_file);
    header = ".include " + header_file.string();
  }

  std::vector<ReplayRow> rows;
  const auto cells = library.children("cell");
  if (cells.empty()) throw std::runtime_error(liberty_file.string() + " holds no cell");
  for (const auto* group : cells) {
    const std::string kit_name = group->args.at(0);
    if (kit_name.rfind(context.kit.cell_prefix, 0) != 0) throw std::runtime_error("cell " + kit_name + " is not of the kit");
    const Cell& cell = context.cell(kit_name);

    // States in the order the file gives them
    std::vector<State> states;
    std::vector<ReplayRow> cell_rows;
    for (const auto* leakage : group->children("leakage_power")) {
      auto when = leakage->simple("when");
      auto value = leakage->number("value");
      if (!when || !value) throw std::runtime_error(kit_name + " has a leakage_power group without when or value");
      states.push_back(cell.parse_when(*when));
      cell_rows.push_back({cell.name, *when, *value * unit, 0, 0});
    }
    if (states.empty()) throw std::runtime_error(kit_name + " has no leakage_power group");

    std::string saves;
    std::vector<StateProbes> probes;
    std::string instances = state_instances(context, cell, states, probes, saves);
    auto deck = render_file(context.deck("leakage_op.sp"), {{"cell", cell.name},
                                                           {"corner", context.corner.name},
                                                           {"options", context.options},
                                                           {"header", header},
                                                           {"netlist", netlist_lines(context, {cell.name})},
                                                           {"vdd", format_number(vdd)},
                                                           {"instances", instances},
                                                           {"saves", saves}});
    Simulated simulated;
    try {
      simulated = simulate(deck, context.cache, context.root, cell.name + " leakage replay");
    } catch (const ngspice::SimulationError& error) {
      if (header_file.empty()) throw;
      throw ngspice::SimulationError("replay of " + cell.name + " with model header " + header_file.string() + ": " + error.what());
    }
    for (const auto& stepped : simulated.outcome.gmin_stepped)
      ngspice::progress(cell.name + " leakage replay: reached by completed gmin stepping at " + stepped);
    const auto& point = simulated.outcome.analysis("op");
    for (size_t s = 0; s < states.size(); ++s) {
      auto& row = cell_rows[s];
      std::vector<double> rail;
      for (const auto& probe : probes[s].probes) rail.push_back(read_probe(point, probe).rail());
      row.fresh = vdd * rail[larger_leakage(rail)];
      row.error_pct = relative_error_pct(row.liberty, row.fresh);
      rows.push_back(row);
    }
  }
  return rows;
}

}  // namespace opgate
