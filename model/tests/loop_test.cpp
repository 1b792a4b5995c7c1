// Loop tests with stand-in logic
#include "loop.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <memory>
#include <utility>
#include <vector>

#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

constexpr int kN = 19;
constexpr double kReference = 62.5e6;
constexpr double kTarget = kN * kReference;
constexpr double kPeriod = 1 / kReference;

// Band 0 is linear in code with exactly N f_ref at code 128; band 1 sits 5 % higher
Parameters loop_parameters(double shift_hz = 0) {
  Parameters parameters = ideal(typed_tt());
  const double slope = 0.3e6;
  parameters.dco_points.clear();
  for (int band = 0; band < 2; ++band)
    for (int code : {0, 128, 255})
      parameters.dco_points.push_back(
          {band, code, (1 + 0.05 * band) * (kTarget + shift_hz + slope * (code - 128))});
  return parameters;
}

struct Held {
  std::unique_ptr<Loop> loop;
  StandInLogic* logic;
};

Held held_loop(const Parameters& parameters, int fine = 128) {
  auto logic = std::make_unique<StandInLogic>(kN);
  logic->fine_ = fine;
  StandInLogic* view = logic.get();
  auto loop = std::make_unique<Loop>(parameters, std::move(logic), 1);
  loop->set_status_polling(false);
  return {std::move(loop), view};
}

}  // namespace

TEST(Loop, OpenLoopCountsExactlyN) {
  announce("codes held at N f_ref give exactly 19 ring cycles a reference cycle and a still fb phase");
  Held held = held_loop(loop_parameters());
  held.loop->place(0, 128, -300e-12);
  std::vector<double> phases, cycles;
  held.loop->set_observer([&](const Cycle& cycle) {
    phases.push_back(cycle.phase_s);
    cycles.push_back(held.loop->dco().phase_at(cycle.reference_s + 0.5 * kPeriod));
  });
  held.loop->run(64);
  for (std::size_t index = 1; index < cycles.size(); ++index) EXPECT_NEAR(cycles[index] - cycles[index - 1], kN, 1e-6);
  report("fb phase in ps", phases.back() * 1e12, -300);
  for (const double phase : phases) EXPECT_NEAR(phase, -300e-12, 1e-15);
}

TEST(Loop, OpenLoopRunsAtTheTableFrequency) {
  announce("codes held at code 100 give an fb period of N over the table frequency, 16.114 ns");
  const Parameters parameters = loop_parameters();
  Held held = held_loop(parameters, 100);
  held.loop->place(0, 100, -2e-9);
  std::vector<double> phases;
  held.loop->set_observer([&](const Cycle& cycle) { phases.push_back(cycle.phase_s); });
  held.loop->run(20);
  const double frequency = kTarget + 0.3e6 * (100 - 128);
  const double slip = kN / frequency - kPeriod;
  report("fb slip a cycle in ps", (phases[10] - phases[9]) * 1e12, slip * 1e12);
  for (std::size_t index = 1; index < phases.size(); ++index)
    EXPECT_NEAR(phases[index] - phases[index - 1], slip, 1e-15);
  EXPECT_GT(slip, 0);
}

TEST(Loop, DecisionFollowsTheFbLevel) {
  announce("fb rising 200 ps before the sample reads early, 200 ps after reads late");
  Held early = held_loop(loop_parameters());
  early.loop->place(0, 128, -200e-12);
  early.loop->run(3);
  EXPECT_TRUE(early.loop->last_cycle().early);

  Held late = held_loop(loop_parameters());
  late.loop->place(0, 128, 200e-12);
  late.loop->run(3);
  EXPECT_FALSE(late.loop->last_cycle().early);
}

TEST(Loop, DutyOverrideChangesTheLevel) {
  announce("fb rising 0.3 periods before the sample is high at duty 0.42 and low at duty 0.25");
  Held wide = held_loop(loop_parameters());
  wide.loop->place(0, 128, -0.3 * kPeriod);
  wide.loop->run(3);
  EXPECT_TRUE(wide.loop->last_cycle().early);

  Held narrow = held_loop(loop_parameters());
  narrow.loop->set_fb_duty(0.25);
  narrow.loop->place(0, 128, -0.3 * kPeriod);
  narrow.loop->run(3);
  EXPECT_FALSE(narrow.loop->last_cycle().early);
  EXPECT_THROW(narrow.loop->set_fb_duty(1.0), std::invalid_argument);
}

