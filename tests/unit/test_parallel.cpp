#include <gtest/gtest.h>

#include <atomic>
#include <stdexcept>
#include <vector>

#include "parallel.h"

using opgate::in_parallel;

TEST(InParallel, EveryIndexOnce) {
  std::vector<std::atomic<int>> seen(50);
  in_parallel(seen.size(), 3, [&](size_t i) { ++seen[i]; });
  for (const auto& count : seen) EXPECT_EQ(count.load(), 1);
}

TEST(InParallel, FirstErrorIsThrownAfterAllEnd) {
  std::atomic<int> ran{0};
  EXPECT_THROW(in_parallel(8, 2,
                           [&](size_t i) {
                             ++ran;
                             if (i == 3) throw std::runtime_error("index 3");
                           }),
               std::runtime_error);
  EXPECT_GE(ran.load(), 4);
  EXPECT_LE(ran.load(), 8);
}

TEST(InParallel, OneJobRunsInOrder) {
  std::vector<size_t> order;
  in_parallel(5, 1, [&](size_t i) { order.push_back(i); });
  EXPECT_EQ(order, (std::vector<size_t>{0, 1, 2, 3, 4}));
}
