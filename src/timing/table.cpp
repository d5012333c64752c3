#include "timing/table.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace opgate::timing {

namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.size() < 2)
    throw std::invalid_argument(std::string(name) + " has " + std::to_string(axis.size()) +
                                " point(s), a table needs at least 2");
  for (size_t k = 0; k < axis.size(); ++k) {
    if (!std::isfinite(axis[k]))
      throw std::invalid_argument(std::string(name) + " point " + std::to_string(k) + " is not finite");
    if (k > 0 && !(axis[k] > axis[k - 1]))
      throw std::invalid_argument(std::string(name) + " does not increase strictly at point " + std::to_string(k));
  }
}

// Lower point of the interval used for x; the end intervals also serve beyond the axis
size_t interval(const std::vector<double>& axis, double x) {
  size_t lower = 0;
  while (lower + 2 < axis.size() && x >= axis[lower + 1]) ++lower;
  return lower;
}

}  // namespace

void Table::check() const {
  check_axis(index_1, "index_1");
  check_axis(index_2, "index_2");
  if (values.size() != index_1.size())
    throw std::invalid_argument("values has " + std::to_string(values.size()) + " rows, index_1 has " +
                                std::to_string(index_1.size()) + " points");
  for (size_t row = 0; row < values.size(); ++row) {
    if (values[row].size() != index_2.size())
      throw std::invalid_argument("values row " + std::to_string(row) + " has " + std::to_string(values[row].size()) +
                                  " entries, index_2 has " + std::to_string(index_2.size()) + " points");
    for (double value : values[row]) {
      if (!std::isfinite(value))
        throw std::invalid_argument("values row " + std::to_string(row) + " holds a value that is not finite");
    }
  }
}

double Table::at(double x1, double x2) const {
  check();
  if (!std::isfinite(x1) || !std::isfinite(x2)) throw std::invalid_argument("table lookup at a point that is not finite");

  const size_t row = interval(index_1, x1);
  const size_t column = interval(index_2, x2);
  const double t = (x1 - index_1[row]) / (index_1[row + 1] - index_1[row]);
  const double u = (x2 - index_2[column]) / (index_2[column + 1] - index_2[column]);

  const double low_low = values[row][column];
  const double low_high = values[row][column + 1];
  const double high_low = values[row + 1][column];
  const double high_high = values[row + 1][column + 1];
  return (1 - t) * (1 - u) * low_low + (1 - t) * u * low_high + t * (1 - u) * high_low + t * u * high_high;
}

}  // namespace opgate::timing
