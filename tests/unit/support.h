#pragma once

#include <gtest/gtest.h>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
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
#include <thread>
#include <vector>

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

// Slots of the pool that make passed down to ctest (OPGATE_WORKER_LIMIT and
// OPGATE_WORKER_SLOTS), taken all together. A test holds one for each ngspice that it runs
// outside opgate's own workers, so that ctest -j still counts them.
inline std::vector<int> take_inherited_slots(int workers) {
  const char* limit = std::getenv("OPGATE_WORKER_LIMIT");
  const char* folder = std::getenv("OPGATE_WORKER_SLOTS");
  if (!limit || !folder || !*folder) return {};
  const int size = std::atoi(limit);
  const int wanted = std::min(workers, size);
  if (wanted <= 0) return {};
  std::filesystem::create_directories(folder);
  for (;;) {
    std::vector<int> held;
    for (int index = 0; index < size && static_cast<int>(held.size()) < wanted; ++index) {
      const std::string path = std::string(folder) + "/slot." + std::to_string(index);
      const int file = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0666);
      if (file < 0) throw std::runtime_error("cannot open " + path);
      if (::flock(file, LOCK_EX | LOCK_NB) == 0)
        held.push_back(file);
      else
        ::close(file);
    }
    if (static_cast<int>(held.size()) == wanted) return held;
    // all or none, so that two such tests never hold one slot each and wait for each other
    for (int file : held) ::close(file);
    std::this_thread::sleep_for(std::chrono::milliseconds(200));
  }
}

// Batch ngspice on a deck's whole text, run in tests/cases/second_simulation for its .spiceinit
inline std::string batch_text_output(const std::string& deck, const std::string& name) {
  const std::string rendered = ::testing::TempDir() + name;
  std::ofstream(rendered) << deck;
  const std::string command = "cd " + std::string(OPGATE_TEST_CASES) + "/second_simulation && ngspice -b " + rendered + " 2>&1";
  const std::vector<int> slot = take_inherited_slots(1);
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) {
    for (int file : slot) ::close(file);
    throw std::runtime_error("cannot start ngspice");
  }
  std::string output;
  char buffer[4096];
  while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
  const int status = pclose(pipe);
  for (int file : slot) ::close(file);
  if (status != 0 || output.find("rror") != std::string::npos) throw std::runtime_error("batch ngspice failed:\n" + output);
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
