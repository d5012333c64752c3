#include "liberty/parser.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string_view>
#include <system_error>

namespace opgate::liberty {

namespace {

enum class Kind { Word, String, LeftParen, RightParen, LeftBrace, RightBrace, Colon, Semicolon, Comma, End };

struct Token {
  Kind kind = Kind::End;
  std::string_view text;
  int line = 1;
  bool line_break_before = false;
};

std::string describe(const Token& token) {
  switch (token.kind) {
    case Kind::Word: return "'" + std::string(token.text) + "'";
    case Kind::String: return "string \"" + std::string(token.text) + "\"";
    case Kind::LeftParen: return "'('";
    case Kind::RightParen: return "')'";
    case Kind::LeftBrace: return "'{'";
    case Kind::RightBrace: return "'}'";
    case Kind::Colon: return "':'";
    case Kind::Semicolon: return "';'";
    case Kind::Comma: return "','";
    case Kind::End: return "end of input";
  }
  return "token";
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool is_delimiter(char c) {
  switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
      return true;
    default:
      return false;
  }
}

// Keeps escaped quotes as a bare quote and drops backslash-newline continuations.
std::string unescape(std::string_view raw) {
  if (raw.find('\\') == std::string_view::npos) return std::string(raw);
  std::string out;
  out.reserve(raw.size());
  for (size_t i = 0; i < raw.size(); ++i) {
    char c = raw[i];
    if (c != '\\' || i + 1 >= raw.size()) {
      out += c;
      continue;
    }
    size_t j = i + 1;
    while (j < raw.size() && is_space(raw[j])) ++j;
    if (j < raw.size() && raw[j] == '\n') {
      i = j;
    } else if (raw[i + 1] == '"') {
      out += '"';
      ++i;
    } else {
      out += c;
    }
  }
  return out;
}

class Lexer {
 public:
  Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(source_ + ":" + std::to_string(line) + ": " + message);
  }

  Token next() {
    bool line_break = skip_blank();
    Token token;
    token.line = line_;
    token.line_break_before = line_break;
    if (pos_ >= text_.size()) return token;

    char c = text_[pos_];
    switch (c) {
      case '(': token.kind = Kind::LeftParen; break;
      case ')': token.kind = Kind::RightParen; break;
      case '{': token.kind = Kind::LeftBrace; break;
      case '}': token.kind = Kind::RightBrace; break;
      case ':': token.kind = Kind::Colon; break;
      case ';': token.kind = Kind::Semicolon; break;
      case ',': token.kind = Kind::Comma; break;
      case '"': return read_string(token);
      default: return read_word(token);
    }
    token.text = text_.substr(pos_, 1);
    ++pos_;
    return token;
  }

 private:
  // Length of a backslash-newline continuation at pos, or 0.
  size_t continuation(size_t pos) const {
    if (text_[pos] != '\\') return 0;
    size_t j = pos + 1;
    while (j < text_.size() && is_space(text_[j])) ++j;
    if (j < text_.size() && text_[j] == '\n') return j + 1 - pos;
    return 0;
  }

  bool comment_start(size_t pos) const {
    return text_[pos] == '/' && pos + 1 < text_.size() && (text_[pos + 1] == '*' || text_[pos + 1] == '/');
  }

