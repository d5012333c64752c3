#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

namespace opgate::ngspice {

struct SimulationError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SIGTERM or SIGINT reached this process; the worker was stopped and nothing of its run kept.
struct Interrupted : std::runtime_error {
  explicit Interrupted(int signal_number);
  int signal_number;
};

// Catches SIGTERM and SIGINT in this process and passes them on to the running worker.
// After this, a run ends with Interrupted once its worker is gone.
void forward_signals();
void check_interrupted();  // throws Interrupted once a forwarded signal has arrived

// Every worker first locks one of OPGATE_WORKER_LIMIT slot files in the folder
// OPGATE_WORKER_SLOTS, shared by every process that make starts. Throws SimulationError
// naming a variable that is garbled, so a command whose decks all come from the cache fails too.
void check_worker_limit();

struct Analysis {
  std::string command;
  std::string plot;
  std::map<std::string, std::vector<double>> vectors;
};

struct Outcome {
  std::vector<Analysis> analyses;
  double load_seconds = 0;
  double run_seconds = 0;
  // Commands whose operating point needed completed dynamic gmin stepping, each after
  // the last alter before it ("alter vrail dc=0.225; op")
  std::vector<std::string> gmin_stepped;

  const Analysis& analysis(const std::string& command_prefix, int occurrence = 0) const;
  Outcome without_vectors() const;  // timing and gmin stepping only
};

void to_json(nlohmann::json& out, const Analysis& analysis);
void from_json(const nlohmann::json& in, Analysis& analysis);
void to_json(nlohmann::json& out, const Outcome& outcome);
void from_json(const nlohmann::json& in, Outcome& outcome);

// Splits a deck into the circuit that ngSpice_Circ loads and the lines of its
// .control block, which are sent one by one with ngSpice_Command.
struct SplitDeck {
  std::vector<std::string> circuit;
  std::vector<std::string> commands;
};
SplitDeck split_deck(const std::string& text);

// Runs one deck in a child process of its own: ngSpice_Init once, the kit's spinit
// settings and one thread, the circuit, then each control line. Throws SimulationError
// naming the command and the message when any line fails or the child ends badly.
// The worker dies with this process. A label prints a line on stderr as the worker
// starts, with its pid, and as it ends, with its wall time.
Outcome run(const std::string& deck_text, const std::string& label = "");

// One line on stderr in a single write, so lines of parallel workers do not mix
void progress(const std::string& line);

// The libngspice banner ("ngspice-45 shared library ..."), read once per process from a
// child so that this process never initialises the library itself.
const std::string& library_version();

}  // namespace opgate::ngspice
