#include "leakage/characterise.h"

#include <cmath>

#include <nlohmann/json.hpp>

#include "leakage/capacitance.h"
#include "figures.h"
#include "leakage/leakage.h"
#include "leakage/mechanism.h"

namespace opgate {

using nlohmann::json;

namespace {

json curve_json(const Curve& curve) {
  json out{{"volts", curve.volts}, {"vpwr", curve.vpwr}, {"vpb", curve.vpb}};
  if (!curve.z.empty()) out["z"] = curve.z;
  return out;
}

json run_json(const std::string& kind, const std::string& options, const std::string& key, bool cached,
              const ngspice::Outcome& outcome) {
  return json{{"kind", kind}, {"options", options}, {"key", key}, {"from_cache", cached},
              {"load_seconds", outcome.load_seconds}, {"run_seconds", outcome.run_seconds}, {"gmin_stepped", outcome.gmin_stepped}};
}

}  // namespace

json characterise(const Context& context, const Cell& cell) {
  const double vdd = context.corner.vdd;
  const double gmin = std::stod(option_value(context.options, "gmin"));
  const std::string low_options = with_option(context.options, "gmin", format_number(gmin / 100));

  json out{{"cell", cell.name},
           {"kit_cell", context.kit_cell(cell.name)},
           {"corner", context.corner.name},
           {"view", context.view},
           {"vdd", vdd},
           {"temp", context.corner.temp},
           {"options", context.options},
           {"low_gmin_options", low_options},
           {"states", json::array()},
           {"pins", json::array()},
           {"runs", json::array()},
           {"failures", json::array()}};

  // Leakage
  Sweep sweep = run_sweep(context, cell, context.options);
  Sweep low = run_sweep(context, cell, low_options, &sweep);
  out["runs"].push_back(run_json("leakage_sweep", sweep.options, sweep.key, sweep.from_cache, sweep.outcome));
  out["runs"].push_back(run_json("leakage_sweep", low.options, low.key, low.from_cache, low.outcome));

  for (size_t s = 0; s < sweep.states.size(); ++s) {
    const auto& state = sweep.states[s];
    const auto total = state.training.total();
    const double at_vdd = total.back();
    const double low_at_vdd = low.states[s].training.total().back();

    json entry{{"when", state.when},
               {"training", curve_json(state.training)},
               {"unseen", curve_json(state.unseen)},
               {"vpwr_at_vdd", state.training.vpwr.back()},
               {"vpb_at_vdd", state.training.vpb.back()},
               {"current_at_vdd", at_vdd},
               {"power_w", vdd * at_vdd},
               {"low_gmin_current_at_vdd", low_at_vdd},
               {"gmin_change_pct", relative_error_pct(at_vdd, low_at_vdd)}};
    if (!state.hold.empty()) {
      entry["hold"] = state.hold;
      json holds = json::array();
      for (const auto& held : state.holds) holds.push_back({{"hold", held.hold}, {"current_at_vdd", held.rail}, {"z_current_at_vdd", held.z}});
      entry["holds"] = holds;
    }
    if (entry["gmin_change_pct"].get<double>() > 1.0)
      out["failures"].push_back(cell.name + " " + state.when + ": moves " + format_number(entry["gmin_change_pct"].get<double>()) +
                                "% between gmin " + format_number(gmin) + " and " + format_number(gmin / 100));

    auto fit = fit_leakage(state.training.volts, total, vdd);
    if (!fit) {
      entry["fit"] = nullptr;
      out["failures"].push_back(cell.name + " " + state.when + ": no degree up to 24 fits the training points");
    } else {
      entry["fit"] = json{{"degree", fit->degree()}, {"chebyshev", fit->coefficients}, {"monomial", fit->monomial()}};
      const auto unseen = state.unseen.total();
      double worst_bound = 0, worst_pct = -1;
      for (size_t k = 0; k < unseen.size(); ++k) {
        const double fitted = (*fit)(state.unseen.volts[k]);
        worst_bound = std::max(worst_bound, unseen_error_over_bound(fitted, unseen[k]));
        if (std::abs(unseen[k]) > 1e-12) worst_pct = std::max(worst_pct, relative_error_pct(fitted, unseen[k]));
      }
      entry["unseen_error_over_bound"] = worst_bound;
      entry["unseen_error_pct_above_1pa"] = worst_pct < 0 ? json(nullptr) : json(worst_pct);
    }
    out["states"].push_back(entry);
  }

  // Leakage mechanisms at Vdd
  auto mechanisms = measure_mechanisms(context, cell);
  out["runs"].push_back(run_json("leakage_mechanisms", context.options, mechanisms.key, mechanisms.from_cache, mechanisms.outcome));
  out["mechanisms"] = mechanisms.states;
  out["mechanism_failures"] = mechanisms.failures;

  // Pin capacitance
  auto capacitance = measure_capacitance(context, cell);
  out["runs"].push_back(run_json("pin_capacitance", context.options, capacitance.key, capacitance.from_cache, capacitance.outcome));
  for (const auto& pin : capacitance.pins) {
    json sides = json::array();
    for (const auto& side : pin.sides) sides.push_back({{"side", side.side}, {"rise", side.rise}, {"fall", side.fall}});
    out["pins"].push_back({{"pin", pin.pin}, {"rise_capacitance", pin.rise}, {"fall_capacitance", pin.fall},
                           {"capacitance", pin.mean()}, {"sides", sides}});
  }
  return out;
}

}  // namespace opgate
