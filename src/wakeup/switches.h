#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"

namespace opgate::switches {

struct Switch {
  std::string device;  // sky130_fd_pr__pfet_01v8
  double length = 0;   // um
  double width = 0;    // um

  std::string type() const;   // the device without the kit's prefix: pfet_01v8
  std::string label() const;  // pfet_01v8 W=4
};

struct SwitchList {
  std::vector<Switch> all;
  std::vector<Switch> ci;
};

// designs/switches.toml. Throws for a missing or garbled file, an unknown key, a width or
// length that is not a positive finite number, a width given twice, or a CI switch that the
// list does not hold.
SwitchList read_switches(const std::filesystem::path& file);

// "ci" or "release"; any other scope throws
std::vector<Switch> in_scope(const SwitchList& list, const std::string& scope);

// Every switch, and the same switch with its length doubled, against the bins of its device
// in the corner's model section, by ngspice's rule: a bin holds a size when each of L and W
// lies within its limits, either limit counted in with 1 nm to spare. Throws naming the
// switch and its L for a device the section does not define or a size that no bin holds.
// Runs no deck.
void check_bins(const Context& context, const std::vector<Switch>& switches);

// V and A, vsd ascending from 0 to vdd
struct Curve {
  std::vector<double> vsd, isd;
};

inline constexpr double rlin_span = 0.1;  // of vdd

// The inverse slope of the least-squares line through the origin over the points with
// 0 <= vsd <= 0.1 vdd. Throws for fewer than 3 such points, a negative or descending vsd, a
// first point off 0, a last point short of vdd, or a current that is not positive at any
// vsd > 0 of the fitted range (a swapped source and drain or a reversed current sense).
double rlin(const Curve& on, double vdd);
size_t rlin_points(const Curve& on, double vdd);

struct Characterised {
  Switch sw;
  Curve on, off;
  double rlin = 0;  // ohm
  double ioff = 0;  // A at vsd = vdd
  std::string key;  // cache key of the device's deck
  std::vector<std::string> gmin_stepped;
};

// The deck of one device type, stepping every width of switches, which must all be of that device
std::string iv_deck(const Context& context, const std::vector<Switch>& switches);

// One deck per device type, up to jobs at once; the results come back in the order of switches
std::vector<Characterised> characterise(const Context& context, const std::vector<Switch>& switches, int jobs = 1);

std::filesystem::path results_file(const Context& context);  // build/char/CORNER/switches.json

// The scope, ci or release, says which switches the table holds; the benches write every
// listed switch as release. Any other scope throws.
nlohmann::json to_results(const Context& context, const std::string& scope, const std::vector<Characterised>& switches);

// build/char/CORNER/switches.json, its checksum checked; throws when it is missing
std::vector<Characterised> read_characterised(const std::filesystem::path& file);

// Throws naming the label when the switch is not among them
const Characterised& find(const std::vector<Characterised>& all, const Switch& sw);

}  // namespace opgate::switches
