#pragma once

#include <string>
#include <vector>

namespace opgate {

struct Named {
  std::string name;
  double value = 0;
};

// Largest and smallest by value; throw on an empty list or a NaN.
Named worst(const std::vector<Named>& items);
Named least(const std::vector<Named>& items);

// Median of the values; the mean of the middle two for an even count. Throws on empty or NaN.
double median(std::vector<double> values);

// Error of a fitted current at an unseen point as a multiple of the bound, max(5% of |measured|, 10 pA).
double unseen_error_over_bound(double fitted, double measured);

// |a - b| / |b| in percent; throws when b is zero or either is not finite.
double relative_error_pct(double value, double reference);

}  // namespace opgate
