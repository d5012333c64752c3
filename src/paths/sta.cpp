#include "paths/sta.h"

#include <cmath>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "context.h"
#include "files.h"
#include "program.h"

namespace fs = std::filesystem;

namespace opgate::paths {

namespace {

// sta/path.tcl sets these command units
constexpr double ns = 1e-9;
constexpr double pf = 1e-12;

const std::regex row_form(R"(^\s*((?:-?[0-9]+\.[0-9]+\s+){2,4})([\^v])\s+(\S.*?)\s*$)");
const std::regex arrival_form(R"(^\s*(-?[0-9]+\.[0-9]+)\s+data arrival time\s*$)");
const std::regex pin_form(R"(^(\S+) \((in|out|[A-Za-z0-9_]+)\)$)");
const std::regex header_form(R"(^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$)");
const std::regex rule_form(R"(^-+$)");

std::vector<double> numbers(const std::string& text) {
  std::istringstream in(text);
  std::vector<double> out;
  for (std::string word; in >> word;) out.push_back(std::stod(word));
  return out;
}

}  // namespace

std::map<std::string, ReportPath> parse_sta_report(const std::string& text, const std::string& source) {
  std::map<std::string, ReportPath> out;
  std::istringstream in(text);
  // outside, before the column header, in the rows, after the arrival time, after the end line
  enum class Part { outside, header, rows, closing, ended } part = Part::outside;
  std::string edge;
  ReportPath path;
  bool arrival = false;
  int number = 0;
  auto garbled = [&](const std::string& line, const std::string& why) {
    return std::runtime_error(source + " line " + std::to_string(number) + ": " + why + ": '" + line + "'");
  };
  auto close = [&](const std::string& line) {
    if (edge.empty()) return;
    if (path.rows.empty() || !arrival) throw garbled(line, "the report of the " + edge + " edge is cut short");
    out[edge] = path;
    edge.clear();
  };
  for (std::string line; std::getline(in, line);) {
    ++number;
    std::smatch match;
    if (part == Part::ended) {
      if (!line.empty()) throw garbled(line, "text after the end line");
      continue;
    }
    if (line.rfind("opgate path edge ", 0) == 0 || line == "opgate path end") {
      if (part != Part::outside && part != Part::closing) throw garbled(line, "an edge starts inside another edge's report");
      close(line);
      if (line == "opgate path end") {
        part = Part::ended;
        continue;
      }
      edge = line.substr(17);
      if (edge != "first" && edge != "second") throw garbled(line, "unknown edge");
      if (out.count(edge)) throw garbled(line, "the " + edge + " edge is reported twice");
      path = ReportPath{};
      arrival = false;
      part = Part::header;
      continue;
    }
    if (line.find("No paths found") != std::string::npos) throw garbled(line, "no path for the " + (edge.empty() ? "?" : edge) + " edge");
    if (edge.empty()) {
      if (!line.empty()) throw garbled(line, "text outside an edge's report");
      continue;
    }
    switch (part) {
      case Part::header:
        if (line.empty() || line.rfind("Startpoint: ", 0) == 0 || line.rfind("Endpoint: ", 0) == 0 || line == "Path Group: unconstrained" ||
            line == "Path Type: max" || std::regex_match(line, header_form))
          continue;
        if (std::regex_match(line, rule_form)) {
          part = Part::rows;
          continue;
        }
        throw garbled(line, "not a line of a report_checks header");
      case Part::rows: {
        if (std::regex_match(line, match, arrival_form)) {
          path.arrival = std::stod(match[1].str()) * ns;
          arrival = true;
          continue;
        }
        if (std::regex_match(line, rule_form) && arrival) {
          part = Part::closing;
          continue;
        }
        if (arrival || !std::regex_match(line, match, row_form)) throw garbled(line, "not a row of a report_checks path");
        const auto values = numbers(match[1].str());
        ReportRow row;
        row.rises = match[2].str() == "^";
        row.delay = values[values.size() - 2] * ns;
        row.time = values.back() * ns;
        const std::string description = match[3].str();
        if (description == "input external delay") {
          if (values.size() != 2) throw garbled(line, "an external delay row with a slew or cap");
          row.pin = description;
        } else {
          std::smatch pin;
          if (!std::regex_match(description, pin, pin_form)) throw garbled(line, "a row without a pin and its cell or direction");
          if (values.size() < 3) throw garbled(line, "a pin row without a slew");
          row.pin = pin[1].str();
          row.kind = pin[2].str();
          row.has_slew = true;
          row.slew = values[values.size() - 3] * ns;
          if (values.size() == 4) {
            row.has_cap = true;
            row.cap = values[0] * pf;
          }
        }
        path.rows.push_back(row);
        continue;
      }
      case Part::closing:
        if (line.empty() || line == "(Path is unconstrained)") continue;
        throw garbled(line, "not a line after a report_checks path");
      default:
        throw garbled(line, "unexpected line");
    }
  }
  if (part != Part::ended) throw std::runtime_error(source + ": the report ends before its end line");
  for (const auto& name : edge_names)
    if (!out.count(name)) throw std::runtime_error(source + ": no report of the " + name + " edge");
  return out;
}

StaPath sta_path(const ReportPath& report, const Sensitised& path, bool second) {
  const std::string label = "pair " + path.pair.name + ", " + (second ? "second" : "first") + " edge";
  // the rows the path must have: external delay, input port, then each stage's input and output pins, then the output port
  struct Expected {
    std::string pin, kind;
    bool rises;
  };
  std::vector<Expected> expected{{"input external delay", "", path.input_rises != second},
                                 {path.pair.toggle.text(), "in", path.input_rises != second}};
  bool level = path.input_rises != second;
  for (const auto& stage : path.stages) {
    expected.push_back({stage.name + "/" + stage.input, "", level});
    level = stage.rises != second;
    expected.push_back({stage.name + "/" + stage.output, "", level});
  }
  expected.push_back({path.pair.output.text(), "out", level});
  if (report.rows.size() != expected.size())
    throw std::runtime_error(label + ": OpenSTA reports " + std::to_string(report.rows.size()) + " rows, the sensitised path has " +
                             std::to_string(expected.size()));
  for (std::size_t k = 0; k < expected.size(); ++k) {
    const auto& row = report.rows[k];
    const auto& want = expected[k];
    if (row.pin != want.pin || row.rises != want.rises || (!want.kind.empty() && row.kind != want.kind))
      throw std::runtime_error(label + ": OpenSTA row " + std::to_string(k + 1) + " is " + row.pin + (row.rises ? " ^" : " v") +
                               ", the sensitised path has " + want.pin + (want.rises ? " ^" : " v"));
  }

  StaPath out;
  double previous = report.rows[1].time;
  for (std::size_t s = 0; s < path.stages.size(); ++s) {
    const auto& input = report.rows[2 + 2 * s];
    const auto& output = report.rows[3 + 2 * s];
    if (!output.has_cap) throw std::runtime_error(label + ": OpenSTA gives no load on " + output.pin);
    out.stages.push_back({output.time - previous, input.slew, output.cap, output.slew});
    previous = output.time;
  }
  out.delay = report.arrival - report.rows[1].time;
  if (std::abs(report.rows.back().time - report.arrival) > 1e-15)
    throw std::runtime_error(label + ": the output port's time differs from the data arrival time");
  return out;
}

std::string pair_file(const Sensitised& path, double slew, double load) {
  std::ostringstream out;
  out << "# opgate timed path " << path.pair.name << ": " << path.pair.toggle.text() << " to " << path.pair.output.text() << " from "
      << path.pair.first << ", written by opgate bench paths\n";
  out << "slew " << format_number(slew / ns) << "\n";
  out << "load " << format_number(load / pf) << "\n";
  out << "from " << path.pair.toggle.text() << (path.input_rises ? " rise" : " fall") << "\n";
  for (const auto& stage : path.stages) out << "through " << stage.name << "/" << stage.output << (stage.rises ? " rise" : " fall") << "\n";
  out << "to " << path.pair.output.text() << "\n";
  for (const auto& net : path.still) out << "case " << (net.port ? "port " : "pin ") << net.driver << " " << net.level << "\n";
  return out.str();
}

std::map<std::string, ReportPath> run_sta(const fs::path& root, const fs::path& liberty, const fs::path& verilog, const std::string& top,
                                          const Sensitised& path, double slew, double load, const fs::path& folder) {
  const std::string label = "pair " + path.pair.name;
  const auto sta = find_program("sta");
  if (sta.empty()) throw std::runtime_error(label + ": OpenSTA (sta) is not on PATH");
  fs::create_directories(folder);
  const auto pair = fs::absolute(folder / (path.pair.name + ".pair"));
  const auto log = fs::absolute(folder / (path.pair.name + ".sta.txt"));
  replace_file(pair, pair_file(path, slew, load));
  const int status = run_program({sta.string(), "-no_init", "-no_splash", "-exit", fs::absolute(root / "sta" / "path.tcl").string()}, folder, log,
                                 {{"LIBERTY", fs::absolute(liberty).string()},
                                  {"NETLIST", fs::absolute(verilog).string()},
                                  {"TOP", top},
                                  {"PAIR", pair.string()}});
  const std::string text = read_text_file(log);
  if (status != 0) throw std::runtime_error(label + ": sta/path.tcl exited with " + std::to_string(status) + ":\n" + text);
  return parse_sta_report(text, log.string());
}

}  // namespace opgate::paths
