#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "cluster/census.h"
#include "wakeup/r1.h"
#include "wakeup/switched.h"
#include "wakeup/wake_run.h"
#include "wakeup/wakeup.h"
#include "cluster_support.h"
#include "context.h"
#include "kit.h"
#include "support.h"
#include "wakeup/switches.h"

using namespace opgate;
using namespace opgate::cluster;

namespace {

const Context& tt() { return test::tt_context(); }

const switches::Switch pfet_w4{"sky130_fd_pr__pfet_01v8", 0.15, 4};

// mult8 behind pfet_01v8 W=4 at a=0xA5,b=0x3C: its evaluation, direct r1 and closed form, as the bench makes them
struct Case {
  std::map<std::string, std::uint64_t> vector;
  Evaluation evaluation;
  double direct_r1 = 0;
  ClosedForm form;
};

const Case& ci_case() {
  static const Case out = [] {
    Case made;
    made.vector = parse_vector("a=0xA5,b=0x3C", test::mult8());
    made.evaluation = evaluate(test::mult8(), test::catalog(), made.vector);
    made.direct_r1 = run_switched(tt(), test::mult8(), made.evaluation, made.vector, {pfet_w4}).points.at(0).tighter_r1;

    const auto results = read_cell_results(std::filesystem::path(OPGATE_SOURCE_DIR) / "build" / "char" / "plain" / "tt", test::mult8());
    const auto rows = census(test::mult8(), made.evaluation, test::catalog());
    const double cl = cluster_load(tt(), test::mult8(), results).ours;
    const double rlin = switches::characterise(tt(), {pfet_w4}).front().rlin;
    auto profile = [&](double volts) { return summed_current(rows, results, volts, 1.8); };
    made.form = closed_form(rlin, cl, steady_state(profile, rlin, 1.8).r1, 0, 1.8);
    return made;
  }();
  return out;
}

}  // namespace

TEST(WakeupDeck, StimulusAndLimits) {
  const auto& at = ci_case();
  const auto deck = wakeup_deck(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form);
  EXPECT_NE(deck.find("\nvsleep sleep 0 pwl(0 1.8 1e-09 1.8 1.02e-09 0)\n"), std::string::npos);
  EXPECT_NE(deck.find("\nxsw rail sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15\n"), std::string::npos);
  EXPECT_EQ(deck.find("bclamp"), std::string::npos);
  EXPECT_EQ(deck.find("noopiter"), std::string::npos);
  // the step limit from the modelled tau, and the stop at 10 Twu after the edge or at 0.995 r1
  const std::string step = format_number(at.form.tau / 50);
  EXPECT_NE(deck.find("\ntran " + step + " " + format_number(1.02e-9 + 10 * at.form.twu) + " 0 " + step + " uic\n"), std::string::npos);
  EXPECT_NE(deck.find("\nstop when v(rail) > " + format_number(0.995 * at.direct_r1) + "\n"), std::string::npos);
  EXPECT_NE(test::error_of([&] { wakeup_deck(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form, 0.5); })
                .find("loosen"),
            std::string::npos);
  EXPECT_NE(test::error_of([&] { wakeup_deck(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, 1.9, at.form); }).find("not inside"),
            std::string::npos);
}

// Halving the step limit moves Twu by under 0.5%
TEST(WakeupDeck, HalvedStepLimit) {
  const auto& at = ci_case();
  const auto run = run_wakeup(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form);
  const auto halved = run_wakeup(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form, 2);
  EXPECT_NEAR(halved.step / run.step, 0.5, 1e-12);
  EXPECT_LT(std::abs(halved.twu / run.twu - 1), 0.005) << "Twu " << run.twu << " s, halved step " << halved.twu << " s";
  EXPECT_LT(std::abs(halved.ewu / run.ewu - 1), 0.005) << "Ewu " << run.ewu << " J, halved step " << halved.ewu << " J";
}

// The product's Twu against batch ngspice on the same deck, measured by its own .meas lines
TEST(SecondSimulation, WakeupTimeAgainstBatch) {
  const auto& at = ci_case();
  const auto run = run_wakeup(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form);

  std::string deck = wakeup_deck(tt(), test::mult8(), at.evaluation, at.vector, pfet_w4, at.direct_r1, at.form);
  const auto control = deck.find(".control");
  const auto run_line = deck.find("\ntran ", control);
  deck = deck.substr(0, deck.find("\n.endc", run_line)) + "\nmeas tran sleep50 when v(sleep)=0.9 fall=1\nmeas tran rail99 when v(rail)=" +
         format_number(0.99 * at.direct_r1) + " rise=1\nlet twu = rail99 - sleep50\nprint twu\n.endc\n.end\n";
  const double batch = test::printed(test::batch_text_output(deck, "wakeup_twu.sp"), "twu");
  ASSERT_GT(batch, 1e-10);
  EXPECT_NEAR(run.twu / batch, 1.0, 0.005) << "product " << run.twu << " s, batch " << batch << " s";
}
