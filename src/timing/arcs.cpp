#include "timing/arcs.h"

#include <stdexcept>

#include "logic.h"

namespace opgate::timing {

std::vector<TimingArc> timing_arcs(const Cell& cell) {
  const auto inputs = cell.inputs();
  std::vector<TimingArc> arcs;
  for (const Pin* output : cell.outputs()) {
    if (!output->three_state.empty())
      throw std::runtime_error(cell.name + "/" + output->name + " is a three-state output; its enable and disable arcs are not built");
    for (size_t related = 0; related < inputs.size(); ++related) {
      const size_t sides = inputs.size() - 1;
      for (size_t code = 0; code < (size_t{1} << sides); ++code) {
        // first side input most significant, as Cell::states
        std::map<std::string, bool> values;
        std::string when;
        size_t bit = sides;
        for (size_t k = 0; k < inputs.size(); ++k) {
          if (k == related) continue;
          const bool level = (code >> --bit) & 1;
          values[inputs[k]->name] = level;
          when += (when.empty() ? "" : "&") + std::string(level ? "" : "!") + inputs[k]->name;
        }
        auto low = values, high = values;
        low[inputs[related]->name] = false;
        high[inputs[related]->name] = true;
        const bool at_low = evaluate(output->function, low), at_high = evaluate(output->function, high);
        if (at_low == at_high) continue;
        arcs.push_back({output->name, inputs[related]->name, values, when, at_high});
      }
    }
  }
  return arcs;
}

}  // namespace opgate::timing
