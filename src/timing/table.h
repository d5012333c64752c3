#pragma once

#include <vector>

namespace opgate::timing {

// Two-axis NLDM table: rows follow input slew (index_1), columns output load (index_2).
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // values[row][column]

  // Throws std::invalid_argument for an axis of fewer than 2 points, an axis that does
  // not strictly increase, a matrix of another shape, or a value that is not finite.
  void check() const;

  // Bilinear in the bracketing cell, as OpenSTA does it. A point off the grid takes the
  // first or last interval of that axis, so it is extrapolated linearly. Checks first.
  double at(double x1, double x2) const;
};

}  // namespace opgate::timing
