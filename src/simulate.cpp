#include "simulate.h"

#include "deck.h"
#include "files.h"

namespace opgate {

namespace fs = std::filesystem;

Simulated simulate(const std::string& deck_text, const Cache& cache, const fs::path& base, bool allow_gmin_stepping,
                   const std::string& label) {
  Simulated simulated;
  const std::string expanded = expand_includes(deck_text, base);
  simulated.key = cache_key(expanded, ngspice::library_version() + (allow_gmin_stepping ? "; completed gmin stepping allowed" : ""));

  Cache::Lock lock(cache, simulated.key);
  if (auto stored = cache.find(simulated.key, expanded)) {
    simulated.outcome = stored->get<ngspice::Outcome>();
    simulated.from_cache = true;
    if (!label.empty()) ngspice::progress(label + ": from cache " + simulated.key.substr(0, 12));
    return simulated;
  }

  simulated.outcome = ngspice::run(deck_text, allow_gmin_stepping, label);
  ngspice::check_interrupted();
  // The rendered deck beside its entry, so that a finished run can be repeated in batch ngspice
  replace_file(cache.folder() / "decks" / (simulated.key + ".sp"), deck_text);
  cache.store(simulated.key, expanded, simulated.outcome);
  return simulated;
}

}  // namespace opgate
