#pragma once

#include <nlohmann/json_fwd.hpp>

#include "context.h"

namespace opgate {

// Leakage sweeps at the run's gmin and a hundredth of it, the fit of every state, its
// error at unseen points, and pin capacitance. Failures are listed in "failures".
nlohmann::json characterise(const Context& context, const Cell& cell);

}  // namespace opgate
