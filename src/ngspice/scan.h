#pragma once

#include <string>
#include <string_view>

namespace opgate::ngspice {

// A SendChar line is "stdout ..." or "stderr ...". Returns the reason when the line
// marks the running analysis failed, or an empty string when it does not. Where a deck
// allows it, dynamic gmin stepping that starts and completes is no failure, because
// its last Newton solve is at the deck's own gmin.
std::string failure_reason(std::string_view line, bool allow_gmin_stepping = false);

// True for the two lines of dynamic gmin stepping that completes.
bool completed_gmin_stepping(std::string_view line);

}  // namespace opgate::ngspice
