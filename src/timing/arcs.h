#pragma once

#include <map>
#include <string>
#include <vector>

#include "catalog.h"

namespace opgate::timing {

// One sensitised arc: the related input toggles while every other input holds its side state.
struct TimingArc {
  std::string output;
  std::string related;
  std::map<std::string, bool> side;  // the other inputs
  std::string when;                  // "B&!CIN", the side state as Liberty writes it; empty without side inputs
  bool positive = true;              // output follows the related input
  std::string sense() const { return positive ? "positive_unate" : "negative_unate"; }
};

// Every output and related input, every side state of the other inputs under which the output
// follows the related input or its complement; catalog order of outputs, inputs and states.
// Throws for a cell with a three-state output, whose enable and disable arcs are not built.
std::vector<TimingArc> timing_arcs(const Cell& cell);

}  // namespace opgate::timing
