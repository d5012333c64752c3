#include "ngspice/session.h"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <time.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <optional>
#include <sstream>

#include <ngspice/sharedspice.h>
#include <nlohmann/json.hpp>

#include "ngspice/scan.h"

namespace opgate::ngspice {

using nlohmann::json;

namespace {

volatile std::sig_atomic_t received_signal = 0;

// Workers of every thread, for the signal handler; lock-free atomics are safe there
constexpr size_t worker_slots = 64;
std::atomic<pid_t> running_workers[worker_slots];
static_assert(std::atomic<pid_t>::is_always_lock_free);

void on_signal(int signal_number) {
  received_signal = signal_number;
  for (auto& slot : running_workers) {
    pid_t worker = slot.load();
    if (worker > 0) ::kill(worker, SIGKILL);
  }
}

// A worker forked while another thread's pipe is open would hold its write end, and that
// thread's read would not end before this worker does.
std::mutex forking;

// Worker slots shared by every process of one make run

struct SlotSettings {
  int limit;
  std::string folder;
};

// OPGATE_WORKER_LIMIT and OPGATE_WORKER_SLOTS, or nothing when the limit is not set
std::optional<SlotSettings> slot_settings() {
  const char* limit = std::getenv("OPGATE_WORKER_LIMIT");
  if (!limit) return std::nullopt;
  const std::string text = limit;
  const bool digits = !text.empty() && text.size() <= 2 &&
                      std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
  const int count = digits ? std::stoi(text) : 0;
  if (count < 1 || count > 64) throw SimulationError("OPGATE_WORKER_LIMIT='" + text + "' is not a whole number from 1 to 64");
  const char* folder = std::getenv("OPGATE_WORKER_SLOTS");
  if (!folder || !*folder)
    throw SimulationError("OPGATE_WORKER_LIMIT=" + text + " needs OPGATE_WORKER_SLOTS, the folder of its slot files, which is " +
                          (folder ? "empty" : "not set"));
  return SlotSettings{count, folder};
}

// One of the limit's slot files, locked with flock from before the fork until the worker is
// reaped. The kernel drops the lock when the holder dies, however it ends.
class WorkerSlot {
 public:
  WorkerSlot() = default;
  WorkerSlot(const WorkerSlot&) = delete;
  WorkerSlot& operator=(const WorkerSlot&) = delete;
  ~WorkerSlot() { release(); }

  void take(const SlotSettings& settings);
  void release();
  double waited_seconds = 0;  // zero when a slot was free at once

