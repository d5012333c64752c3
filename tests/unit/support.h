#pragma once

#include <exception>
#include <filesystem>
#include <functional>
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

}  // namespace opgate::test
