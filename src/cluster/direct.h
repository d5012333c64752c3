#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "cluster/netlist.h"
#include "context.h"
#include "ngspice/session.h"

namespace opgate::cluster {

// A node of the cluster deck other than the rail and ground, with its logic level
struct Node {
  std::string name;  // n<bit> for a net, x<instance>_<pin> for an output left open
  bool level = false;
};

struct NetReading {
  std::string node;
  bool level = false;
  double volts = 0;
};

// One operating point of the direct run
struct DirectPoint {
  double rail = 0;            // V
  double current = 0;         // A across the half-rail cut, from the replay: the cluster's leakage
  double ground_current = 0;  // A through vgnd, for the record
  double rail_current = 0;    // A from vrail, for the record (both in doc/cluster_direct.md)
  std::vector<NetReading> nets;
};

// A pin of a replayed instance: its voltage and the current its source drives into it
struct PinCurrent {
  double volts = 0;  // V
  double into = 0;   // A
};

// The current into every pin above half the rail. Summed over every instance, this is the
// current that crosses from the high nodes of the cluster to the low ones. Current between
// two high pins of one instance, such as an on pfet's share of the solver's error in the pin
// voltages, cancels. Throws for a rail that is not positive.
double high_side_current(const std::vector<PinCurrent>& pins, double rail);

struct DirectRun {
  std::string vector;  // a=0xA5,b=0x3C
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors, with the commands that needed gmin stepping
  std::string replay_key;
  ngspice::Outcome replay;   // without vectors
  std::vector<DirectPoint> points;  // in the order of the volts it was given
};

// "a=0xA5,b=0x3C", ports in name order
std::string vector_text(const std::map<std::string, std::uint64_t>& vector);

// Nodes that the deck sets and saves, in deck order: driven nets by bit, then open outputs.
// Throws for a driven net without a value in the evaluation.
std::vector<Node> cluster_nodes(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                                const std::map<std::string, std::uint64_t>& vector);

// The instance lines of the cluster: power pins on node rail, ground pins on vss, nets on n<bit>,
// and constants and primary inputs tied to rail or vss by their level, except the input bits of
// driven, which stay on their nets n<bit> for a source of the deck's own
std::string instance_lines(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                           const std::map<std::string, std::uint64_t>& vector, const std::set<int>& driven = {});

// "n<bit>", the deck node of a net
std::string net_node(int bit);

// The catalog cells of the netlist, once each in name order, for the deck's netlist lines
std::vector<std::string> netlist_cells(const Context& context, const Netlist& netlist);

// The whole cluster on one ideal rail source, its ground returning through vgnd, with every
// net saved and an operating point at each of volts.
std::string direct_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const std::vector<double>& volts);

// Each "; sweep point K" of a replay's stepped list gains the rail voltage of that point, the
// sweep going through the points in rising rail order; a K that is not a point throws.
void name_sweep_points(std::vector<std::string>& stepped, const std::vector<DirectPoint>& points);

// Every instance alone, each pin that is not at ground held by its own source at the voltage
// of its node at each point of the direct run (rail pins at the rail).
std::string replay_deck(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                        const std::map<std::string, std::uint64_t>& vector, const std::vector<DirectPoint>& points);

// Runs the direct deck through the cache, then the replay of its points. A point reached by
// completed dynamic gmin stepping is named in outcome.gmin_stepped or replay.gmin_stepped by the
// alter before it. Any other failure throws.
DirectRun run_direct(const Context& context, const Netlist& netlist, const Evaluation& evaluation,
                     const std::map<std::string, std::uint64_t>& vector, const std::vector<double>& volts);

// One run of a vector from runs of parts of its points: the points in the order of volts, keys
// listed, seconds added and stepped points listed part by part. Throws for runs of other vectors,
// a voltage run twice, one missing or one not asked for.
DirectRun join_runs(const std::vector<DirectRun>& parts, const std::vector<double>& volts);

// n vT ln(1.05), the offset of a net from its level that changes a subthreshold current by 5%
double level_tolerance(double temp_celsius, double ideality = 1.5);

// True when every net sits within tolerance of its level (the rail for 1, 0 V for 0)
bool settled(const DirectPoint& point, double tolerance);

// Lowest rail voltage of the domain: every point at or above it is settled, and the point
// just below it is not. Points of several vectors may be mixed; all points at one rail
// voltage must be settled. Empty when the highest point is not settled or there are none.
std::optional<double> domain_floor(const std::vector<DirectPoint>& points, double tolerance);

// A model current against the direct run at one point
struct Compared {
  std::string vector;
  double volts = 0;
  double model = 0;   // A
  double direct = 0;  // A
  double error() const;  // |model - direct| / |direct|, infinite when direct is 0
};

struct WorstPoint {
  std::optional<Compared> worst;  // largest error at or above the floor
  double error = 0;
  std::vector<Compared> outside;  // every point below the floor, by vector then volts
};

// Ties go to the first point in input order. Without a floor every point is outside.
WorstPoint worst_point(const std::vector<Compared>& points, std::optional<double> floor);

}  // namespace opgate::cluster
