#include "simulate.h"

#include <unistd.h>

#include <fstream>

#include "deck.h"

namespace opgate {

namespace fs = std::filesystem;

namespace {

// The rendered deck beside its entry, so that a finished run can be repeated in batch ngspice
void keep_deck(const Cache& cache, const std::string& key, const std::string& deck_text) {
  const auto path = cache.folder() / "decks" / (key + ".sp");
  fs::create_directories(path.parent_path());
  auto temporary = path;
  temporary += ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(temporary);
    out << deck_text;
    if (!out) {
      out.close();
      fs::remove(temporary);
      throw CacheError("cannot write " + temporary.string());
    }
  }
  fs::rename(temporary, path);
}

}  // namespace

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
  keep_deck(cache, simulated.key, deck_text);
  cache.store(simulated.key, expanded, simulated.outcome);
  return simulated;
}

}  // namespace opgate
