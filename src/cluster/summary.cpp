#include "cluster/summary.h"

#include <cstdarg>
#include <cstdio>
#include <set>

#include <nlohmann/json.hpp>

#include "cluster/census.h"
#include "cluster/netlist.h"

namespace opgate::cluster {

namespace {

std::string printed(const char* format, ...) __attribute__((format(printf, 1, 2)));

std::string printed(const char* format, ...) {
  char line[512];
  va_list arguments;
  va_start(arguments, format);
  std::vsnprintf(line, sizeof line, format, arguments);
  va_end(arguments);
  return line;
}

std::string hex(std::uint64_t value, std::size_t width) {
  char text[40];
  std::snprintf(text, sizeof text, "0x%0*llX", static_cast<int>((width + 3) / 4), static_cast<unsigned long long>(value));
  return text;
}

}  // namespace

void print_summary(const Context& context, const std::filesystem::path& netlist_file, const std::string& top,
                   const std::vector<std::string>& vectors, const std::vector<double>& volts, std::ostream& out) {
  const Netlist netlist = read_mapped(netlist_file, top, context.catalog, context.kit.cell_prefix);
  std::vector<std::map<std::string, std::uint64_t>> parsed;
  for (const auto& text : vectors) parsed.push_back(parse_vector(text, netlist));
  const auto results = read_cell_results(context.results_folder(), netlist);
  const LoadCapacitance load = cluster_load(context, netlist, results);
  const double vdd = context.corner.vdd;

  out << "cluster " << top << " at " << context.corner.name << ", " << context.view << " view: " << netlist.instances.size() << " instances from "
      << netlist_file.string() << ", vdd " << printed("%g", vdd) << " V\n\n";

  // pin loads
  out << printed("%-10s %-6s %9s %9s %9s %9s\n", "cell", "pin", "instances", "ours_fF", "kit_fF", "ours/kit");
  for (const auto& pin : load.pins)
    out << printed("%-10s %-6s %9d %9.4f %9.4f %9.3f\n", pin.cell.c_str(), pin.pin.c_str(), pin.instances, pin.ours * 1e15,
                   pin.kit * 1e15, pin.ours / pin.kit);

  for (std::size_t v = 0; v < vectors.size(); ++v) {
    const std::string& text = vectors[v];
    const Evaluation evaluation = evaluate(netlist, context.catalog, parsed[v]);
    const auto rows = census(netlist, evaluation, context.catalog);

    // ports
    out << "\nvector " << text << "\n";
    out << printed("%-8s %-9s %5s %s\n", "port", "direction", "width", "value");
    for (const auto* ports : {&netlist.inputs, &netlist.outputs})
      for (const auto& [port, bits] : *ports) {
        const std::uint64_t value = port_value(netlist, evaluation, port);
        out << printed("%-8s %-9s %5zu %s (%llu)\n", port.c_str(), ports == &netlist.inputs ? "input" : "output", bits.size(),
                       hex(value, bits.size()).c_str(), static_cast<unsigned long long>(value));
      }

    // census
    out << "\n" << printed("%-10s %-22s %6s %12s %12s\n", "cell", "when", "count", "state_pA", "weighted_pA");
    int instances = 0;
    for (const auto& row : rows) {
      const double current = state_current(results, row.cell, row.when, vdd, vdd);
      instances += row.count;
      out << printed("%-10s %-22s %6d %12.4f %12.4f\n", row.cell.c_str(), row.when.c_str(), row.count, current * 1e12,
                     row.count * current * 1e12);
    }
    const double total = summed_current(rows, results, vdd, vdd);
    out << printed("%-10s %-22s %6d %12s %12.4f\n", "total", "", instances, "", total * 1e12);

    out << printed("\nCL ours %.2f fF, kit %.2f fF, ours/kit %.3f\n", load.ours * 1e15, load.kit * 1e15, load.ours / load.kit);
    if (volts.empty()) {
      out << printed("summed leakage at %g V: %.4f nA (%zu states occupied)\n", vdd, total * 1e9, rows.size());
      continue;
    }

    // profile at the given rail voltages
    out << printed("\nsummed leakage profile, %zu states occupied\n", rows.size());
    out << printed("%10s %14s\n", "rail_V", "summed_pA");
    for (double rail : volts) out << printed("%10.6g %14.8g\n", rail, summed_current(rows, results, rail, vdd) * 1e12);
  }
}

}  // namespace opgate::cluster
