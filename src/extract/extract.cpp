#include "extract/extract.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "context.h"
#include "deck.h"
#include "files.h"
#include "program.h"

namespace opgate::extract {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string read_text(const fs::path& path, const std::string& cell) {
  try {
    return read_text_file(path);
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(cell + ": " + error.what());
  }
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

bool is_fet_model(const std::string& model) {
  return model.rfind("sky130_fd_pr__", 0) == 0 && (model.find("nfet") != std::string::npos || model.find("pfet") != std::string::npos);
}

// An X line with four nets, a FET model and key=value parameters
Fet read_fet(const std::string& line, const std::string& cell) {
  Fet fet;
  std::vector<std::string> nets;
  for (const auto& word : words_of(line)) {
    const auto equals = word.find('=');
    if (equals == std::string::npos) {
      nets.push_back(word);
      continue;
    }
    const auto key = lower(word.substr(0, equals));
    if (fet.parameters.count(key)) throw std::runtime_error(cell + ": parameter " + key + " twice in '" + line + "'");
    fet.parameters[key] = spice_number(word.substr(equals + 1));
  }
  if (nets.size() != 6 || !is_fet_model(nets[5]))
    throw std::runtime_error(cell + ": '" + line + "' is not a four-terminal sky130_fd_pr FET");
  fet.name = nets[0];
  fet.drain = nets[1];
  fet.gate = nets[2];
  fet.source = nets[3];
  fet.bulk = nets[4];
  fet.model = nets[5];
  return fet;
}

// Logical lines of one .subckt, its own line first, continuations joined
std::vector<std::string> subckt_lines(const fs::path& netlist, const std::string& subckt) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot open netlist " + netlist.string());
  std::vector<std::string> lines;
  bool inside = false;
  for (std::string line; std::getline(in, line);) {
    const auto words = words_of(line);
    if (!inside) {
      inside = words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == subckt;
      if (inside) lines.push_back(line);
      continue;
    }
    if (!words.empty() && lower(words[0]) == ".ends") return lines;
    if (words.empty() || words[0][0] == '*') continue;
    if (words[0][0] == '+')
      lines.back() += " " + line.substr(line.find('+') + 1);
    else
      lines.push_back(line);
  }
  if (!inside) throw std::runtime_error(netlist.string() + ": no .subckt " + subckt);
  throw std::runtime_error(netlist.string() + ": .subckt " + subckt + " has no .ends");
}

bool same_size(double first, double second) { return std::fabs(first - second) <= 1e-6 * std::max(std::fabs(first), std::fabs(second)) + 1e-12; }

bool matches(const Fet& kit, const Fet& extracted) {
  if (kit.model != extracted.model || kit.gate != extracted.gate || kit.bulk != extracted.bulk) return false;
  const bool nets = (kit.drain == extracted.drain && kit.source == extracted.source) ||
                    (kit.drain == extracted.source && kit.source == extracted.drain);
  return nets && same_size(kit.parameter("w"), extracted.parameter("w")) && same_size(kit.parameter("l"), extracted.parameter("l"));
}

std::string describe(const Fet& fet) {
  std::ostringstream text;
  text << fet.name << " " << fet.drain << " " << fet.gate << " " << fet.source << " " << fet.bulk << " " << fet.model;
  for (const char* key : {"w", "l"}) {
    const auto found = fet.parameters.find(key);
    text << " " << key << "=" << (found == fet.parameters.end() ? std::string("?") : format_number(found->second));
  }
  return text.str();
}

// Lines of magic's log after the script started that mean the cell was not read or
// extracted cleanly. magic exits 0 after a format error in a .mag and extracts an empty
// cell instead, so its log is the only sign.
std::vector<std::string> log_complaints(const std::string& log) {
  std::istringstream in(log);
  std::vector<std::string> complaints;
  bool started = false;
  for (std::string line; std::getline(in, line);) {
    if (!started) {
      started = line.find("extract.tcl\" from command line") != std::string::npos;
      continue;
    }
    const auto text = lower(line);
    for (const char* word : {"error", "warning", "creating new cell", "couldn't", "not found", "cannot", "can't"})
      if (text.find(word) != std::string::npos) {
        complaints.push_back(line);
        break;
      }
  }
  if (!started) complaints.push_back("magic never started the script");
  return complaints;
}

}  // namespace

