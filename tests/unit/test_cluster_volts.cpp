#include <gtest/gtest.h>

#include <stdexcept>
#include <string>
#include <vector>

#include "cluster/bench.h"

using opgate::cluster::parse_volts;

namespace {

constexpr double vdd = 1.8;

std::string message(const std::string& text) {
  try {
    parse_volts(text, vdd);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

TEST(ClusterVolts, KeepsOrderAndTakesVdd) {
  EXPECT_EQ(parse_volts(" 1.35, 0.9 ,1.8", vdd), (std::vector<double>{1.35, 0.9, 1.8}));
  EXPECT_EQ(parse_volts("1e-3", vdd), (std::vector<double>{1e-3}));
}

TEST(ClusterVolts, RefusesBadLists) {
  EXPECT_NE(message("").find("--volts is empty"), std::string::npos);
  EXPECT_NE(message(" , ").find("has an empty item"), std::string::npos);
  EXPECT_NE(message("0.9,").find("has an empty item"), std::string::npos);
  EXPECT_NE(message("0.9V").find("'0.9V' is not a voltage"), std::string::npos);
  EXPECT_NE(message("inf").find("'inf' is not a voltage"), std::string::npos);
  EXPECT_NE(message("0").find("0 V lies outside (0, 1.8] V"), std::string::npos);
  EXPECT_NE(message("1.8000001").find("lies outside"), std::string::npos);
  EXPECT_NE(message("-0.5").find("lies outside"), std::string::npos);
  EXPECT_NE(message("0.9,0.90").find("gives 0.90 V twice"), std::string::npos);
}
