#include "leakage/fit.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace opgate {

namespace {

void check_series(const ChebyshevFit& fit, double volts) {
  if (fit.coefficients.empty()) throw std::invalid_argument("Chebyshev fit has no coefficients");
  if (!(fit.vdd > 0) || !std::isfinite(fit.vdd))
    throw std::invalid_argument("Chebyshev fit has vdd " + std::to_string(fit.vdd) + ", must be positive");
  if (!std::isfinite(volts)) throw std::invalid_argument("Chebyshev fit evaluated at a non-finite voltage");
}

// Clenshaw sum of c_k T_k(x)
double clenshaw(const std::vector<double>& c, double x) {
  double next = 0;
  double after = 0;
  for (std::size_t k = c.size(); k-- > 1;) {
    const double current = c[k] + 2 * x * next - after;
    after = next;
    next = current;
  }
  return c[0] + x * next - after;
}

void check_rule(const FitRule& rule) {
  if (rule.max_degree < 1) throw std::invalid_argument("fit rule max_degree must be at least 1");
  if (!(rule.point_fraction >= 0) || !std::isfinite(rule.point_fraction) || !(rule.peak_fraction >= 0) ||
      !std::isfinite(rule.peak_fraction))
    throw std::invalid_argument("fit rule tolerance fractions must be finite and not negative");
  if (!(rule.weight_floor > 0) || !std::isfinite(rule.weight_floor))
    throw std::invalid_argument("fit rule weight_floor must be finite and positive");
}

// Returns the largest |I| after checking the sweep.
double check_sweep(const std::vector<double>& volts, const std::vector<double>& amps, double vdd) {
  if (volts.empty()) throw std::invalid_argument("leakage fit has no points");
  if (volts.size() != amps.size())
    throw std::invalid_argument("leakage fit has " + std::to_string(volts.size()) + " voltages but " +
                                std::to_string(amps.size()) + " currents");
  if (!(vdd > 0) || !std::isfinite(vdd))
    throw std::invalid_argument("leakage fit vdd " + std::to_string(vdd) + " must be finite and positive");

  double peak = 0;
  for (std::size_t i = 0; i < volts.size(); ++i) {
    if (!std::isfinite(volts[i]) || !std::isfinite(amps[i]))
      throw std::invalid_argument("leakage fit point " + std::to_string(i) + " is not finite");
    if (volts[i] < 0 || volts[i] > vdd)
      throw std::invalid_argument("leakage fit point " + std::to_string(i) + " at " + std::to_string(volts[i]) +
                                  " V lies outside 0 to " + std::to_string(vdd) + " V");
    peak = std::max(peak, std::abs(amps[i]));
  }

  // An all-zero curve means the ammeters were never read, and it would give infinite weights.
  if (peak == 0) throw std::invalid_argument("leakage fit currents are all zero");
  return peak;
}

}  // namespace

double ChebyshevFit::operator()(double volts) const {
  check_series(*this, volts);
  return clenshaw(coefficients, 2 * volts / vdd - 1);
}

double ChebyshevFit::slope(double volts) const {
  check_series(*this, volts);
  const std::size_t count = coefficients.size();
  if (count < 2) return 0;

  // derivative series in x
  std::vector<double> derivative(count + 1, 0.0);
  for (std::size_t k = count - 1; k >= 1; --k)
    derivative[k - 1] = derivative[k + 1] + 2.0 * static_cast<double>(k) * coefficients[k];
  derivative[0] /= 2;
  derivative.resize(count - 1);

  return clenshaw(derivative, 2 * volts / vdd - 1) * 2 / vdd;
}