 private:
  int file_ = -1;
};

void WorkerSlot::take(const SlotSettings& settings) {
  const std::string named = "OPGATE_WORKER_SLOTS=" + settings.folder;
  std::error_code made;
  std::filesystem::create_directories(settings.folder, made);
  if (made) throw SimulationError(named + ": cannot make the slot folder: " + made.message());

  const auto start = std::chrono::steady_clock::now();
  for (bool waiting = false;; waiting = true) {
    check_interrupted();
    for (int index = 0; index < settings.limit; ++index) {
      const std::string path = settings.folder + "/slot." + std::to_string(index);
      // read-only is enough for flock, and lets another user share slot files made by this one
      const int file = ::open(path.c_str(), O_RDONLY | O_CREAT | O_CLOEXEC, 0666);
      if (file < 0) throw SimulationError(named + ": cannot open " + path + ": " + std::strerror(errno));
      if (::flock(file, LOCK_EX | LOCK_NB) == 0) {
        file_ = file;
        if (waiting) waited_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        return;
      }
      const int failure = errno;
      ::close(file);
      if (failure != EWOULDBLOCK && failure != EINTR) throw SimulationError(named + ": cannot lock " + path + ": " + std::strerror(failure));
    }
    // every slot taken; a signal cuts the pause short
    const timespec pause{0, 200'000'000};
    ::nanosleep(&pause, nullptr);
  }
}

void WorkerSlot::release() {
  if (file_ < 0) return;
  ::close(file_);
  file_ = -1;
}

}  // namespace

Interrupted::Interrupted(int number)
    : std::runtime_error("stopped by signal " + std::to_string(number) + "; the running worker was ended and nothing of its run kept"),
      signal_number(number) {}

void forward_signals() {
  struct sigaction action {};
  action.sa_handler = on_signal;
  sigemptyset(&action.sa_mask);
  action.sa_flags = 0;  // no SA_RESTART, so a blocked read or flock returns EINTR
  for (int number : {SIGTERM, SIGINT}) ::sigaction(number, &action, nullptr);
}

void check_interrupted() {
  if (received_signal) throw Interrupted(received_signal);
}

void check_worker_limit() { slot_settings(); }

void progress(const std::string& line) {
  const std::string text = "opgate: " + line + "\n";
  for (size_t sent = 0; sent < text.size();) {
    ssize_t n = ::write(2, text.data() + sent, text.size() - sent);
    if (n < 0 && errno == EINTR) continue;
    if (n <= 0) return;
    sent += static_cast<size_t>(n);
  }
}

const Analysis& Outcome::analysis(const std::string& command_prefix, int occurrence) const {
  for (const auto& found : analyses)
    if (found.command.rfind(command_prefix, 0) == 0 && occurrence-- == 0) return found;
  throw SimulationError("no analysis '" + command_prefix + "' in the session's results");
}

Outcome Outcome::without_vectors() const {
  Outcome out;
  out.load_seconds = load_seconds;
  out.run_seconds = run_seconds;
  out.gmin_stepped = gmin_stepped;
  return out;
}

void to_json(json& out, const Analysis& analysis) {
  out = json{{"command", analysis.command}, {"plot", analysis.plot}, {"vectors", analysis.vectors}};
}

void from_json(const json& in, Analysis& analysis) {
  in.at("command").get_to(analysis.command);
  in.at("plot").get_to(analysis.plot);
  in.at("vectors").get_to(analysis.vectors);
}

void to_json(json& out, const Outcome& outcome) {
  out = json{{"analyses", outcome.analyses}, {"load_seconds", outcome.load_seconds}, {"run_seconds", outcome.run_seconds},
             {"gmin_stepped", outcome.gmin_stepped}};
}

void from_json(const json& in, Outcome& outcome) {
  in.at("analyses").get_to(outcome.analyses);
  in.at("load_seconds").get_to(outcome.load_seconds);
  in.at("run_seconds").get_to(outcome.run_seconds);
  in.at("gmin_stepped").get_to(outcome.gmin_stepped);
}

SplitDeck split_deck(const std::string& text) {
  SplitDeck split;
  std::istringstream lines(text);
  std::string line;
  bool control = false;
  while (std::getline(lines, line)) {
    std::string head = line.substr(0, line.find_first_of(" \t"));
    for (auto& c : head) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (head == ".control") {
      if (control) throw SimulationError("nested .control block");
      control = true;
      continue;
    }
    if (head == ".endc") {
      if (!control) throw SimulationError(".endc without .control");
      control = false;
      continue;
    }
    if (!control) {
      split.circuit.push_back(line);
    } else if (line.find_first_not_of(" \t") != std::string::npos && line[line.find_first_not_of(" \t")] != '*') {
      split.commands.push_back(line.substr(line.find_first_not_of(" \t")));
    }
  }
  if (control) throw SimulationError(".control block without .endc");
  while (!split.circuit.empty() && split.circuit.back().find_first_not_of(" \t\r") == std::string::npos) split.circuit.pop_back();
  std::string last = split.circuit.empty() ? std::string() : split.circuit.back();
  last.erase(last.find_last_not_of(" \t\r") + 1);
  for (auto& c : last) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (last != ".end") throw SimulationError("deck does not end with .end");
  return split;
}

namespace {

// Child side

struct Child {
  std::vector<Analysis> analyses;
  std::string command;
  std::vector<std::string> failures;
  std::vector<std::string> banner;
  bool exited = false;
  std::vector<std::string> gmin_stepped;
  std::string last_alter;
};

Child* child = nullptr;

int on_char(char* text, int, void*) {
  std::string line(text ? text : "");
  if (child->command.empty() && child->analyses.empty()) child->banner.push_back(line);
  if (completed_gmin_stepping(line) && line.find("completed") != std::string::npos) {
    std::string where = child->last_alter.empty() ? child->command : child->last_alter + "; " + child->command;
    // a DC sweep names the point it was solving, counted from 1
    if (child->command.rfind("dc ", 0) == 0 && !child->analyses.empty() && child->analyses.back().command == child->command) {
      const auto& vectors = child->analyses.back().vectors;
      where += "; sweep point " + std::to_string((vectors.empty() ? 0 : vectors.begin()->second.size()) + 1);
    }
    child->gmin_stepped.push_back(where);
  }
  if (auto reason = failure_reason(line); !reason.empty())
    child->failures.push_back((child->command.empty() ? std::string("load") : child->command) + ": " + reason);
  return 0;
}

int on_status(char*, int, void*) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  child->exited = true;
  child->failures.push_back("ngspice asked to exit with status " + std::to_string(status));
  return 0;
}

int on_init(pvecinfoall info, int, void*) {
  Analysis analysis;
  analysis.command = child->command;
  analysis.plot = info->name ? info->name : "";
  for (int k = 0; k < info->veccount; ++k) analysis.vectors[info->vecs[k]->vecname];
  child->analyses.push_back(std::move(analysis));
  return 0;
}

int on_data(pvecvaluesall values, int, int, void*) {
  if (child->analyses.empty()) return 0;
  auto& vectors = child->analyses.back().vectors;
  for (int k = 0; k < values->veccount; ++k) vectors[values->vecsa[k]->name].push_back(values->vecsa[k]->creal);
  return 0;
}

bool send(const std::string& line) {
  std::vector<char> buffer(line.begin(), line.end());
  buffer.push_back('\0');
  return ngSpice_Command(buffer.data()) == 0;
}

[[noreturn]] void child_main(int fd, const std::string* deck_text) {
  Child state;
  child = &state;
  json reply;
  try {
    ngSpice_Init(on_char, on_status, on_exit, on_data, on_init, nullptr, nullptr);
    for (const char* setting : {"set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set norefvalue"}) send(setting);

    if (!deck_text) {
      reply["banner"] = state.banner;
    } else {
      auto split = split_deck(*deck_text);
      std::vector<std::vector<char>> storage;
      std::vector<char*> pointers;
      for (const auto& line : split.circuit) {
        storage.emplace_back(line.begin(), line.end());
        storage.back().push_back('\0');
      }
      for (auto& line : storage) pointers.push_back(line.data());
      pointers.push_back(nullptr);

      auto start = std::chrono::steady_clock::now();
      if (ngSpice_Circ(pointers.data()) != 0) state.failures.push_back("load: ngSpice_Circ refused the circuit");
      auto loaded = std::chrono::steady_clock::now();

      for (const auto& command : split.commands) {
        if (!state.failures.empty() || state.exited) break;
        state.command = command;
        if (command.rfind("alter", 0) == 0) state.last_alter = command;
        if (!send(command)) state.failures.push_back(command + ": ngSpice_Command returned an error");
      }
      auto done = std::chrono::steady_clock::now();

      Outcome outcome;
      outcome.analyses = std::move(state.analyses);
      outcome.load_seconds = std::chrono::duration<double>(loaded - start).count();
      outcome.run_seconds = std::chrono::duration<double>(done - loaded).count();
      outcome.gmin_stepped = state.gmin_stepped;
      reply["outcome"] = outcome;
    }
    reply["failures"] = state.failures;
  } catch (const std::exception& error) {
    reply["failures"] = std::vector<std::string>{std::string("session: ") + error.what()};
  }

  std::string text = reply.dump();
  for (size_t sent = 0; sent < text.size();) {
    ssize_t n = ::write(fd, text.data() + sent, text.size() - sent);
    if (n <= 0) _exit(3);
    sent += static_cast<size_t>(n);
  }
  ::close(fd);
  _exit(state.exited ? 2 : 0);
}

json in_child(const std::string* deck_text, const std::string& label) {
  check_interrupted();
  // Released when this returns or throws, after the worker is reaped and its end line printed
  WorkerSlot worker_slot;
  if (const auto settings = slot_settings()) worker_slot.take(*settings);
  std::unique_lock<std::mutex> fork_lock(forking);
  int pipe_fds[2];
  if (::pipe(pipe_fds) != 0) throw SimulationError(std::string("pipe: ") + std::strerror(errno));
  // Flush first, or the child's ngspice writes the parent's buffered lines a second time.
  std::fflush(nullptr);
  std::cout.flush();
  const pid_t parent = ::getpid();
  const auto start = std::chrono::steady_clock::now();
  pid_t pid = ::fork();
  if (pid < 0) throw SimulationError(std::string("fork: ") + std::strerror(errno));
  if (pid == 0) {
    // Every descriptor but stdio and the reply pipe goes at once: the other threads' slot files
    // and cache key locks would otherwise stay held until this worker ends.
    if (pipe_fds[1] > 3) ::close_range(3, static_cast<unsigned>(pipe_fds[1]) - 1, 0);
    ::close_range(static_cast<unsigned>(pipe_fds[1]) + 1, ~0U, 0);
    // The worker must not outlive this process, however it ends.
    std::signal(SIGTERM, SIG_DFL);
    std::signal(SIGINT, SIG_DFL);
    if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || ::getppid() != parent) _exit(4);
    ::close(pipe_fds[0]);
    child_main(pipe_fds[1], deck_text);
  }
  std::atomic<pid_t>* listed = nullptr;
  for (auto& candidate : running_workers) {
    pid_t empty = 0;
    if (candidate.compare_exchange_strong(empty, pid)) {
      listed = &candidate;
      break;
    }
  }
  if (!listed || received_signal) ::kill(pid, SIGKILL);
  ::close(pipe_fds[1]);
  fork_lock.unlock();
  if (!label.empty()) {
    char waited[64] = "";
    if (worker_slot.waited_seconds > 0) std::snprintf(waited, sizeof waited, " after %.1f s waiting for a slot", worker_slot.waited_seconds);
    progress(label + ": ngspice worker " + std::to_string(pid) + " started" + waited);
  }