double Fet::parameter(const std::string& key) const {
  const auto found = parameters.find(key);
  if (found == parameters.end()) throw std::runtime_error("device " + name + " has no " + key);
  return found->second;
}

Body read_body(const std::string& text, const std::string& cell) {
  Body body;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    // ext2spice marks floating nets with a "$" comment
    const auto comment = line.find(" $");
    if (comment != std::string::npos) line.erase(comment);
    const auto words = words_of(line);
    if (words.empty() || words[0][0] == '*') continue;
    const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
    if (kind == 'X') {
      body.fets.push_back(read_fet(line, cell));
    } else if (kind == 'C' && words.size() == 4) {
      body.capacitors.push_back({words[0], words[1], words[2], spice_number(words[3])});
    } else {
      throw std::runtime_error(cell + ": unexpected line in the extracted body: '" + line + "'");
    }
  }
  if (body.fets.empty()) throw std::runtime_error(cell + ": the extracted body has no device");
  return body;
}

std::string kit_subckt_line(const fs::path& netlist, const std::string& subckt) { return subckt_lines(netlist, subckt).front(); }

std::vector<Fet> kit_fets(const fs::path& netlist, const std::string& subckt) {
  const auto lines = subckt_lines(netlist, subckt);
  std::vector<Fet> fets;
  for (std::size_t k = 1; k < lines.size(); ++k) fets.push_back(read_fet(lines[k], subckt));
  if (fets.empty()) throw std::runtime_error(netlist.string() + ": .subckt " + subckt + " has no device");
  return fets;
}

std::vector<std::string> device_mismatches(const std::vector<Fet>& kit, const std::vector<Fet>& extracted) {
  // Matching is an equivalence on the compared fields, so taking the first free match is exact.
  std::vector<bool> taken(extracted.size(), false);
  std::vector<std::string> misses;
  for (const auto& device : kit) {
    bool found = false;
    for (std::size_t k = 0; k < extracted.size() && !found; ++k)
      if (!taken[k] && matches(device, extracted[k])) taken[k] = found = true;
    if (!found) misses.push_back("kit device " + describe(device) + " has no match in the extraction");
  }
  for (std::size_t k = 0; k < extracted.size(); ++k)
    if (!taken[k]) misses.push_back("extracted device " + describe(extracted[k]) + " has no match in the kit netlist");
  return misses;
}

std::string in_fixed_order(const std::string& text) {
  // ext2spice writes the capacitors in another order on every run, which would give every
  // extracted deck a new cache key. They go last, each pair of nets in name order, sorted and
  // numbered afresh.
  std::istringstream lines(text);
  std::string out;
  std::vector<std::array<std::string, 3>> capacitors;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string name, first, second, value, more;
    if (words >> name >> first >> second >> value && !(words >> more) && (name[0] == 'C' || name[0] == 'c')) {
      if (second < first) std::swap(first, second);
      capacitors.push_back({first, second, value});
    } else {
      out += line + "\n";
    }
  }
  std::sort(capacitors.begin(), capacitors.end());
  for (size_t k = 0; k < capacitors.size(); ++k)
    out += "C" + std::to_string(k) + " " + capacitors[k][0] + " " + capacitors[k][1] + " " + capacitors[k][2] + "\n";
  return out;
}

double capacitance_between(const Body& body, const std::string& first, const std::string& second) {
  double sum = 0;
  for (const auto& capacitor : body.capacitors)
    if ((capacitor.first == first && capacitor.second == second) || (capacitor.first == second && capacitor.second == first))
      sum += capacitor.farads;
  return sum;
}

Inputs kit_inputs(const Kit& kit, const std::string& cell, const fs::path& root) {
  Inputs inputs;
  const bool full = cell.rfind(kit.cell_prefix, 0) == 0;
  inputs.cell = full ? cell.substr(kit.cell_prefix.size()) : cell;
  inputs.subckt = kit.cell_prefix + inputs.cell;
  inputs.netlist = kit.netlist;
  inputs.mag = kit.mag_dir / (inputs.subckt + ".mag");
  inputs.magicrc = kit.magicrc;
  inputs.script = root / "extract" / "extract.tcl";
  if (inputs.cell.empty() || !read_subckt_ports(kit.netlist).count(inputs.subckt))
    throw std::runtime_error(inputs.cell + ": the kit has no cell " + inputs.subckt + " (no .subckt in " + kit.netlist.string() + ")");
  if (!fs::is_regular_file(inputs.mag))
    throw std::runtime_error(inputs.cell + ": the kit has no layout " + inputs.mag.string());
  return inputs;
}

