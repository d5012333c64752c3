#include "simulate.h"

#include <nlohmann/json.hpp>

#include "deck.h"
#include "files.h"

namespace opgate {

namespace fs = std::filesystem;

Simulated simulate(const std::string& deck_text, const Cache& cache, const fs::path& base, const std::string& label) {
  Simulated simulated;
  const ExpandedDeck deck = expand_deck(deck_text, base);
  simulated.key = cache_key(deck.text, ngspice::library_version());

  Cache::Lock lock(cache, simulated.key);
  if (auto stored = cache.find(simulated.key, deck.stored)) {
    simulated.outcome = stored->get<ngspice::Outcome>();
    simulated.from_cache = true;
    if (!label.empty()) ngspice::progress(label + ": from cache " + simulated.key.substr(0, 12));
    return simulated;
  }

  simulated.outcome = ngspice::run(deck_text, label);
  ngspice::check_interrupted();
  // The rendered deck beside its entry, so that a finished run can be repeated in batch ngspice
  replace_file(cache.folder() / "decks" / (simulated.key + ".sp"), deck_text);
  cache.store(simulated.key, deck.stored, simulated.outcome);
  return simulated;
}

const std::vector<double>& source_current(const ngspice::Analysis& analysis, const std::string& source) {
  for (const auto& name : {"i(" + source + ")", source + "#branch"}) {
    auto found = analysis.vectors.find(name);
    if (found != analysis.vectors.end()) return found->second;
  }
  throw ngspice::SimulationError("analysis '" + analysis.command + "' has no current of " + source);
}

}  // namespace opgate
