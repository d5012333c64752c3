#include "figures.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace opgate {

namespace {

void check_items(const std::vector<Named>& items, const char* what) {
  if (items.empty()) throw std::invalid_argument(std::string(what) + " of an empty list");
  for (const Named& item : items)
    if (std::isnan(item.value)) throw std::invalid_argument(std::string(what) + ": " + item.name + " is NaN");
}

}  // namespace

// Ties keep the first item in list order.
Named worst(const std::vector<Named>& items) {
  check_items(items, "worst");
  return *std::max_element(items.begin(), items.end(),
                           [](const Named& a, const Named& b) { return a.value < b.value; });
}

Named least(const std::vector<Named>& items) {
  check_items(items, "least");
  return *std::min_element(items.begin(), items.end(),
                           [](const Named& a, const Named& b) { return a.value < b.value; });
}

double median(std::vector<double> values) {
  if (values.empty()) throw std::invalid_argument("median of an empty list");
  for (double value : values)
    if (std::isnan(value)) throw std::invalid_argument("median of a list holding NaN");

  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  if (values.size() % 2 == 1) return values[middle];
  return (values[middle - 1] + values[middle]) / 2;
}

double unseen_error_over_bound(double fitted, double measured) {
  if (!std::isfinite(fitted) || !std::isfinite(measured))
    throw std::invalid_argument("unseen-point error of a non-finite current");
  const double bound = std::max(0.05 * std::abs(measured), 10e-12);
  return std::abs(fitted - measured) / bound;
}

double relative_error_pct(double value, double reference) {
  if (!std::isfinite(value) || !std::isfinite(reference))
    throw std::invalid_argument("relative error of a non-finite value");
  if (reference == 0) throw std::invalid_argument("relative error against a zero reference");
  return 100 * std::abs(value - reference) / std::abs(reference);
}

}  // namespace opgate
