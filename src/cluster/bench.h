#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "context.h"

namespace opgate::cluster {

// The three fixed vectors of the cluster runs
inline const std::vector<std::string> fixed_vectors = {"a=0x00,b=0x00", "a=0xFF,b=0xFF", "a=0xA5,b=0x3C"};

// Rail voltages such as "0.9,1.35", each in (0, vdd] and given once. Throws for an empty list,
// an item that is not a number, a voltage out of range or one given twice.
std::vector<double> parse_volts(const std::string& text, double vdd);

// Census, load capacitance, summed profile and direct DC run of each vector at each rail voltage,
// with the method's domain and the error at every point, as build/cluster/CORNER/TOP_leakage.json
// holds it. The direct decks run on up to jobs ngspice workers at once.
nlohmann::json cluster_leakage(const Context& context, const std::filesystem::path& netlist_file, const std::string& top,
                               const std::vector<std::string>& vectors, const std::vector<double>& volts, int jobs);

}  // namespace opgate::cluster
