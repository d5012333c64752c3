#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "context.h"

namespace opgate::cluster {

// What `opgate cluster` prints: the pin loads once, then for each vector the port values,
// the census, the load capacitance and the summed leakage, at vdd or at each of volts
void print_summary(const Context& context, const std::filesystem::path& netlist_file, const std::string& top,
                   const std::vector<std::string>& vectors, const std::vector<double>& volts, std::ostream& out);

}  // namespace opgate::cluster
