#include <gtest/gtest.h>

#include "stepping_decks.h"
#include "support.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "ngspice/session.h"

using namespace opgate;
using ngspice::SimulationError;
using opgate::test::error_of;

namespace fs = std::filesystem;

namespace {

// An RC low-pass driven by a pulse train; stop sets how long the worker runs.
std::string rc_train(const std::string& stop) {
  return "* rc pulse train\n"
         "v1 in 0 pulse(0 1 0 1n 1n 0.5u 1u)\n"
         "r1 in out 1k\n"
         "c1 out 0 100p\n"
         ".save v(out)\n"
         ".control\n"
         "tran 1n " + stop + "\n"
         ".endc\n"
         ".end\n";
}

using test::divider;

// Sets or clears the two variables for one test and puts them back after it, holding one
// inherited slot for each worker the test runs at once.
class WorkerLimit {
 public:
  WorkerLimit(std::optional<std::string> limit, std::optional<std::string> slots, int workers) : inherited_(test::take_inherited_slots(workers)) {
    for (const char* name : {"OPGATE_WORKER_LIMIT", "OPGATE_WORKER_SLOTS"}) {
      if (const char* value = std::getenv(name)) saved_[name] = value;
    }
    set("OPGATE_WORKER_LIMIT", limit);
    set("OPGATE_WORKER_SLOTS", slots);
  }
  ~WorkerLimit() {
    for (const char* name : {"OPGATE_WORKER_LIMIT", "OPGATE_WORKER_SLOTS"}) {
      auto found = saved_.find(name);
      set(name, found == saved_.end() ? std::nullopt : std::optional<std::string>(found->second));
    }
    for (int file : inherited_) ::close(file);
  }

