#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace opgate::liberty {

struct ParseError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Attribute {
  std::string name;
  std::vector<std::string> values;  // unquoted; a simple attribute has one
  bool complex = false;             // name(v1, v2, ...);
};

struct Group {
  std::string type;
  std::vector<std::string> args;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;

  const Attribute* attribute(const std::string& name) const;
  std::optional<std::string> simple(const std::string& name) const;
  std::optional<double> number(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  const Group* child(const std::string& type, const std::string& arg) const;
};

// The top-level library group. Errors name the source and line.
Group parse(const std::string& text, const std::string& source = "<text>");
Group parse_file(const std::filesystem::path& path);

}  // namespace opgate::liberty
