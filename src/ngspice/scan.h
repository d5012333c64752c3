#pragma once

#include <string>
#include <string_view>

namespace opgate::ngspice {

// A SendChar line is "stdout ..." or "stderr ...". Returns the reason when the line
// marks the running analysis failed, or an empty string when it does not. The two lines
// of dynamic gmin stepping that completes are no failure, because its last Newton solve is
// at the deck's own gmin. Stepping that fails, source stepping and a transient op are.
std::string failure_reason(std::string_view line);

// True for the two lines of dynamic gmin stepping that completes.
bool completed_gmin_stepping(std::string_view line);

}  // namespace opgate::ngspice
