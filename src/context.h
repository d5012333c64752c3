#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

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
  std::string view = "plain";
  Cache cache{"build/cache"};

  std::filesystem::path deck(const std::string& name) const { return root / "decks" / name; }
  std::filesystem::path results_folder() const;                        // build/char/VIEW/CORNER
  std::filesystem::path characterised(const std::string& cell) const;  // build/char/VIEW/CORNER/CELL.json
  std::filesystem::path timed(const std::string& cell) const;          // build/char/VIEW/CORNER/CELL.timing.json
  std::filesystem::path cluster_folder() const;                        // build/cluster/VIEW/CORNER

  // The library set of the corner and view: tt for the plain view, tt_extracted for the other,
  // written as build/lib/SET/opgate_SET.lib.
  std::string library_set() const;
  std::filesystem::path merged_library() const;

  // The netlist a cell of this view is simulated from: the kit's SPICE, or build/extract/CELL.spice
  std::filesystem::path cell_netlist(const std::string& cell) const;
  std::string kit_cell(const std::string& cell) const { return kit.cell_prefix + cell; }

  // A catalog cell by its short name or the kit's full one (fa_1, sky130_fd_sc_hd__fa_1)
  const Cell& cell(const std::string& name) const;
};

// Every catalog cell against the kit netlist's .subckt: the same pins in the same order.
// Throws naming the cell and the first pin that differs.
void check_catalog_against_kit(const Catalog& catalog, const Kit& kit);

// Reads the kit and the catalog and checks them against each other before anything is run.
Context make_context(const std::filesystem::path& root, const std::string& kit, const std::string& corner,
                     const std::string& options = baseline_options, const std::string& view = "plain");

// The netlist views of a cell, in the order commands list them
inline const std::vector<std::string> views = {"plain", "extracted"};

// Throws naming the views when the name is not one of them.
void check_view(const std::string& view);

// One token of an option string, e.g. option_value("reltol=1e-4 gmin=1e-17", "gmin") == "1e-17".
std::string option_value(const std::string& options, const std::string& name);
std::string with_option(const std::string& options, const std::string& name, const std::string& value);

std::string format_number(double value);

// As format_number, but nan and inf print too, for messages about bad values
std::string format_any(double value);

// The shortest text from 9 digits up that reads back as exactly this value. For a sweep step,
// where ngspice adds the step 36 times and nine digits put a point off its grid voltage.
std::string format_exact(double value);

// The deck lines that bring in the cells' netlists. The plain view includes the kit's SPICE, so
// its decks read as they did before views existed and their cache entries stay valid. The
// extracted view writes "* view extracted" and each cell's extracted netlist in place, which
// keeps the deck free of paths into the tree (a fault's copy gets the same key and stored text).
std::string netlist_lines(const Context& context, const std::vector<std::string>& cells);

// Fields every cell deck template shares: cell, corner, options, models, netlist, temp, vdd.
// A deck of several cells (the cluster's) names them in netlist_cells.
std::map<std::string, std::string> deck_fields(const Context& context, const std::string& cell, const std::string& options,
                                               const std::vector<std::string>& netlist_cells = {});

// The lines of the combined models' section for the corner's process, with whole paths.
// Including these loads in about 0.6 s where ".lib FILE tt" took 8 s, because ngspice
// then reads every section of the file.
std::string model_lines(const Context& context);

}  // namespace opgate
