#pragma once

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

#include "catalog.h"
#include "kit.h"

namespace opgate::test {

// The message an action throws, or "no error"
inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

inline const Cell& catalog_cell(const std::string& name) {
  static const Catalog catalog = read_catalog(std::filesystem::path(OPGATE_SOURCE_DIR) / "cells" / "catalog.toml");
  return catalog.cell(name);
}

inline const Kit& sky130hd() {
  static const Kit kit = kit_by_name("sky130hd");
  return kit;
}

inline std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Batch ngspice on a deck's whole text, run in tests/cases/second_simulation for its .spiceinit
inline std::string batch_text_output(const std::string& deck, const std::string& name) {
  const std::string rendered = ::testing::TempDir() + name;
  std::ofstream(rendered) << deck;
  const std::string command = "cd " + std::string(OPGATE_TEST_CASES) + "/second_simulation && ngspice -b " + rendered + " 2>&1";
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) throw std::runtime_error("cannot start ngspice");
  std::string output;
  char buffer[4096];
  while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
  if (pclose(pipe) != 0 || output.find("rror") != std::string::npos) throw std::runtime_error("batch ngspice failed:\n" + output);
  return output;
}

// Batch ngspice on a deck of tests/cases/second_simulation, with @PDK_ROOT@ and each
// @NAME@ of fields filled in; what it prints.
inline std::string batch_output(const std::string& deck_name, const std::map<std::string, std::string>& fields = {}) {
  const char* root = std::getenv("PDK_ROOT");
  const std::string folder = std::string(OPGATE_TEST_CASES) + "/second_simulation";
  std::string deck = std::regex_replace(read_text(folder + "/" + deck_name), std::regex("@PDK_ROOT@"), root ? root : "/opt/pdk");
  for (const auto& [name, value] : fields) deck = std::regex_replace(deck, std::regex("@" + name + "@"), value);
  return batch_text_output(deck, deck_name);
}

// A value that batch ngspice printed as "name = value"
inline double printed(const std::string& output, const std::string& name) {
  std::smatch match;
  if (!std::regex_search(output, match, std::regex("\\b" + name + R"( *= *([-+0-9.eE]+))")))
    throw std::runtime_error("batch ngspice printed no " + name + ":\n" + output);
  return std::stod(match[1]);
}

}  // namespace opgate::test
