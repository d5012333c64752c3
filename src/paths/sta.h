#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "paths/sensitise.h"

namespace opgate::paths {

// One row of a report_checks -format full -fields {slew cap input_pins} report, in seconds and farads
struct ReportRow {
  bool has_cap = false;
  double cap = 0;
  bool has_slew = false;
  double slew = 0;
  double delay = 0;
  double time = 0;
  bool rises = false;
  std::string pin;   // b[0], g42/COUT, p[14], or "input external delay"
  std::string kind;  // in, out, the cell of an instance pin, or "" for the external delay
};

struct ReportPath {
  std::vector<ReportRow> rows;
  double arrival = 0;  // s, the data arrival time
};

// The reports that sta/path.tcl prints, by edge name. Every line must be one that the script or
// report_checks writes; throws naming the source and line for any other, for an edge without a
// path ("No paths found."), a report cut short, or an edge reported twice or not at all.
std::map<std::string, ReportPath> parse_sta_report(const std::string& text, const std::string& source);

// One stage of the path as OpenSTA timed it
struct StaStage {
  double delay = 0;  // s, from the previous stage's output (or the input port) to this output
  double slew = 0;   // s, at the stage's input pin
  double load = 0;   // F, on the stage's output net
  double output_slew = 0;  // s
};

struct StaPath {
  std::vector<StaStage> stages;
  double delay = 0;  // s, input port to output port
};

// The stages of one edge of a report. Throws when the rows are not the sensitised path, pin for pin,
// with the edges the pair gives them (the second edge has every sense flipped).
StaPath sta_path(const ReportPath& report, const Sensitised& path, bool second);

// The file that sta/path.tcl reads for a pair: the input slew and output load in ns and pF, the
// toggling input and the path pins with their first-edge senses, and set_case_analysis of every
// net the pair holds still, on the port or pin that drives it.
std::string pair_file(const Sensitised& path, double slew, double load);

// Runs sta/path.tcl on the Liberty and mapped Verilog for one pair in folder, keeping its input
// and output there. Throws naming the pair for a missing sta, a run that fails, or a report that
// does not parse.
std::map<std::string, ReportPath> run_sta(const std::filesystem::path& root, const std::filesystem::path& liberty,
                                          const std::filesystem::path& verilog, const std::string& top, const Sensitised& path,
                                          double slew, double load, const std::filesystem::path& folder);

}  // namespace opgate::paths
