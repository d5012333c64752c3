#pragma once

#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"
#include "timing/arcs.h"
#include "timing/waveform.h"

namespace opgate::timing {

// chgtol of every timing transient. At ngspice's 1e-14 C the truncation-error control
// ignores the femtocoulomb charge of a lightly loaded output, and 20% to 80% times came out
// 11% long at 10 ps steps.
inline constexpr double transient_chgtol = 1e-17;

inline constexpr int grid_points = 7;
inline constexpr double first_slew = 0.01e-9;  // s
inline constexpr double first_load = 0.5e-15;  // F
// loads of the max_capacitance search, each run at the largest table slew
inline const std::vector<double> search_loads = {16e-15, 64e-15};
// secant steps after them, and how near the largest slew the last must come
inline constexpr int search_steps = 4;
inline constexpr double search_tolerance = 0.01;

// Thresholds and largest table slew from the kit header of the corner. Throws when a
// rise and a fall threshold differ or slew_derate_from_library is not 1.
Thresholds header_thresholds(const LibertyHeader& header);

// count points from first to last in equal ratios
std::vector<double> geometric(double first, double last, int count);

// The load at which a transition reaches target, on the line through two (load, transition)
// points. Throws when the line does not rise.
double load_for_transition(double load_a, double transition_a, double load_b, double transition_b, double target);

// The input source's points for one ramp from start, 0 to 100% in ramp seconds
std::string ramp_points(double vdd, double start, double ramp, bool rising);

// The longest output transition among edges, 0 for none
double slowest_transition(const std::vector<Edge>& edges);

// The search's stopping rule: within search_tolerance of the largest slew, either side
bool near_max_transition(double transition, double max_transition);

// An arc's output rise and fall from the edges measured at its input's rise and fall
struct OutputEdges {
  Edge rise, fall;
};
OutputEdges output_edges(bool positive, const Edge& input_rise, const Edge& input_fall);

// Every arc of the cell on the grid, as build/char/CORNER/CELL.timing.json holds it (SI units),
// with the check between grid points and the points it added. The decks, one per slew, run on
// up to jobs ngspice workers at once.
nlohmann::json characterise_timing(const Context& context, const Cell& cell, int jobs = 1);

}  // namespace opgate::timing
