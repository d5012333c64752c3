#include "simulate.h"

#include <fstream>

#include "deck.h"

namespace opgate {

Simulated simulate(const std::string& deck_text, const Cache& cache, const std::filesystem::path& base,
                   bool allow_gmin_stepping) {
  Simulated simulated;
  const std::string expanded = expand_includes(deck_text, base);
  simulated.key = cache_key(expanded, ngspice::library_version() + (allow_gmin_stepping ? "; completed gmin stepping allowed" : ""));

  if (auto stored = cache.find(simulated.key, expanded)) {
    simulated.outcome = stored->get<ngspice::Outcome>();
    simulated.from_cache = true;
    return simulated;
  }

  // The rendered deck sits beside its entry so that a run can be repeated in batch ngspice.
  std::filesystem::create_directories(cache.folder() / "decks");
  std::ofstream(cache.folder() / "decks" / (simulated.key + ".sp")) << deck_text;

  simulated.outcome = ngspice::run(deck_text, allow_gmin_stepping);
  cache.store(simulated.key, expanded, simulated.outcome);
  return simulated;
}

}  // namespace opgate
