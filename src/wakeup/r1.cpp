#include "wakeup/r1.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "context.h"

namespace opgate::cluster {

SteadyState steady_state(const std::function<double(double)>& profile, double rlin, double vdd, double vsleep) {
  if (!(rlin > 0) || !std::isfinite(rlin))
    throw std::invalid_argument("r1: the switch resistance " + format_any(rlin) + " ohm is not a positive number");
  if (!(vsleep < vdd) || !std::isfinite(vdd))
    throw std::invalid_argument("r1: Vsleep " + format_any(vsleep) + " V is not below Vdd " + format_any(vdd) + " V");

  // In terms of the drop d = vdd - VV, which near vdd keeps digits that VV would lose
  auto balance = [&](double drop) { return drop / rlin - profile(vdd - drop); };
  const std::string interval = "(" + format_number(vsleep) + ", " + format_number(vdd) + ") V";

  // Scan up from vsleep for the first sign change, because VV rises from vsleep and stops there
  constexpr int steps = 4096;
  const double span = vdd - vsleep;
  double above = span;  // drop at which the balance is still positive
  if (!(balance(above) > 0))
    throw std::runtime_error("r1: the switch cannot lift the rail off Vsleep; no root of the r1 equation in " + interval);
  double below = -1;
  for (int k = 1; k <= steps; ++k) {
    const double drop = k == steps ? 0.0 : span * (steps - k) / steps;
    if (balance(drop) <= 0) {
      below = drop;
      break;
    }
    above = drop;
  }
  if (below < 0 || (below == 0 && balance(0) == 0 && profile(vdd) == 0))
    throw std::runtime_error("r1: the profile never balances the switch current; no root of the r1 equation in " + interval);
  if (below == 0 && balance(0) == 0) throw std::runtime_error("r1: the root lies at Vdd itself, outside " + interval);

  for (int k = 0; k < 200; ++k) {
    const double middle = 0.5 * (above + below);
    if (middle == above || middle == below) break;
    (balance(middle) > 0 ? above : below) = middle;
  }
  const double drop = 0.5 * (above + below);
  return {vdd - drop, drop};
}

bool ToleranceMove::held() const { return move < tolerance_move_limit; }

ToleranceMove tolerance_move(double looser_drop, double tighter_drop) {
  if (!(looser_drop > 0) || !(tighter_drop > 0))
    throw std::runtime_error("the drop Vdd - r1 is not positive (" + format_any(looser_drop) + " V, then " + format_any(tighter_drop) +
                             " V at the tighter tolerance)");
  return {tighter_drop, std::abs(tighter_drop - looser_drop) / tighter_drop};
}

double R1Point::r1_error() const { return std::abs(model_r1 - direct_r1) / direct_r1; }
double R1Point::drop_error() const { return std::abs(model_drop - direct_drop) / direct_drop; }

Worst worst_of(const std::vector<R1Point>& points, double (R1Point::*error)() const) {
  if (points.empty()) throw std::invalid_argument("no switch configuration to take the worst of");
  Worst worst{0, (points[0].*error)()};
  for (size_t k = 1; k < points.size(); ++k)
    if ((points[k].*error)() > worst.error) worst = {k, (points[k].*error)()};
  return worst;
}

}  // namespace opgate::cluster
