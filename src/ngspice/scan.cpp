#include "ngspice/scan.h"

#include <algorithm>
#include <array>
#include <cctype>

namespace opgate::ngspice {

namespace {

// Stepping other than completed dynamic gmin stepping fails here, and so does a transient
// op, ngspice's last resort: with both steppings turned off, the mult8 cluster at 0.375 V
// ended one "successfully" at -40 nA, where Newton alone gives +15 pA.
constexpr std::array<std::string_view, 11> failure_words = {
    "error", "singular matrix", "timestep too small", "failed", "no convergence", "aborted",
    "gmin stepping", "source stepping", "transient op", "no such command", "not found"};

std::string lower(std::string_view text) {
  std::string out(text);
  std::transform(out.begin(), out.end(), out.begin(), [](unsigned char c) { return std::tolower(c); });
  return out;
}

}  // namespace

bool completed_gmin_stepping(std::string_view line) {
  if (line.rfind("stdout ", 0) != 0 && line.rfind("stderr ", 0) != 0) return false;
  line.remove_prefix(7);
  while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back()))) line.remove_suffix(1);
  return line == "Note: Starting dynamic gmin stepping" || line == "Note: Dynamic gmin stepping completed";
}

std::string failure_reason(std::string_view line) {
  if (completed_gmin_stepping(line)) return {};

  std::string_view body;
  if (line.rfind("stdout ", 0) == 0 || line.rfind("stderr ", 0) == 0)
    body = line.substr(7);
  else if (line == "stdout" || line == "stderr")
    return {};
  else
    return "unrecognised output line: " + std::string(line.substr(0, 120));

  for (unsigned char c : body)
    if ((c < 0x20 && c != '\t') || c == 0x7f) return "control character in output line";

  const std::string text = lower(body);
  for (auto word : failure_words)
    if (text.find(word) != std::string::npos) return std::string(body);
  return {};
}

}  // namespace opgate::ngspice
