#pragma once

#include <limits>
#include <string>
#include <vector>

namespace opgate::cluster {

// The paper's closed form of wakeup from Vsleep to 0.99 r1 through a switch of resistance Rwu
struct ClosedForm {
  double tau = 0;     // Rwu CL, s
  double twu = 0;     // s
  double ewu = 0;     // J
  double r1 = 0;      // V
  double vsleep = 0;  // V
};

// Throws for rwu or cl not positive, vsleep below 0, r1 not in (vsleep, vdd), and a vsleep at
// or above 0.99 r1, where the rail starts past the level that ends wakeup.
ClosedForm closed_form(double rwu, double cl, double r1, double vsleep, double vdd);

// VV(t) = r1 + (vsleep - r1) exp(-t/tau), t in s from the wake edge. Throws for t below 0.
double modelled_rail(const ClosedForm& form, double t);

// A sampled signal, time strictly ascending
struct Waveform {
  std::vector<double> time;    // s
  std::vector<double> values;  // in unit
  std::string name = "waveform";
  std::string unit = "V";
};

// The first time after `after` at which the signal reaches level, linear between samples. A
// sample exactly at the level gives that sample's time. The signal must start on the near side
// of the level, at `after` or at its first sample. Throws naming the level when the signal never
// reaches it, and for a waveform with fewer than 2 samples, sizes that differ, time that does not
// ascend, or a value that is not finite.
double rising_crossing(const Waveform& wave, double level, double after = -std::numeric_limits<double>::infinity());
double falling_crossing(const Waveform& wave, double level, double after = -std::numeric_limits<double>::infinity());

// Trapezoidal integral of vdd times current (A, positive when drawn from the supply) over
// [from, to], with both ends interpolated between samples. Throws for to not above from, an
// end outside the samples, and a bad waveform as above.
double energy(const Waveform& current, double vdd, double from, double to);

struct Peak {
  double value = 0;
  double time = 0;  // s
};

// The largest sample in [from, to], the first of equal ones. Throws for to below from, no sample
// in the interval, and a bad waveform as above.
Peak peak(const Waveform& wave, double from, double to);

// One switch and vector of the scope: the model against the transient
struct ErrorEntry {
  std::string label;  // "pfet_01v8 W=4, a=0xA5,b=0x3C"
  double model = 0;
  double measured = 0;
  double error() const;  // |model - measured| / measured
};

// Mean of the errors. Throws for no entries, a measured value that is not positive and a model
// value that is not finite, naming the entry.
double mean_error(const std::vector<ErrorEntry>& entries);

}  // namespace opgate::cluster
