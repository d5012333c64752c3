#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "cache.h"
#include "catalog.h"
#include "kit.h"

namespace opgate {

// The baseline option string. gmin sits far below the default 1e-12 S because each
// junction shunt would otherwise carry more than most 25 C state currents. The raised
// iteration limits let Newton converge at low rail voltages without gmin stepping.
inline constexpr const char* baseline_options = "reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap";

struct Context {
  std::filesystem::path root;  // project root: decks/, cells/, build/
  Kit kit;
  Corner corner;
  Catalog catalog;
  std::string options = baseline_options;
  Cache cache{"build/cache"};

  std::filesystem::path deck(const std::string& name) const { return root / "decks" / name; }
  std::filesystem::path characterised(const std::string& cell) const;  // build/char/CORNER/CELL.json
  std::filesystem::path timed(const std::string& cell) const;          // build/char/CORNER/CELL.timing.json
  std::string kit_cell(const std::string& cell) const { return kit.cell_prefix + cell; }

  // A catalog cell by its short name or the kit's full one (fa_1, sky130_fd_sc_hd__fa_1)
  const Cell& cell(const std::string& name) const;
};

// Every catalog cell against the kit netlist's .subckt: the same pins in the same order.
// Throws naming the cell and the first pin that differs.
void check_catalog_against_kit(const Catalog& catalog, const Kit& kit);

// Reads the kit and the catalog and checks them against each other before anything is run.
Context make_context(const std::filesystem::path& root, const std::string& kit, const std::string& corner,
                     const std::string& options = baseline_options);

// One token of an option string, e.g. option_value("reltol=1e-4 gmin=1e-17", "gmin") == "1e-17".
std::string option_value(const std::string& options, const std::string& name);
std::string with_option(const std::string& options, const std::string& name, const std::string& value);

std::string format_number(double value);

// The shortest text from 9 digits up that reads back as exactly this value. For a sweep step,
// where ngspice adds the step 36 times and nine digits put a point off its grid voltage.
std::string format_exact(double value);

// Fields every cell deck template shares: cell, corner, options, models, netlist, temp, vdd.
std::map<std::string, std::string> deck_fields(const Context& context, const std::string& cell, const std::string& options);

// The lines of the combined models' section for the corner's process, with whole paths.
// Including these loads in about 0.6 s where ".lib FILE tt" took 8 s, because ngspice
// then reads every section of the file.
std::string model_lines(const Context& context);

}  // namespace opgate
