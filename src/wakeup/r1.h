#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace opgate::cluster {

// The steady-state virtual Vdd behind a header switch of linear resistance rlin
struct SteadyState {
  double r1 = 0;    // V
  double drop = 0;  // Vdd - r1, V, solved for directly so that it keeps its digits
};

// The root in (vsleep, vdd) of (vdd - VV)/rlin - profile(VV) = 0 that VV meets first as it
// rises from vsleep. The profile is the cluster's leakage in A at a rail of VV. Throws for
// rlin not positive, vsleep not below vdd, and a profile with no root in the interval.
SteadyState steady_state(const std::function<double(double)>& profile, double rlin, double vdd, double vsleep = 0);

// The drop of a direct run at two tolerances, the second ten times tighter
struct ToleranceMove {
  double drop = 0;          // V, at the tighter tolerance
  double move = 0;          // |drop - looser drop| / drop
  bool held() const;        // moved by less than tolerance_move_limit
};

inline constexpr double tolerance_move_limit = 0.01;

// Throws for a drop that is not positive at either tolerance.
ToleranceMove tolerance_move(double looser_drop, double tighter_drop);

// One switch configuration: the model against the direct run
struct R1Point {
  std::string label;   // "pfet_01v8 W=4, a=0xA5,b=0x3C"
  double model_r1 = 0;
  double direct_r1 = 0;
  double model_drop = 0;
  double direct_drop = 0;
  double r1_error() const;    // |model - direct| / direct
  double drop_error() const;
};

// The largest error over the points, the first of equal ones. Throws for no points.
struct Worst {
  size_t index = 0;
  double error = 0;
};
Worst worst_of(const std::vector<R1Point>& points, double (R1Point::*error)() const);

}  // namespace opgate::cluster
