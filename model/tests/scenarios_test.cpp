// Logic bench tests
#include "scenarios.h"

#include <gtest/gtest.h>

#include <sstream>

#include "dco_table.h"
#include "gc_logic.h"
#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

// The Verilated logic with its locked output held low
class NeverLocked : public Logic {
 public:
  NeverLocked() : logic_(make_gc_logic()) {}
  void drive(const LogicInputs& inputs) override { logic_->drive(inputs); }
  LogicOutputs outputs() const override {
    LogicOutputs outputs = logic_->outputs();
    outputs.locked = false;
    return outputs;
  }
  std::uint32_t peek(std::uint32_t address) override { return logic_->peek(address); }

 private:
  std::unique_ptr<Logic> logic_;
};

struct Outcome {
  int cases = 0;
  int failures = 0;
  std::string text;
};

Outcome run_case(const LogicFactory& factory, const std::string& name) {
  std::ostringstream out;
  Checks checks(out);
  BenchSettings settings;
  settings.only = name;
  run_bench(typed_tt(), factory, settings, checks);
  std::cout << out.str();
  return {checks.cases(), checks.failures(), out.str()};
}

}  // namespace

TEST(Scenarios, ChecksCountFailuresAndSayWhy) {
  announce("two cases with one failed check print FAIL with its reason and count 2 cases, 1 failure");
  std::ostringstream out;
  Checks checks(out);
  checks.begin("first");
  EXPECT_TRUE(checks.expect(true, "never printed"));
  checks.end();
  checks.begin("second");
  EXPECT_FALSE(checks.expect(false, "the reason"));
  checks.end();
  EXPECT_EQ(checks.cases(), 2);
  EXPECT_EQ(checks.failures(), 1);
  EXPECT_NE(out.str().find("FAIL: the reason"), std::string::npos);
  EXPECT_EQ(out.str().find("never printed"), std::string::npos);
  EXPECT_NE(out.str().find("case 2: second"), std::string::npos);
}

TEST(Scenarios, ScaledRingAndLsb) {
  announce("a ring scaled by 0.9 runs at 0.9 of each point, and band 42's LSB is 4.381e-4 of its code 128");
  const Parameters typed = typed_tt();
  const Parameters slow = scaled_ring(typed, 0.9);
  EXPECT_NEAR(DcoTable(slow.dco_points).frequency(42, 128), 0.9 * 1187.357e6, 1);
  EXPECT_NEAR(slow.prop_step_hz, 0.9 * typed.prop_step_hz, 1e-6);
  const double lsb = lsb_fraction(typed, 42);
  report("band 42 LSB over its code 128", lsb, 4.381e-4);
  EXPECT_NEAR(lsb, (1246.661 - 1114.016) / 255 / 1187.357, 1e-9);
  EXPECT_NEAR(lsb_fraction(slow, 42), lsb, 1e-12);
}

TEST(Scenarios, PeekReadsWithoutTheBus) {
  announce("a peek reads CONTROL's reset value 0x00032213 and the same STATUS as a bus read");
  const Parameters parameters = typed_tt();
  auto loop = start_loop(parameters, make_gc_logic, 1, false, 19);
  EXPECT_EQ(loop->peek(registers::kControl), 0x00032213u);
  loop->set_enable(true);
  loop->run(8);
  const std::uint32_t peeked = loop->peek(registers::kStatus);
  EXPECT_EQ(registers::status_state(peeked), static_cast<int>(State::bias_wait));
  loop->set_status_polling(false);
  loop->run(2);
  EXPECT_EQ(loop->read(registers::kPreset), loop->peek(registers::kPreset));
  EXPECT_EQ(loop->peek(registers::kPreset), registers::preset(32, 128, 0));
}

TEST(Scenarios, LockCountCasePassesOnTheLogic) {
  announce("the lock count case passes on the Verilated logic");
  const Outcome outcome = run_case(make_gc_logic, "lock_count");
  EXPECT_EQ(outcome.cases, 1);
  EXPECT_EQ(outcome.failures, 0);
}

TEST(Scenarios, LockCountCaseCatchesALogicThatNeverLocks) {
  announce("with locked held low the lock count case fails and says which count did not lock");
  const Outcome outcome =
      run_case([] { return std::unique_ptr<Logic>(std::make_unique<NeverLocked>()); }, "lock_count");
  EXPECT_EQ(outcome.cases, 1);
  EXPECT_GE(outcome.failures, 3);
  EXPECT_NE(outcome.text.find("FAIL: a lock count of 63 did not lock"), std::string::npos);
}