  std::string text;
  char buffer[1 << 16];
  for (ssize_t n; (n = ::read(pipe_fds[0], buffer, sizeof buffer)) != 0;) {
    if (n < 0) {
      if (errno == EINTR) continue;
      break;
    }
    text.append(buffer, static_cast<size_t>(n));
  }
  ::close(pipe_fds[0]);

  int status = 0;
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  if (listed) listed->store(0);
  if (!listed && !received_signal) throw SimulationError("more than " + std::to_string(worker_slots) + " ngspice workers at once");
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  check_interrupted();
  auto finished = [&](const char* how) {
    if (label.empty()) return;
    char said[160];
    std::snprintf(said, sizeof said, ": worker %d %s in %.1f s", static_cast<int>(pid), how, seconds);
    progress(label + said);
  };

  json reply;
  try {
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
      std::string how = WIFSIGNALED(status) ? "signal " + std::to_string(WTERMSIG(status)) : "status " + std::to_string(WEXITSTATUS(status));
      std::string said;
      try {
        for (const auto& failure : json::parse(text).at("failures")) said += "; " + failure.get<std::string>();
      } catch (const std::exception&) {
      }
      throw SimulationError("ngspice session ended with " + how + said);
    }
    try {
      reply = json::parse(text);
    } catch (const std::exception&) {
      throw SimulationError("unreadable reply from the ngspice session (" + std::to_string(text.size()) + " bytes)");
    }
    if (!reply.at("failures").empty()) {
      std::string message = "ngspice run failed";
      for (const auto& failure : reply.at("failures")) message += "\n  " + failure.get<std::string>();
      throw SimulationError(message);
    }
  } catch (...) {
    finished("failed");
    throw;
  }
  finished("done");
  return reply;
}

}  // namespace

Outcome run(const std::string& deck_text, const std::string& label) {
  return in_child(&deck_text, label).at("outcome").get<Outcome>();
}

const std::string& library_version() {
  static const std::string version = [] {
    std::string found;
    const json reply = in_child(nullptr, "");
    for (const auto& line : reply.at("banner")) {
      auto text = line.get<std::string>();
      if (auto at = text.find("ngspice-"); at != std::string::npos && found.empty()) found = text.substr(at);
      if (auto at = text.find("Creation Date:"); at != std::string::npos) found += "; " + text.substr(at);
    }
    if (found.empty()) throw SimulationError("libngspice printed no version banner");
    return found;
  }();
  return version;
}

}  // namespace opgate::ngspice