std::vector<double> ChebyshevFit::monomial() const {
  check_series(*this, 0);
  const std::size_t count = coefficients.size();

  // powers of x
  std::vector<long double> in_x(count, 0.0L);
  std::vector<long double> previous(count, 0.0L);
  std::vector<long double> current(count, 0.0L);
  previous[0] = 1;
  in_x[0] += coefficients[0];
  if (count > 1) {
    current[1] = 1;
    in_x[1] += coefficients[1];
  }
  for (std::size_t k = 2; k < count; ++k) {
    std::vector<long double> next(count, 0.0L);
    for (std::size_t j = 0; j + 1 < count; ++j) next[j + 1] += 2 * current[j];
    for (std::size_t j = 0; j < count; ++j) next[j] -= previous[j];
    for (std::size_t j = 0; j <= k; ++j) in_x[j] += coefficients[k] * next[j];
    previous.swap(current);
    current.swap(next);
  }

  // x = s v - 1 with s = 2 / vdd
  const long double scale = 2.0L / vdd;
  std::vector<long double> in_v(count, 0.0L);
  for (std::size_t j = 0; j < count; ++j) {
    long double binomial = 1;
    long double power = 1;
    for (std::size_t m = 0; m <= j; ++m) {
      const long double sign = (j - m) % 2 == 0 ? 1.0L : -1.0L;
      in_v[m] += in_x[j] * binomial * power * sign;
      binomial = binomial * static_cast<long double>(j - m) / static_cast<long double>(m + 1);
      power *= scale;
    }
  }

  return std::vector<double>(in_v.begin(), in_v.end());
}

bool within_training_tolerance(double fitted, double measured, double peak, const FitRule& rule) {
  if (!std::isfinite(fitted) || !std::isfinite(measured) || !std::isfinite(peak))
    throw std::invalid_argument("training tolerance check given a non-finite value");
  if (peak < 0) throw std::invalid_argument("training tolerance check given a negative peak current");
  const double bound = std::max(rule.point_fraction * std::abs(measured), rule.peak_fraction * peak);
  return std::abs(fitted - measured) <= bound;
}

ChebyshevFit fit_degree(const std::vector<double>& volts, const std::vector<double>& amps, double vdd, int degree,
                        const FitRule& rule) {
  check_rule(rule);
  const double peak = check_sweep(volts, amps, vdd);
  const auto points = static_cast<Eigen::Index>(volts.size());
  if (degree < 0 || degree > points - 1)
    throw std::invalid_argument("fit degree " + std::to_string(degree) + " needs between 0 and " +
                                std::to_string(points - 1) + " for " + std::to_string(points) + " points");

  const Eigen::Index columns = degree + 1;
  Eigen::MatrixXd basis(points, columns);
  Eigen::VectorXd target(points);
  const double floor = rule.weight_floor * peak;
  for (Eigen::Index i = 0; i < points; ++i) {
    const double x = 2 * volts[i] / vdd - 1;
    const double weight = 1 / std::max(std::abs(amps[i]), floor);
    double before = 1;
    double now = x;
    basis(i, 0) = weight;
    if (columns > 1) basis(i, 1) = weight * x;
    for (Eigen::Index k = 2; k < columns; ++k) {
      const double next = 2 * x * now - before;
      before = now;
      now = next;
      basis(i, k) = weight * now;
    }
    target(i) = weight * amps[i];
  }

  const Eigen::VectorXd solution = basis.colPivHouseholderQr().solve(target);

  ChebyshevFit fit;
  fit.vdd = vdd;
  fit.coefficients.assign(solution.data(), solution.data() + solution.size());
  for (double c : fit.coefficients)
    if (!std::isfinite(c)) throw std::runtime_error("leakage fit at degree " + std::to_string(degree) +
                                                    " gave a non-finite coefficient");
  return fit;
}

std::optional<ChebyshevFit> fit_leakage(const std::vector<double>& volts, const std::vector<double>& amps,
                                        double vdd, const FitRule& rule) {
  check_rule(rule);
  const double peak = check_sweep(volts, amps, vdd);
  if (volts.size() < 2) throw std::invalid_argument("leakage fit needs at least two points");

  const int highest = std::min<long long>(rule.max_degree, static_cast<long long>(volts.size()) - 1);
  for (int degree = 1; degree <= highest; ++degree) {
    ChebyshevFit fit = fit_degree(volts, amps, vdd, degree, rule);
    bool inside = true;
    for (std::size_t i = 0; i < volts.size() && inside; ++i)
      inside = within_training_tolerance(fit(volts[i]), amps[i], peak, rule);
    if (inside) return fit;
  }
  return std::nullopt;
}

}  // namespace opgate