TEST(Loop, ReferenceStepMovesThePhase) {
  announce("a reference 100 ps later reads the fb edge 100 ps earlier against it");
  Held held = held_loop(loop_parameters());
  held.loop->place(0, 128, -300e-12);
  held.loop->run(4);
  held.loop->step_reference_phase(100e-12);
  held.loop->run(4);
  report("fb phase in ps", held.loop->last_cycle().phase_s * 1e12, -400);
  EXPECT_NEAR(held.loop->last_cycle().phase_s, -400e-12, 1e-15);
}

TEST(Loop, FrequencyOffsetAndDrift) {
  announce("a 0.1 % offset slips fb by N/(1.001 f) - T a cycle; a drift of 1e12 Hz/s raises the ring 16 kHz a cycle");
  Held held = held_loop(loop_parameters());
  held.loop->place(0, 128, 0);
  held.loop->set_frequency_offset(1e-3);
  std::vector<double> phases;
  held.loop->set_observer([&](const Cycle& cycle) { phases.push_back(cycle.phase_s); });
  held.loop->run(10);
  const double slip = kN / (kTarget * 1.001) - kPeriod;
  EXPECT_NEAR(phases[9] - phases[8], slip, 1e-15);
  EXPECT_LT(slip, 0);

  const double before = held.loop->dco().frequency();
  held.loop->set_frequency_drift(1e12);
  held.loop->run(10);
  report("frequency change over 10 cycles in kHz", (held.loop->dco().frequency() - before) * 1e-3, 160);
  EXPECT_NEAR(held.loop->dco().frequency() - before, 1e12 * 10 * kPeriod, 1);
}

TEST(Loop, ProportionalLoopLimitCycle) {
  announce("a proportional-only loop with one cycle of latency settles to a limit cycle of 6 cycles, 3 dt peak to peak");
  const double step = 2e6;
  Parameters parameters = loop_parameters(-0.5 * step);
  parameters.prop_step_hz = step;
  auto logic = std::make_unique<ProportionalLogic>(kN);
  Loop loop(parameters, std::move(logic), 1);
  loop.set_status_polling(false);
  loop.place(0, 128, -37e-12);

  std::vector<double> phases;
  std::vector<int> decisions;
  loop.set_observer([&](const Cycle& cycle) {
    phases.push_back(cycle.phase_s);
    decisions.push_back(cycle.early);
  });
  loop.run(300);

  // Take the last 120 cycles
  const std::size_t from = phases.size() - 120;
  const auto [low, high] = std::minmax_element(phases.begin() + from, phases.end());
  const double dt = 0.5 * step * kPeriod / kTarget;
  report("peak to peak in ps", (*high - *low) * 1e12, 3 * dt * 1e12);
  EXPECT_NEAR((*high - *low) / (3 * dt), 1, 0.01);

  // The decisions repeat every 6 cycles, in runs of 3
  int changes = 0;
  for (std::size_t index = from; index < phases.size(); ++index) {
    if (index + 6 < phases.size()) {
      EXPECT_EQ(decisions[index], decisions[index + 6]);
    }
    if (index > from && decisions[index] != decisions[index - 1]) ++changes;
  }
  report("decision changes in 120 cycles", changes, 40);
  EXPECT_NEAR(changes, 40, 1);
}

namespace {

// Counts fb rising edges as the logic sees them
class EdgeCounter : public StandInLogic {
 public:
  using StandInLogic::StandInLogic;

  void drive(const LogicInputs& inputs) override {
    if (inputs.fb && !fb_) ++fb_edges_;
    fb_ = inputs.fb;
    StandInLogic::drive(inputs);
  }

  long fb_edges_ = 0;

 private:
  bool fb_ = false;
};

struct Counted {
  long edges = 0;
  std::vector<int> decisions;
};

// Held codes at N f_ref with fb 300 ps before the sample; slip fb after 8 cycles, count 32
Counted count_with_slip(int pulses) {
  auto logic = std::make_unique<EdgeCounter>(kN);
  EdgeCounter* counter = logic.get();
  Loop loop(loop_parameters(), std::move(logic), 1);
  loop.set_status_polling(false);
  loop.place(0, 128, -300e-12);
  loop.run(8);
  loop.slip_fb(pulses);
  Counted counted;
  const long first = counter->fb_edges_;
  loop.set_observer([&](const Cycle& cycle) { counted.decisions.push_back(cycle.early); });
  loop.run(32);
  counted.edges = counter->fb_edges_ - first;
  return counted;
}

}  // namespace