  // Skips blanks and comments, and reports whether a real line break was passed.
  bool skip_blank() {
    bool line_break = false;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (is_space(c)) {
        ++pos_;
      } else if (c == '\n') {
        ++line_;
        line_break = true;
        ++pos_;
      } else if (size_t length = continuation(pos_)) {
        ++line_;
        pos_ += length;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string_view::npos) fail(start, "unterminated comment");
        for (size_t i = pos_; i < end; ++i) {
          if (text_[i] == '\n') {
            ++line_;
            line_break = true;
          }
        }
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '/') {
        size_t end = text_.find('\n', pos_);
        pos_ = end == std::string_view::npos ? text_.size() : end;
      } else {
        break;
      }
    }
    return line_break;
  }

  Token read_string(Token& token) {
    int start_line = line_;
    size_t start = ++pos_;
    while (true) {
      if (pos_ >= text_.size()) fail(start_line, "unterminated string");
      char c = text_[pos_];
      if (c == '"') break;
      if (c == '\n') fail(start_line, "unterminated string");
      if (c == '\\') {
        if (size_t length = continuation(pos_)) {
          ++line_;
          pos_ += length;
          continue;
        }
        if (pos_ + 1 < text_.size() && text_[pos_ + 1] == '"') ++pos_;
      }
      ++pos_;
    }
    token.kind = Kind::String;
    token.text = text_.substr(start, pos_ - start);
    ++pos_;
    return token;
  }

  Token read_word(Token& token) {
    size_t start = pos_;
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (is_space(c) || c == '\n' || is_delimiter(c) || comment_start(pos_) || continuation(pos_)) break;
      if (static_cast<unsigned char>(c) < 0x20) {
        std::ostringstream message;
        message << "unexpected control character 0x" << std::hex << static_cast<int>(static_cast<unsigned char>(c));
        fail(line_, message.str());
      }
      ++pos_;
    }
    token.kind = Kind::Word;
    token.text = text_.substr(start, pos_ - start);
    return token;
  }

  std::string_view text_;
  const std::string& source_;
  size_t pos_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(std::string_view text, const std::string& source) : lexer_(text, source) { advance(); }

  Group parse_library() {
    if (token_.kind == Kind::End) lexer_.fail(token_.line, "no library group in input");
    if (token_.kind != Kind::Word) lexer_.fail(token_.line, "expected a group name, found " + describe(token_));
    Group library;
    library.type = std::string(token_.text);
    int open_line = token_.line;
    advance();
    if (token_.kind != Kind::LeftParen)
      lexer_.fail(token_.line, "expected '(' after " + library.type + ", found " + describe(token_));
    library.args = parse_args();
    expect(Kind::LeftBrace, "to open group " + library.type);
    parse_body(library, open_line);

    while (token_.kind == Kind::Semicolon) advance();
    if (token_.kind != Kind::End) {
      lexer_.fail(token_.line, "unexpected " + describe(token_) + " after the end of group " + library.type +
                                   " opened at line " + std::to_string(open_line) + " (an extra '}' above?)");
    }
    return library;
  }

 private:
  void advance() { token_ = lexer_.next(); }

  void expect(Kind kind, const std::string& where) {
    if (token_.kind != kind) {
      Token wanted;
      wanted.kind = kind;
      lexer_.fail(token_.line, "expected " + describe(wanted) + " " + where + ", found " + describe(token_));
    }
    advance();
  }

  std::string value_text(const Token& token) const {
    return token.kind == Kind::String ? unescape(token.text) : std::string(token.text);
  }

  // Called with the current token on '('; returns with the token after ')'.
  std::vector<std::string> parse_args() {
    std::vector<std::string> args;
    advance();
    if (token_.kind == Kind::RightParen) {
      advance();
      return args;
    }
    while (true) {
      if (token_.kind != Kind::Word && token_.kind != Kind::String)
        lexer_.fail(token_.line, "expected a value in ( ), found " + describe(token_));
      args.push_back(value_text(token_));
      advance();
      if (token_.kind == Kind::RightParen) {
        advance();
        return args;
      }
      if (token_.kind != Kind::Comma) lexer_.fail(token_.line, "expected ',' or ')', found " + describe(token_));
      advance();
    }
  }

  void parse_body(Group& group, int open_line) {
    while (true) {
      switch (token_.kind) {
        case Kind::RightBrace:
          advance();
          return;
        case Kind::End: {
          std::string label = group.type;
          if (!group.args.empty()) label += " (" + group.args.front() + ")";
          lexer_.fail(open_line, "group " + label + " is not closed before end of input");
        }
        case Kind::Semicolon:
          advance();
          break;
        case Kind::Word:
          parse_statement(group);
          break;
        default:
          lexer_.fail(token_.line, "unexpected " + describe(token_) + " in group " + group.type);
      }
    }
  }

  void parse_statement(Group& group) {
    std::string name(token_.text);
    int line = token_.line;
    advance();

    if (token_.kind == Kind::Colon) {
      advance();
      Attribute attribute;
      attribute.name = std::move(name);
      std::string value;
      bool first = true;
      while (token_.kind == Kind::Word || token_.kind == Kind::String) {
        if (!first && token_.line_break_before) break;
        if (!first) value += ' ';
        value += value_text(token_);
        first = false;
        advance();
      }
      if (first) lexer_.fail(token_.line, "expected a value for " + attribute.name + ", found " + describe(token_));
      if (token_.kind == Kind::Semicolon) {
        advance();
      } else if (!token_.line_break_before && token_.kind != Kind::RightBrace && token_.kind != Kind::End) {
        lexer_.fail(token_.line, "expected ';' after the value of " + attribute.name + ", found " + describe(token_));
      }
      attribute.values.push_back(std::move(value));
      group.attributes.push_back(std::move(attribute));
      return;
    }

    if (token_.kind != Kind::LeftParen)
      lexer_.fail(token_.line, "expected ':' or '(' after " + name + ", found " + describe(token_));
    std::vector<std::string> args = parse_args();

    if (token_.kind == Kind::LeftBrace) {
      advance();
      group.groups.emplace_back();
      Group& child = group.groups.back();
      child.type = std::move(name);
      child.args = std::move(args);
      parse_body(child, line);
      return;
    }

    if (token_.kind == Kind::Semicolon) {
      advance();
    } else if (!token_.line_break_before && token_.kind != Kind::RightBrace && token_.kind != Kind::End) {
      lexer_.fail(token_.line, "expected ';' or '{' after " + name + "(...), found " + describe(token_));
    }
    Attribute attribute;
    attribute.name = std::move(name);
    attribute.values = std::move(args);
    attribute.complex = true;
    group.attributes.push_back(std::move(attribute));
  }

  Lexer lexer_;
  Token token_;
};

}  // namespace

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& attribute : attributes) {
    if (attribute.name == name) return &attribute;
  }
  return nullptr;
}

