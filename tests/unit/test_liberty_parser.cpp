#include <gtest/gtest.h>

#include <string>

#include "liberty/parser.h"

using opgate::liberty::Group;
using opgate::liberty::parse;
using opgate::liberty::ParseError;

namespace {

const char* const kSmallLibrary = R"(/* demo library
   with a two-line comment */
library (demo) {
    define(my_attr, cell, string);
    technology("cmos");
    time_unit : "1ns";   // trailing comment
    nom_voltage : 1.5
    small_number : 1.0e-3 ;
    negative : -40.0;
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("table_2x2") {
        variable_1 : input_net_transition;
        index_1("0.1, 0.2");
        index_2("0.5, 1.5")
    }
    cell ("demo_inv") {
        area : 2.5;
        leakage_power () {
            value : 0.25;
            when : "!A";
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("table_2x2") {
                    values("1.0, 2.0", \
                           "3.0, 4.0");
                }
            }
        }
    }
    cell ("demo_buf") {
        area : 3;
    }
}
)";

std::string error_of(const std::string& text) {
  try {
    parse(text, "demo.lib");
  } catch (const ParseError& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

TEST(LibertyParser, GroupsAndAttributes) {
  Group library = parse(kSmallLibrary);
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.args.size(), 1u);
  EXPECT_EQ(library.args[0], "demo");

  EXPECT_EQ(library.simple("time_unit"), "1ns");
  EXPECT_DOUBLE_EQ(*library.number("nom_voltage"), 1.5);
  EXPECT_DOUBLE_EQ(*library.number("small_number"), 1.0e-3);
  EXPECT_DOUBLE_EQ(*library.number("negative"), -40.0);
  EXPECT_FALSE(library.simple("absent").has_value());
  EXPECT_FALSE(library.number("absent").has_value());

  const auto* define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"my_attr", "cell", "string"}));

  const auto* load = library.attribute("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  EXPECT_EQ(load->values, (std::vector<std::string>{"1.0", "pf"}));

  const Group* table = library.child("lu_table_template", "table_2x2");
  ASSERT_NE(table, nullptr);
  ASSERT_NE(table->attribute("index_2"), nullptr);
  EXPECT_EQ(table->attribute("index_2")->values, (std::vector<std::string>{"0.5, 1.5"}));

  EXPECT_EQ(library.children("cell").size(), 2u);
  EXPECT_EQ(library.child("cell", "demo_zzz"), nullptr);
  const Group* buf = library.child("cell", "demo_buf");
  ASSERT_NE(buf, nullptr);
  EXPECT_DOUBLE_EQ(*buf->number("area"), 3.0);

  const Group* inv = library.child("cell", "demo_inv");
  ASSERT_NE(inv, nullptr);
  auto leakage = inv->children("leakage_power");
  ASSERT_EQ(leakage.size(), 1u);
  EXPECT_TRUE(leakage[0]->args.empty());
  EXPECT_EQ(leakage[0]->simple("when"), "!A");

  const Group* pin = inv->child("pin", "Y");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->simple("direction"), "output");
  const Group* rise = pin->children("timing").at(0)->child("cell_rise", "table_2x2");
  ASSERT_NE(rise, nullptr);
  const auto* values = rise->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values, (std::vector<std::string>{"1.0, 2.0", "3.0, 4.0"}));
}

TEST(LibertyParser, NumberRejectsText) {
  Group library = parse("library (x) { a : 1.5V; b : \"\"; c(1, 2); }");
  EXPECT_THROW(library.number("a"), ParseError);
  EXPECT_THROW(library.number("b"), ParseError);
  EXPECT_THROW(library.simple("c"), ParseError);
}

TEST(LibertyParser, UnbalancedBraceNamesLine) {
  std::string missing_close = "library (x) {\n  a : 1;\n  cell (y) {\n    b : 2;\n}\n";
  std::string error = error_of(missing_close);
  EXPECT_NE(error.find("demo.lib:1:"), std::string::npos) << error;
  EXPECT_NE(error.find("not closed"), std::string::npos) << error;

  std::string extra_close = "library (x) {\n  a : 1;\n}\n}\n";
  error = error_of(extra_close);
  EXPECT_NE(error.find("demo.lib:4:"), std::string::npos) << error;
}

TEST(LibertyParser, UnterminatedStringNamesLine) {
  std::string text = "library (x) {\n  a : 1;\n  b : \"open;\n  c : 2;\n}\n";
  std::string error = error_of(text);
  EXPECT_NE(error.find("demo.lib:3:"), std::string::npos) << error;
  EXPECT_NE(error.find("unterminated string"), std::string::npos) << error;

  error = error_of("library (x) {\n  a : \"open");
  EXPECT_NE(error.find("demo.lib:2:"), std::string::npos) << error;
}

TEST(LibertyParser, GarbageThrows) {
  EXPECT_NE(error_of("library (x) {\n  a b c;\n}\n").find("demo.lib:2:"), std::string::npos);
  EXPECT_NE(error_of("library (x) {\n  a : 1 }\n  : 2;\n}\n").find("demo.lib:3:"), std::string::npos);
  EXPECT_NE(error_of("library (x) {\n\n  a : ;\n}\n").find("demo.lib:3:"), std::string::npos);
  EXPECT_NE(error_of("library (x) {\n  v(1,, 2);\n}\n").find("demo.lib:2:"), std::string::npos);
  EXPECT_NE(error_of("library (x) {\n  /* open comment\n}\n").find("unterminated comment"), std::string::npos);
  EXPECT_NE(error_of("").find("no library group"), std::string::npos);
  EXPECT_THROW(opgate::liberty::parse_file("/nonexistent/nokit.lib"), ParseError);
}
