#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "catalog.h"

namespace opgate {

struct LogicError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Value of a Liberty function string: ! and ' for NOT, & and * for AND, ^ for XOR, | and +
// for OR, in rising order of binding, with parentheses and the constants 0 and 1.
// Throws for a syntax error or a variable without a value.
bool evaluate(const std::string& function, const std::map<std::string, bool>& values);

// Input levels of a state by pin name
std::map<std::string, bool> levels(const Cell& cell, const State& state);

// True when the pin is a three-state output whose driver is off in the state.
bool disabled(const Pin& pin, const Cell& cell, const State& state);

}  // namespace opgate
