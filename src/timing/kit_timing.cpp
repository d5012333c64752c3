#include "timing/kit_timing.h"

#include <charconv>
#include <cmath>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <system_error>

#include <nlohmann/json.hpp>

#include "figures.h"
#include "kit.h"

namespace opgate::timing {

namespace fs = std::filesystem;

namespace {

const char* const kTableNames[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

struct Units {
  double seconds = 0;
  double farads = 0;
};

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end + 1 - begin);
}

double to_number(const std::string& raw) {
  std::string text = trim(raw);
  const char* begin = text.data();
  const char* end = begin + text.size();
  if (begin != end && *begin == '+') ++begin;
  double value = 0;
  auto [stop, error] = std::from_chars(begin, end, value);
  if (begin == end || error != std::errc() || stop != end || !std::isfinite(value))
    throw std::runtime_error("'" + text + "' is not a number");
  return value;
}

// Liberty writes a list as one quoted string ("0.01, 0.02") or as one number per argument
std::vector<double> number_list(const std::vector<std::string>& texts, double scale) {
  std::vector<double> numbers;
  for (const std::string& text : texts) {
    std::istringstream items(text);
    for (std::string item; std::getline(items, item, ',');) numbers.push_back(to_number(item) * scale);
  }
  return numbers;
}

Units library_units(const liberty::Group& library, const std::string& source) {
  LibertyHeader header;
  header.library = library.args.empty() ? source : library.args.front();
  try {
    std::optional<std::string> time_unit = library.simple("time_unit");
    if (!time_unit) throw std::runtime_error("library has no time_unit");
    header.simple.emplace_back("time_unit", *time_unit);

    const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
    if (!load_unit) throw std::runtime_error("library has no capacitive_load_unit");
    if (!load_unit->complex || load_unit->values.size() != 2)
      throw std::runtime_error("capacitive_load_unit is not (number, unit)");
    header.capacitive_load_unit = {to_number(load_unit->values[0]), load_unit->values[1]};

    return {header.time_unit_seconds(), header.capacitance_unit_farads()};
  } catch (const std::runtime_error& error) {
    throw std::runtime_error(source + ": " + error.what());
  }
}

std::map<std::string, const liberty::Group*> table_templates(const liberty::Group& library) {
  std::map<std::string, const liberty::Group*> templates;
  for (const liberty::Group* group : library.children("lu_table_template")) {
    if (!group->args.empty()) templates.emplace(group->args.front(), group);
  }
  return templates;
}

const liberty::Attribute* index_attribute(const liberty::Group& table, const liberty::Group& shape, const char* name) {
  const liberty::Attribute* own = table.attribute(name);
  return own ? own : shape.attribute(name);
}

Table read_table(const liberty::Group& group, const std::map<std::string, const liberty::Group*>& templates,
                 const Units& units) {
  const std::string template_name = group.args.empty() ? "" : group.args.front();
  auto found = templates.find(template_name);
  if (found == templates.end()) throw std::runtime_error("no lu_table_template '" + template_name + "'");
  const liberty::Group& shape = *found->second;

  // The rows must be slews and the columns loads, which is the order the kit writes.
  std::string variable_1 = shape.simple("variable_1").value_or("");
  std::string variable_2 = shape.simple("variable_2").value_or("");
  if (variable_1 != "input_net_transition" || variable_2 != "total_output_net_capacitance")
    throw std::runtime_error("lu_table_template " + template_name + " has variables (" + variable_1 + ", " +
                             variable_2 + "), not (input_net_transition, total_output_net_capacitance)");

  const liberty::Attribute* index_1 = index_attribute(group, shape, "index_1");
  const liberty::Attribute* index_2 = index_attribute(group, shape, "index_2");
  const liberty::Attribute* values = group.attribute("values");
  if (!index_1 || !index_2) throw std::runtime_error("no index_1 or index_2 in the table or its template");
  if (!values || !values->complex) throw std::runtime_error("no values(...)");

  Table table;
  table.index_1 = number_list(index_1->values, units.seconds);
  table.index_2 = number_list(index_2->values, units.farads);
  for (const std::string& row : values->values) table.values.push_back(number_list({row}, units.seconds));
  try {
    table.check();
  } catch (const std::invalid_argument& error) {
    throw std::runtime_error(error.what());
  }
  return table;
}

std::vector<std::string> words(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

std::string format_number(double value) {
  std::ostringstream text;
  text << value;
  return text.str();
}

std::string arc_label(const std::string& cell, const std::string& output, const std::string& related,
                      const std::string& when) {
  return cell + " " + related + " -> " + output + (when.empty() ? "" : " when " + when);
}

// A kit group with our own when is taken first, else one without a when. The kit writes
// two groups without a when for an arc that is unate both ways (SUM of fa_1 from A, Y of
// mux2i_2 from S), so our sense then picks between them.
const KitArc& kit_group(const std::vector<KitArc>& kit, const std::string& label, const std::string& output,
                        const std::string& related, const std::string& when, const std::string& sense) {
  std::vector<const KitArc*> pins;
  for (const KitArc& arc : kit) {
    if (arc.output == output && arc.related == related) pins.push_back(&arc);
  }

  std::vector<const KitArc*> candidates;
  for (const KitArc* arc : pins) {
    if (!when.empty() && arc->when == when) candidates.push_back(arc);
  }
  if (candidates.empty()) {
    for (const KitArc* arc : pins) {
      if (arc->when.empty()) candidates.push_back(arc);
    }
  }
  if (candidates.empty()) throw std::runtime_error("kit Liberty has no timing group for " + label);

  if (candidates.size() > 1) {
    std::vector<const KitArc*> same_sense;
    for (const KitArc* arc : candidates) {
      if (arc->sense == sense) same_sense.push_back(arc);
    }
    if (same_sense.size() != 1)
      throw std::runtime_error("kit Liberty has " + std::to_string(candidates.size()) + " timing groups for " + label +
                               " and " + std::to_string(same_sense.size()) + " of them are " +
                               (sense.empty() ? "without a sense" : sense));
    candidates = same_sense;
  }
  return *candidates.front();
}

}  // namespace

std::vector<KitArc> read_kit_timing(const liberty::Group& library, const std::string& source, const std::string& cell) {
  const liberty::Group* found = library.child("cell", cell);
  if (!found) throw std::runtime_error(source + ": no cell " + cell);

  const Units units = library_units(library, source);
  const auto templates = table_templates(library);

  std::vector<KitArc> arcs;
  for (const liberty::Group* pin : found->children("pin")) {
    for (const liberty::Group* timing : pin->children("timing")) {
      const std::string pin_name = pin->args.empty() ? "" : pin->args.front();
      std::string where = source + ": cell " + cell + " pin " + pin_name;
      try {
        if (timing->simple("timing_type").value_or("combinational") != "combinational") continue;

        std::optional<std::string> related = timing->simple("related_pin");
        if (!related || words(*related).empty()) throw std::runtime_error("timing group without related_pin");
        where += " related_pin " + *related;

        KitArc arc;
        arc.when = timing->simple("when").value_or("");
        arc.sense = timing->simple("timing_sense").value_or("");
        for (const char* name : kTableNames) {
          std::vector<const liberty::Group*> tables = timing->children(name);
          if (tables.size() > 1) throw std::runtime_error("two " + std::string(name) + " tables");
          if (tables.empty()) continue;
          try {
            arc.tables.emplace(name, read_table(*tables.front(), templates, units));
          } catch (const std::runtime_error& error) {
            throw std::runtime_error(std::string(name) + ": " + error.what());
          }
        }

        // A pin group or related_pin may name several pins; each pair is its own arc.
        for (const std::string& output : pin->args) {
          for (const std::string& input : words(*related)) {
            arc.output = output;
            arc.related = input;
            arcs.push_back(arc);
          }
        }
      } catch (const std::runtime_error& error) {
        throw std::runtime_error(where + ": " + error.what());
      }
    }
  }
  return arcs;
}

std::vector<KitArc> read_kit_timing(const fs::path& liberty_path, const std::string& cell) {
  std::error_code error;
  if (!fs::is_regular_file(liberty_path, error))
    throw std::runtime_error("missing Liberty file " + liberty_path.string() + " for the timing of cell " + cell);
  liberty::Group library = liberty::parse_file(liberty_path);
  return read_kit_timing(library, liberty_path.string(), cell);
}

TimingComparison compare_timing_with_kit(const nlohmann::json& ours, const std::vector<KitArc>& kit) {
  TimingComparison comparison;
  comparison.cell = ours.at("cell").get<std::string>();
  const std::vector<double> slews = ours.at("slews").get<std::vector<double>>();

  std::map<std::string, std::vector<double>> loads;
  for (const auto& output : ours.at("outputs")) {
    const std::string pin = output.at("pin").get<std::string>();
    if (!loads.emplace(pin, output.at("loads").get<std::vector<double>>()).second)
      throw std::runtime_error("timing of " + comparison.cell + " lists output " + pin + " twice");
  }

  std::vector<double> errors;
  for (const auto& arc : ours.at("arcs")) {
    const std::string output = arc.at("output").get<std::string>();
    const std::string related = arc.at("related").get<std::string>();
    const std::string when = arc.value("when", "");
    const std::string sense = arc.value("sense", "");
    const std::string label = arc_label(comparison.cell, output, related, when);

    auto output_loads = loads.find(output);
    if (output_loads == loads.end()) throw std::runtime_error("timing of " + label + ": no loads for output " + output);
    const std::vector<double>& columns = output_loads->second;
    const KitArc& match = kit_group(kit, label, output, related, when, sense);

    bool any = false;
    for (const char* name : kTableNames) {
      if (!arc.contains(name)) continue;
      any = true;
      auto kit_table = match.tables.find(name);
      if (kit_table == match.tables.end()) throw std::runtime_error("kit timing group for " + label + " has no " + name);

      const auto& matrix = arc.at(name);
      if (matrix.size() != slews.size())
        throw std::runtime_error("timing of " + label + ": " + name + " has " + std::to_string(matrix.size()) +
                                 " rows for " + std::to_string(slews.size()) + " slews");
      for (size_t row = 0; row < slews.size(); ++row) {
        if (matrix[row].size() != columns.size())
          throw std::runtime_error("timing of " + label + ": " + name + " row " + std::to_string(row) + " has " +
                                   std::to_string(matrix[row].size()) + " entries for " +
                                   std::to_string(columns.size()) + " loads");
        for (size_t column = 0; column < columns.size(); ++column) {
          PointError point{output, related, when, name, slews[row], columns[column], matrix[row][column].get<double>(),
                           kit_table->second.at(slews[row], columns[column]), 0};
          point.error_pct = 100 * (point.ours - point.kit) / point.kit;
          if (!std::isfinite(point.error_pct))
            throw std::runtime_error("timing of " + label + ": " + name + " error is not finite at slew " +
                                     format_number(point.slew) + " s, load " + format_number(point.load) + " F");
          errors.push_back(std::abs(point.error_pct));
          comparison.points.push_back(point);
        }
      }
    }
    if (!any) throw std::runtime_error("timing of " + label + " has no tables");
  }

  if (errors.empty()) throw std::runtime_error("timing of " + comparison.cell + " has no arcs");
  comparison.median_abs_error_pct = median(errors);
  return comparison;
}

}  // namespace opgate::timing
