#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "context.h"
#include "ngspice/session.h"

namespace opgate {

inline constexpr double mechanism_limit_pct = 5;

// A MOSFET of a cell's .subckt, nets in d g s b order
struct Device {
  std::string name, drain, gate, source, bulk, model;
  bool pfet() const { return model.find("pfet") != std::string::npos; }
};

// Every device of one .subckt, capacitors skipped. Throws for a missing cell and for any line that is not a
// four-terminal sky130_fd_pr FET, since its current could not be split.
std::vector<Device> read_subckt_devices(const std::filesystem::path& netlist, const std::string& subckt);

// Operating-point values BSIM4 reports for one device. vds is in nmos polarity, so
// vds < 0 means the device runs with drain and source swapped.
struct DeviceValues {
  double id = 0, isub = 0, igidl = 0, igisl = 0, ibd = 0, ibs = 0;
  double igs = 0, igd = 0, igb = 0, igcs = 0, igcd = 0, vds = 0;
};
inline const std::vector<std::string> device_parameters = {"id",  "isub", "igidl", "igisl", "ibd",  "ibs",
                                                           "igs", "igd",  "igb",   "igcs",  "igcd", "vds"};

// Current into a terminal, by mechanism
struct Mechanisms {
  double channel = 0, gidl = 0, junction = 0, other = 0;
  double sum() const { return channel + gidl + junction + other; }
  Mechanisms& operator+=(const Mechanisms& more);
};

// The current into terminal 'd', 'g', 's' or 'b', split exactly: the four terminals of a
// device add up to zero. id, isub, igcs and igcd follow the running drain and source, the
// others stay with the netlist terminal they are named after.
Mechanisms terminal_parts(char terminal, bool pfet, const DeviceValues& values);

// |parts - measured| / |measured| in percent; throws for a measured current of zero
double mismatch_pct(const Mechanisms& parts, double measured);
bool adds_up(const Mechanisms& parts, double measured);  // within mechanism_limit_pct

// The split of every state's rail current at Vdd (the instance with the larger leakage
// where the output is held), from one operating point with every device's values saved.
// Each state gets vpwr and vpb parts, the measured currents and the mismatch; a state
// whose parts miss the measured current by more than the limit is listed in failures.
struct MechanismRun {
  std::string key;
  bool from_cache = false;
  ngspice::Outcome outcome;  // without vectors
  nlohmann::json states = nlohmann::json::array();
  std::vector<std::string> failures;
};
MechanismRun measure_mechanisms(const Context& context, const Cell& cell);

}  // namespace opgate
