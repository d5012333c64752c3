#include "logic.h"

#include <cctype>

namespace opgate {

namespace {

class Parser {
 public:
  Parser(const std::string& text, const std::map<std::string, bool>& values) : text_(text), values_(values) {}

  bool parse() {
    bool value = either();
    skip();
    if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
    return value;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    throw LogicError("function \"" + text_ + "\": " + what + " at character " + std::to_string(at_ + 1));
  }

  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool next_is(char c) {
    skip();
    if (at_ < text_.size() && text_[at_] == c) {
      ++at_;
      return true;
    }
    return false;
  }

  bool either() {
    bool value = exclusive();
    while (next_is('|') || next_is('+')) value = exclusive() || value;
    return value;
  }

  bool exclusive() {
    bool value = both();
    while (next_is('^')) value = both() != value;
    return value;
  }

  bool both() {
    bool value = unary();
    while (next_is('&') || next_is('*')) value = unary() && value;
    return value;
  }

  bool unary() {
    if (next_is('!')) return !unary();
    bool value = primary();
    while (next_is('\'')) value = !value;
    return value;
  }

  bool primary() {
    skip();
    if (at_ >= text_.size()) fail("missing operand");
    const char c = text_[at_];
    if (c == '(') {
      ++at_;
      bool value = either();
      if (!next_is(')')) fail("missing ')'");
      return value;
    }
    if (c == '0' || c == '1') {
      ++at_;
      return c == '1';
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t end = at_;
      while (end < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) ++end;
      const std::string name = text_.substr(at_, end - at_);
      auto found = values_.find(name);
      if (found == values_.end()) fail("no value for " + name);
      at_ = end;
      return found->second;
    }
    fail("unexpected '" + std::string(1, c) + "'");
  }

  const std::string& text_;
  const std::map<std::string, bool>& values_;
  size_t at_ = 0;
};

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, bool>& values) {
  return Parser(function, values).parse();
}

std::map<std::string, bool> levels(const Cell& cell, const State& state) {
  const auto inputs = cell.inputs();
  if (state.level.size() != inputs.size()) throw LogicError("state does not fit the inputs of " + cell.name);
  std::map<std::string, bool> out;
  for (size_t k = 0; k < inputs.size(); ++k) out[inputs[k]->name] = state.level[k];
  return out;
}

bool disabled(const Pin& pin, const Cell& cell, const State& state) {
  return !pin.three_state.empty() && evaluate(pin.three_state, levels(cell, state));
}

}  // namespace opgate
