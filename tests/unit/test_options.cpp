#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "context.h"

using namespace opgate;

TEST(OptionsValue, ReadsOneToken) {
  const std::string options = "reltol=1e-4 abstol=1e-15 gmin=1e-17 method=trap";
  EXPECT_EQ(option_value(options, "gmin"), "1e-17");
  EXPECT_EQ(option_value(options, "reltol"), "1e-4");
  EXPECT_EQ(option_value(options, "method"), "trap");
  EXPECT_EQ(option_value("  gmin=1e-15\t reltol=1e-3 ", "reltol"), "1e-3");
  EXPECT_EQ(option_value(baseline_options, "gmin"), "1e-17");
}

TEST(OptionsValue, MissingNameThrows) {
  EXPECT_THROW(option_value("reltol=1e-4 abstol=1e-15", "gmin"), std::runtime_error);
  EXPECT_THROW(option_value("reltol=1e-4", "tol"), std::runtime_error);
  EXPECT_THROW(option_value("reltol=1e-4", "reltol=1e-4"), std::runtime_error);
  EXPECT_THROW(option_value("", "gmin"), std::runtime_error);
}

TEST(OptionsValue, GarbledTokenThrows) {
  EXPECT_THROW(option_value("reltol=1e-4 trap", "reltol"), std::runtime_error);
  EXPECT_THROW(option_value("reltol=1e-4 =trap", "reltol"), std::runtime_error);
  EXPECT_THROW(option_value("reltol=1e-4 method=", "reltol"), std::runtime_error);
  EXPECT_THROW(with_option("reltol=1e-4 trap", "gmin", "1e-15"), std::runtime_error);
}

// ngspice takes the last of two gmin tokens, so a string that gives one twice
// cannot be read back as a single value
TEST(OptionsValue, RepeatedNameThrows) {
  EXPECT_THROW(option_value("gmin=1e-15 reltol=1e-4 gmin=1e-12", "gmin"), std::runtime_error);
}

TEST(OptionsWith, ReplaceInPlace) {
  EXPECT_EQ(with_option("reltol=1e-4 abstol=1e-15 gmin=1e-17 method=trap", "gmin", "1e-19"),
            "reltol=1e-4 abstol=1e-15 gmin=1e-19 method=trap");
  EXPECT_EQ(with_option("reltol=1e-4 method=trap", "method", "gear"), "reltol=1e-4 method=gear");
  EXPECT_EQ(with_option("reltol=1e-4", "tol", "1"), "reltol=1e-4 tol=1");
}

TEST(OptionsWith, AddMissingToken) {
  EXPECT_EQ(with_option("reltol=1e-4 method=trap", "gmin", "1e-15"), "reltol=1e-4 method=trap gmin=1e-15");
  EXPECT_EQ(with_option("", "gmin", "1e-15"), "gmin=1e-15");
  EXPECT_EQ(option_value(with_option(baseline_options, "gmin", "1e-19"), "gmin"), "1e-19");
}

TEST(OptionsNumber, Format) {
  EXPECT_EQ(format_number(1e-17), "1e-17");
  EXPECT_EQ(format_number(1.8), "1.8");
  EXPECT_EQ(format_number(25), "25");
  EXPECT_EQ(format_number(-40), "-40");
  EXPECT_EQ(format_number(0), "0");
  EXPECT_EQ(format_number(0.1 + 0.2), "0.3");
  EXPECT_EQ(format_number(1.0 / 3.0), "0.333333333");
  EXPECT_EQ(format_number(123456789), "123456789");
  EXPECT_EQ(format_number(1234567890), "1.23456789e+09");
  EXPECT_EQ(format_number(0.1e-9), "1e-10");
  EXPECT_DOUBLE_EQ(std::stod(format_number(1.95)), 1.95);
}

// A deck given "nan" or "inf" is read by ngspice without complaint
TEST(OptionsNumber, NonFiniteThrows) {
  EXPECT_THROW(format_number(std::numeric_limits<double>::quiet_NaN()), std::exception);
  EXPECT_THROW(format_number(std::numeric_limits<double>::infinity()), std::exception);
}