std::optional<std::string> Group::simple(const std::string& name) const {
  const Attribute* found = attribute(name);
  if (!found) return std::nullopt;
  if (found->complex || found->values.size() != 1)
    throw ParseError("attribute " + name + " of " + type + " is complex, a simple value was expected");
  return found->values.front();
}

std::optional<double> Group::number(const std::string& name) const {
  std::optional<std::string> text = simple(name);
  if (!text) return std::nullopt;

  const char* begin = text->data();
  const char* end = begin + text->size();
  if (begin != end && *begin == '+') ++begin;
  double value = 0;
  auto [stop, error] = std::from_chars(begin, end, value);
  if (begin == end || error != std::errc() || stop != end || !std::isfinite(value))
    throw ParseError("attribute " + name + " of " + type + " is not a number: '" + *text + "'");
  return value;
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
  std::vector<const Group*> found;
  for (const Group& group : groups) {
    if (group.type == child_type) found.push_back(&group);
  }
  return found;
}

const Group* Group::child(const std::string& child_type, const std::string& arg) const {
  for (const Group& group : groups) {
    if (group.type == child_type && !group.args.empty() && group.args.front() == arg) return &group;
  }
  return nullptr;
}

Group parse(const std::string& text, const std::string& source) {
  Parser parser(text, source);
  return parser.parse_library();
}

Group parse_file(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError("cannot open Liberty file " + path.string());
  std::string text;
  in.seekg(0, std::ios::end);
  std::streamoff size = in.tellg();
  if (size > 0) {
    text.resize(static_cast<size_t>(size));
    in.seekg(0, std::ios::beg);
    in.read(text.data(), size);
  }
  if (!in) throw ParseError("cannot read Liberty file " + path.string());
  return parse(text, path.string());
}

}  // namespace opgate::liberty
