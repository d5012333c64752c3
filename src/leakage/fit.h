#pragma once

#include <optional>
#include <string>
#include <vector>

namespace opgate {

// Leakage current of one state against the virtual supply, as a Chebyshev series on
// x = 2 v / vdd - 1. Sums and roots use this form; monomial() is for reports.
struct ChebyshevFit {
  double vdd = 0;
  std::vector<double> coefficients;

  int degree() const { return static_cast<int>(coefficients.size()) - 1; }
  double operator()(double volts) const;
  double slope(double volts) const;
  std::vector<double> monomial() const;  // a_k in A/V^k, I(v) = sum a_k v^k
};

struct FitRule {
  int max_degree = 24;
  double point_fraction = 0.005;  // of the point's own current
  double peak_fraction = 0.001;   // of the state's largest training current
  double weight_floor = 0.001;    // weights 1 / max(|I|, floor * Imax)
};

// Smallest degree from 1 to max_degree whose every training residual is within
// tolerance. Empty when no degree qualifies. Throws on mismatched or empty input.
std::optional<ChebyshevFit> fit_leakage(const std::vector<double>& volts, const std::vector<double>& amps,
                                        double vdd, const FitRule& rule = {});

// One weighted least-squares fit at a fixed degree (column-pivoting QR).
ChebyshevFit fit_degree(const std::vector<double>& volts, const std::vector<double>& amps, double vdd,
                        int degree, const FitRule& rule = {});

bool within_training_tolerance(double fitted, double measured, double peak, const FitRule& rule = {});

}  // namespace opgate
