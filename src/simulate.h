#pragma once

#include <filesystem>
#include <string>

#include "cache.h"
#include "ngspice/session.h"

namespace opgate {

struct Simulated {
  ngspice::Outcome outcome;
  std::string key;
  bool from_cache = false;
};

// Runs a rendered deck through the cache: a hit returns the stored result, a miss runs a
// session and stores its result. A failed or interrupted run throws and leaves no entry and
// no deck. The key is locked for the run, so two processes never simulate one deck twice.
// The key covers the deck with its includes expanded, while the entry keeps only their paths
// and digests.
Simulated simulate(const std::string& deck_text, const Cache& cache, const std::filesystem::path& base,
                   const std::string& label = "");

// The current of a voltage source (or B-source) in an analysis, as i(NAME) or NAME#branch;
// throws naming the source when the analysis has neither
const std::vector<double>& source_current(const ngspice::Analysis& analysis, const std::string& source);

}  // namespace opgate