Result extract_cell(const Inputs& inputs, const fs::path& folder, const fs::path& output) {
  const auto start = std::chrono::steady_clock::now();
  const auto& cell = inputs.cell;
  for (const auto& [what, path] : {std::pair<const char*, fs::path>{"layout", inputs.mag}, {"magicrc", inputs.magicrc},
                                   {"script", inputs.script}, {"netlist", inputs.netlist}})
    if (!fs::is_regular_file(path)) throw std::runtime_error(cell + ": no " + what + " " + path.string());
  const auto magic = find_program(inputs.magic);
  if (magic.empty()) throw std::runtime_error(cell + ": magic not found (looked for '" + inputs.magic + "')");

  Result result;
  const auto mag_text = read_text(inputs.mag, cell);
  result.mag_sha256 = sha256_hex(mag_text);

  // a fresh folder, so no .ext of an earlier run can be read
  std::error_code ignored;
  fs::remove_all(folder, ignored);
  fs::create_directories(folder);
  const auto copy = folder / (inputs.subckt + ".mag");
  fs::copy_file(inputs.mag, copy);

  const auto version_log = folder / "magic_version.log";
  if (run_program({magic.string(), "--version"}, folder, version_log, {}) != 0)
    throw std::runtime_error(cell + ": '" + magic.string() + " --version' failed, see " + version_log.string());
  const auto version_words = words_of(read_text(version_log, cell));
  if (version_words.size() != 1) throw std::runtime_error(cell + ": cannot read the magic version from " + version_log.string());
  result.magic_version = version_words[0];

  const auto log = folder / "magic.log";
  const int status = run_program({magic.string(), "-dnull", "-noconsole", "-rcfile", fs::absolute(inputs.magicrc).string(),
                          fs::absolute(inputs.script).string()},
                         folder, log, {{"OPGATE_EXTRACT_CELL", inputs.subckt}, {"OPGATE_EXTRACT_FOLDER", fs::absolute(folder).string()}});
  const auto log_text = read_text(log, cell);
  if (status != 0) {
    std::string said;
    for (const auto& line : log_complaints(log_text)) said += "; " + line;
    throw std::runtime_error(cell + ": magic failed with status " + std::to_string(status) + said + " (log " + log.string() + ")");
  }
  const auto complaints = log_complaints(log_text);
  if (!complaints.empty()) throw std::runtime_error(cell + ": magic said '" + complaints.front() + "' (log " + log.string() + ")");

  const auto body_file = folder / (inputs.subckt + ".body.spice");
  if (!fs::is_regular_file(body_file)) throw std::runtime_error(cell + ": magic wrote no " + body_file.string());
  const auto body_text = read_text(body_file, cell);
  result.body = read_body(body_text, cell);

  const auto misses = device_mismatches(kit_fets(inputs.netlist, inputs.subckt), result.body.fets);
  if (!misses.empty()) {
    std::string said = cell + ": " + std::to_string(misses.size()) + " devices differ from the kit netlist";
    for (const auto& miss : misses) said += "\n  " + miss;
    throw std::runtime_error(said);
  }

  // every port must reach the body, or it would float in the wrapped cell
  const auto ports = read_subckt_ports(inputs.netlist).at(inputs.subckt);
  for (const auto& port : ports) {
    bool used = false;
    for (const auto& fet : result.body.fets) used = used || fet.drain == port || fet.gate == port || fet.source == port || fet.bulk == port;
    if (!used) throw std::runtime_error(cell + ": port " + port + " touches no extracted device");
  }

  std::ostringstream text;
  const std::string body_lines = in_fixed_order(body_text);
  text << "* " << inputs.subckt << " extracted by opgate extract\n"
       << "* magic " << result.magic_version << ", script " << inputs.script.filename().string() << ", magicrc " << inputs.magicrc.string() << "\n"
       << "* mag " << inputs.mag.string() << " sha256 " << result.mag_sha256 << "\n"
       << kit_subckt_line(inputs.netlist, inputs.subckt) << "\n"
       << body_lines << ".ends\n";
  replace_file(output, text.str());
  result.netlist = output;
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

}  // namespace opgate::extract