TEST(Loop, ForcedDecisionsReplaceTheDetector) {
  announce("fb 300 ps early reads early, but forced decisions 0 0 1 0 reach the logic in their place");
  auto logic = std::make_unique<ProportionalLogic>(kN);
  Loop loop(loop_parameters(), std::move(logic), 1);
  loop.set_status_polling(false);
  loop.place(0, 128, -300e-12);
  loop.run(4);
  loop.force_decisions(false, 2);
  loop.force_decisions(true, 1);
  loop.force_decisions(false, 1);
  EXPECT_EQ(loop.forced_left(), 4);
  std::vector<int> early, prop_up;
  loop.set_observer([&](const Cycle& cycle) {
    early.push_back(cycle.early);
    prop_up.push_back(cycle.prop_up);
  });
  loop.run(6);
  EXPECT_EQ(early, (std::vector<int>{0, 0, 1, 0, 1, 1}));
  EXPECT_EQ(prop_up, (std::vector<int>{0, 1, 1, 0, 1, 0}));
  EXPECT_EQ(loop.forced_left(), 0);
  EXPECT_THROW(loop.force_decisions(true, -1), std::invalid_argument);
}

TEST(Loop, SlipDropsAndAddsFbPulses) {
  announce("over 32 cycles fb rises 32 times, 30 after a slip of -2 and 34 after +2, and added pulses miss the sample");
  const Counted plain = count_with_slip(0);
  const Counted dropped = count_with_slip(-2);
  const Counted added = count_with_slip(2);
  report("fb edges with no slip", plain.edges, 32);
  report("fb edges after a slip of -2", dropped.edges, 30);
  report("fb edges after a slip of +2", added.edges, 34);
  EXPECT_EQ(plain.edges, 32);
  EXPECT_EQ(dropped.edges, 30);
  EXPECT_EQ(added.edges, 34);

  // Check the decisions: two missing pulses read late, added pulses change none
  EXPECT_EQ(added.decisions, plain.decisions);
  int changed = 0;
  for (std::size_t index = 0; index < plain.decisions.size(); ++index)
    changed += dropped.decisions[index] != plain.decisions[index];
  EXPECT_EQ(changed, 2);
  EXPECT_EQ(std::count(dropped.decisions.begin(), dropped.decisions.end(), 0), 2);
}

namespace {

// Output time error of a proportional loop over 200 cycles
std::vector<double> proportional_record(const Parameters& parameters, std::uint64_t seed, bool noise) {
  Loop loop(parameters, std::make_unique<ProportionalLogic>(kN), seed);
  loop.set_status_polling(false);
  loop.set_noise(noise);
  loop.place(0, 128, -37e-12);
  std::vector<double> record;
  loop.set_observer([&record](const Cycle& cycle) { record.push_back(cycle.output_s); });
  loop.run(200);
  return record;
}

}  // namespace

TEST(Loop, NoiseOffSilencesEverySource) {
  announce("with every source at zero seeds 1 and 2 agree to the bit; the ring, the reference, the aperture "
           "coin and the bias path's white part and a decade source, each alone, make them differ with noise on "
           "and agree with noise off");
  Parameters quiet = loop_parameters(-1e6);
  quiet.prop_step_hz = 2e6;
  quiet.ring_cycle_jitter_s = 0;
  quiet.ring_flicker_pn_100k_dbc = -400;
  quiet.ref_jitter_s = 0;
  quiet.bias_fm_white_hz2 = 0;
  quiet.bbpd_aperture_s = 0;

  EXPECT_EQ(proportional_record(quiet, 1, true), proportional_record(quiet, 2, true));

  Parameters ring = quiet, reference = quiet, aperture = quiet, bias_white = quiet, bias_decade = quiet;
  ring.ring_cycle_jitter_s = 0.1e-12;
  ring.ring_flicker_pn_100k_dbc = -72;
  reference.ref_jitter_s = 1e-12;
  aperture.bbpd_aperture_s = 40e-12;
  bias_white.bias_fm_white_hz2 = 100;
  bias_decade.bias_fm_decade_hz2[2] = 1e4;
  for (const auto& [name, parameters] : {std::pair{"ring", ring}, std::pair{"reference", reference},
                                         std::pair{"aperture", aperture}, std::pair{"bias white", bias_white},
                                         std::pair{"bias decade", bias_decade}}) {
    std::cout << "  " << name << " alone" << std::endl;
    EXPECT_NE(proportional_record(parameters, 1, true), proportional_record(parameters, 2, true)) << name;
    EXPECT_EQ(proportional_record(parameters, 1, false), proportional_record(parameters, 2, false)) << name;
  }
}