 private:
  static void set(const char* name, const std::optional<std::string>& value) {
    if (value)
      ::setenv(name, value->c_str(), 1);
    else
      ::unsetenv(name);
  }
  std::vector<int> inherited_;
  std::map<std::string, std::string> saved_;
};

// A fresh slot folder of this test's own, apart from the make run's build/workers
std::string slot_folder() {
  const auto* info = testing::UnitTest::GetInstance()->current_test_info();
  const fs::path folder = fs::path(testing::TempDir()) / ("opgate_slots_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder.string();
}

struct Alive {
  int largest = 0;
  int started = 0;
  int waited = 0;
};

// The progress lines of labelled workers, counted as scripts/workers_alive.py counts a make log
Alive count_alive(const std::string& progress) {
  static const std::regex started(R"(opgate: .+: ngspice worker ([0-9]+) started( after [0-9]+\.[0-9] s waiting for a slot)?)");
  static const std::regex ended(R"(opgate: .+: worker ([0-9]+) (done|failed) in [0-9]+\.[0-9] s)");
  Alive alive;
  int now = 0;
  std::istringstream lines(progress);
  std::smatch match;
  for (std::string line; std::getline(lines, line);) {
    if (std::regex_match(line, match, started)) {
      ++alive.started;
      if (match[2].matched) ++alive.waited;
      alive.largest = std::max(alive.largest, ++now);
    } else if (std::regex_match(line, match, ended)) {
      --now;
    }
  }
  return alive;
}

// Runs of the deck on each of two threads, with their progress lines
std::string two_threads(const std::string& deck, int runs_each) {
  testing::internal::CaptureStderr();
  std::vector<std::thread> threads;
  std::atomic<int> failures{0};
  for (const char* name : {"first", "second"}) {
    threads.emplace_back([&, name] {
      for (int run = 0; run < runs_each; ++run) {
        try {
          ngspice::run(deck, std::string(name) + " run " + std::to_string(run));
        } catch (const std::exception&) {
          ++failures;
        }
      }
    });
  }
  for (auto& thread : threads) thread.join();
  std::string progress = testing::internal::GetCapturedStderr();
  EXPECT_EQ(failures.load(), 0) << progress;
  return progress;
}

// Whether this process can lock the slot file now, which it then leaves at once
bool slot_free(const std::string& path) {
  const int file = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0666);
  if (file < 0) {
    ADD_FAILURE() << "cannot open " << path;
    return false;
  }
  const bool locked = ::flock(file, LOCK_EX | LOCK_NB) == 0;
  ::close(file);
  return locked;
}

// A process of its own that holds slot.0 of the folder until it is killed
pid_t hold_slot(const std::string& folder) {
  fs::create_directories(folder);
  int ready[2];
  if (::pipe(ready) != 0) throw std::runtime_error("pipe");
  const pid_t holder = ::fork();
  if (holder == 0) {
    ::close(ready[0]);
    const int file = ::open((folder + "/slot.0").c_str(), O_RDWR | O_CREAT, 0666);
    if (file < 0 || ::flock(file, LOCK_EX) != 0) _exit(1);
    if (::write(ready[1], "x", 1) != 1) _exit(1);
    for (;;) ::pause();
  }
  ::close(ready[1]);
  char byte;
  const bool held = ::read(ready[0], &byte, 1) == 1;
  ::close(ready[0]);
  if (!held) throw std::runtime_error("the slot holder did not lock slot.0");
  return holder;
}

// Waits up to the given seconds for a child; its status, or nothing if it still runs
std::optional<int> reap_within(pid_t child, double seconds) {
  const auto until = std::chrono::steady_clock::now() + std::chrono::duration<double>(seconds);
  int status = 0;
  while (std::chrono::steady_clock::now() < until) {
    if (::waitpid(child, &status, WNOHANG) == child) return status;
    std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
  return std::nullopt;
}

}  // namespace

// Sharing slots

TEST(WorkerLimit, DeckOverlapsWithoutLimit) {
  WorkerLimit limit(std::nullopt, std::nullopt, 2);
  EXPECT_NO_THROW(ngspice::check_worker_limit());
  const Alive alive = count_alive(two_threads(rc_train("40u"), 3));
  EXPECT_EQ(alive.started, 6);
  EXPECT_EQ(alive.largest, 2);
  EXPECT_EQ(alive.waited, 0);
}

TEST(WorkerLimit, OneSlotRunsOneWorker) {
  const std::string folder = slot_folder();
  WorkerLimit limit("1", folder, 1);
  const std::string progress = two_threads(rc_train("40u"), 3);
  const Alive alive = count_alive(progress);
  EXPECT_EQ(alive.started, 6) << progress;
  EXPECT_EQ(alive.largest, 1) << progress;
  EXPECT_GE(alive.waited, 1) << progress;
  EXPECT_TRUE(fs::exists(folder + "/slot.0"));
  EXPECT_FALSE(fs::exists(folder + "/slot.1"));
}

TEST(WorkerLimit, TwoSlotsRunTwoWorkers) {
  WorkerLimit limit("2", slot_folder(), 2);
  const std::string progress = two_threads(rc_train("40u"), 3);
  const Alive alive = count_alive(progress);
  EXPECT_EQ(alive.started, 6) << progress;
  EXPECT_EQ(alive.largest, 2) << progress;
}

// The edges of the range run; a worker of limit 64 takes slot.0 alone.
TEST(WorkerLimit, EdgesOfTheRange) {
  for (const char* edge : {"1", "64"}) {
    const std::string folder = slot_folder();
    WorkerLimit limit(edge, folder, 1);
    EXPECT_NO_THROW(ngspice::check_worker_limit()) << edge;
    EXPECT_NO_THROW(ngspice::run(divider)) << edge;
    EXPECT_TRUE(fs::exists(folder + "/slot.0")) << edge;
  }
}

TEST(WorkerLimit, GarbledLimitIsNamed) {
  for (const char* garbled : {"0", "65", "two", "", " 2", "2 ", "-1", "+2", "2.0", "100"}) {
    WorkerLimit limit(garbled, slot_folder(), 0);
    const std::string error = error_of([] { ngspice::run(divider); });
    EXPECT_NE(error.find("OPGATE_WORKER_LIMIT='" + std::string(garbled) + "'"), std::string::npos) << error;
    EXPECT_THROW(ngspice::run(divider), SimulationError) << garbled;
    EXPECT_THROW(ngspice::check_worker_limit(), SimulationError) << garbled;
  }
}

TEST(WorkerLimit, MissingSlotFolderIsNamed) {
  for (const std::optional<std::string>& slots : {std::optional<std::string>(), std::optional<std::string>("")}) {
    WorkerLimit limit("2", slots, 0);
    const std::string error = error_of([] { ngspice::run(divider); });
    EXPECT_NE(error.find("OPGATE_WORKER_SLOTS"), std::string::npos) << error;
    EXPECT_NE(error.find("OPGATE_WORKER_LIMIT=2"), std::string::npos) << error;
    EXPECT_THROW(ngspice::check_worker_limit(), SimulationError);
  }
}

// A regular file where the folder should be, and a folder under a regular file
TEST(WorkerLimit, UnusableSlotFolderIsNamed) {
  const std::string file = slot_folder();
  std::ofstream(file) << "not a folder\n";
  for (const std::string& folder : {file, file + "/slots"}) {
    WorkerLimit limit("2", folder, 0);
    const std::string error = error_of([] { ngspice::run(divider); });
    EXPECT_NE(error.find("OPGATE_WORKER_SLOTS=" + folder + ":"), std::string::npos) << error;
    EXPECT_THROW(ngspice::run(divider), SimulationError) << folder;
  }
  fs::remove(file);
}

// A waiting run goes on once the process that held its slot is killed.
TEST(WorkerLimit, KilledHolderGivesSlotBack) {
  const std::string folder = slot_folder();
  WorkerLimit limit("1", folder, 1);
  const pid_t holder = hold_slot(folder);

  testing::internal::CaptureStderr();
  std::atomic<bool> finished{false};
  std::string error;
  std::thread waiting([&] {
    error = error_of([] { ngspice::run(divider, "behind the holder"); });
    finished = true;
  });
  std::this_thread::sleep_for(std::chrono::milliseconds(800));
  const bool ran_while_held = finished.load();
  ::kill(holder, SIGKILL);
  ::waitpid(holder, nullptr, 0);
  waiting.join();
  const std::string progress = testing::internal::GetCapturedStderr();

  EXPECT_FALSE(ran_while_held) << progress;
  EXPECT_EQ(error, "no error");
  EXPECT_TRUE(std::regex_search(progress, std::regex("behind the holder: ngspice worker [0-9]+ started after [0-9.]+ s waiting for a slot")))
      << progress;
}

// A worker forked while another thread holds a slot must not keep that slot after the
// other thread's worker has ended.
TEST(WorkerLimit, WorkerLeavesOtherSlotsFree) {
  const std::string folder = slot_folder();
  WorkerLimit limit("2", folder, 2);
  testing::internal::CaptureStderr();
  std::atomic<bool> long_done{false};
  std::thread short_run([] { ngspice::run(rc_train("100u"), "short"); });
  std::this_thread::sleep_for(std::chrono::milliseconds(100));
  std::thread long_run([&] {
    ngspice::run(rc_train("400u"), "long");
    long_done = true;
  });
  short_run.join();
  const bool free0 = slot_free(folder + "/slot.0");
  const bool free1 = slot_free(folder + "/slot.1");
  const bool long_running = !long_done.load();
  long_run.join();
  const std::string progress = testing::internal::GetCapturedStderr();

  ASSERT_TRUE(long_running) << "the long run ended before the slots were read; lengthen it\n" << progress;
  EXPECT_NE(free0, free1) << "slot.0 " << (free0 ? "free" : "held") << ", slot.1 " << (free1 ? "free" : "held") << "\n" << progress;
}

// Nor may it keep any other lock of the process, such as a cache key's: a file locked by one
// thread and let go while another thread's worker runs is free again at once.
TEST(WorkerLimit, WorkerLeavesOtherLocksFree) {
  const std::string folder = slot_folder();
  fs::create_directories(folder);
  const std::string lock_file = folder + "/key.lock";
  const int held = ::open(lock_file.c_str(), O_RDONLY | O_CREAT | O_CLOEXEC, 0666);
  ASSERT_GE(held, 0);
  ASSERT_EQ(::flock(held, LOCK_EX | LOCK_NB), 0);
  std::atomic<bool> done{false};
  std::thread run([&] {
    ngspice::run(rc_train("400u"));
    done = true;
  });
  std::this_thread::sleep_for(std::chrono::milliseconds(300));
  ::close(held);
  const bool free = slot_free(lock_file);
  const bool running = !done.load();
  run.join();
  ASSERT_TRUE(running) << "the run ended before the lock was read; lengthen it";
  EXPECT_TRUE(free) << "the worker kept the lock of a descriptor it inherited";
}

// SIGTERM reaches a process waiting for a slot: it ends with Interrupted and starts no worker.
TEST(WorkerLimit, WaitEndsOnSignal) {
  const std::string folder = slot_folder();
  WorkerLimit limit("1", folder, 0);
  const pid_t holder = hold_slot(folder);
  const pid_t waiting = ::fork();
  if (waiting == 0) {
    ngspice::forward_signals();
    try {
      ngspice::run(divider, "behind the holder");
    } catch (const ngspice::Interrupted&) {
      _exit(43);
    } catch (...) {
      _exit(44);
    }
    _exit(45);
  }
  std::this_thread::sleep_for(std::chrono::milliseconds(500));
  ::kill(waiting, SIGTERM);
  const auto status = reap_within(waiting, 5);
  if (!status) {
    ::kill(waiting, SIGKILL);
    ::waitpid(waiting, nullptr, 0);
  }
  ::kill(holder, SIGKILL);
  ::waitpid(holder, nullptr, 0);

  ASSERT_TRUE(status.has_value()) << "still waiting 5 s after SIGTERM";
  ASSERT_TRUE(WIFEXITED(*status)) << *status;
  EXPECT_EQ(WEXITSTATUS(*status), 43);
}
