// Loop tests around the Verilated logic
#include <gtest/gtest.h>

#include <vector>

#include "gc_logic.h"
#include "runs.h"
#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

constexpr int kGearFirst = 0;
constexpr int kGearLast = 3;

struct Ramp {
  long cycles = 0;
  long change = 0;
  bool all_early = true;
};

// Preset a gear with the ring fast, place fb just before the sample so every decision reads
// early, and read INTEGRAL twice
Ramp integral_ramp(int gear, double offset, long before, long between) {
  const Parameters parameters = typed_tt();
  const Preset preset = preset_for(parameters, parameters.ndiv);
  auto loop = start_loop(parameters, make_gc_logic, 1, false, parameters.ndiv);
  loop->set_frequency_offset(offset);
  load_preset_after_wait(*loop, preset, gear);
  loop->place(preset.band, preset.fine, parameters.bbpd_offset_s - 100e-12);

  std::vector<int> decisions;
  loop->set_observer([&decisions](const Cycle& cycle) { decisions.push_back(cycle.early); });
  const long start = loop->next_cycle();
  loop->run(before);
  const std::uint32_t first = loop->read(registers::kIntegral);
  const long first_cycle = loop->last_cycle().index;
  loop->run(between);
  const std::uint32_t second = loop->read(registers::kIntegral);
  const long second_cycle = loop->last_cycle().index;

  // The two reads see the decisions registered between their last edges
  Ramp ramp;
  ramp.cycles = second_cycle - first_cycle;
  ramp.change = static_cast<long>(second) - static_cast<long>(first);
  for (long cycle = first_cycle - 2; cycle <= second_cycle; ++cycle)
    ramp.all_early = ramp.all_early && decisions.at(cycle - start);
  return ramp;
}

}  // namespace

TEST(Logic, PresetLoadTakesEffect) {
  announce("a preset load through the bus brings up band 42, code 128 and ACQUIRE");
  const Parameters parameters = typed_tt();
  const Preset preset = preset_for(parameters, parameters.ndiv);
  EXPECT_EQ(preset.band, 42);
  EXPECT_EQ(preset.fine, 128);
  auto loop = start_loop(parameters, make_gc_logic, 1, false, parameters.ndiv);
  load_preset_after_wait(*loop, preset, kGearLast);
  loop->place(preset.band, preset.fine, 0);
  loop->run(6);
  EXPECT_EQ(loop->last_cycle().band, 42);
  EXPECT_NEAR(loop->last_cycle().fine, 128, 4);
  EXPECT_EQ(loop->last_cycle().state, static_cast<int>(State::acquire));
}

TEST(Logic, IntegralRampsAtKiInTheLastGear) {
  announce("with the ring 0.3 % fast in gear Kp = 2 every decision is early and INTEGRAL falls 1/16 LSB a cycle");
  const Ramp ramp = integral_ramp(kGearLast, 0.003, 8, 30);
  report("INTEGRAL change a cycle, 1/1024 LSB", static_cast<double>(ramp.change) / ramp.cycles, -64);
  EXPECT_TRUE(ramp.all_early);
  EXPECT_EQ(ramp.change, -64 * ramp.cycles);
}

TEST(Logic, IntegralRampsAtKiInTheFirstGear) {
  announce("with the ring 2 % fast in gear Kp = 16 every decision is early and INTEGRAL falls 1/2 LSB a cycle");
  const Ramp ramp = integral_ramp(kGearFirst, 0.02, 4, 10);
  report("INTEGRAL change a cycle, 1/1024 LSB", static_cast<double>(ramp.change) / ramp.cycles, -512);
  EXPECT_TRUE(ramp.all_early);
  EXPECT_EQ(ramp.change, -512 * ramp.cycles);
}

TEST(Logic, RefusedWriteChangesNothing) {
  announce("a CONTROL write of ndiv 12 is refused, leaves ndiv at 19 and sets STATUS.refused");
  const Parameters parameters = typed_tt();
  auto loop = start_loop(parameters, make_gc_logic, 1, false, parameters.ndiv);
  EXPECT_FALSE(loop->write(registers::kControl, registers::control(12)));
  EXPECT_EQ(loop->read(registers::kControl) & 0x1F, 19u);
  EXPECT_NE(loop->read(registers::kStatus) & registers::kRefusedBit, 0u);
  EXPECT_FALSE(loop->write(registers::kCommand, registers::kLoad));
}

TEST(Logic, RelocksFromPresets) {
  announce("from the presets every one of 8 start phases locks within 2000 cycles, noise on");
  const Parameters parameters = typed_tt();
  const RelockResult result = relock(parameters, make_gc_logic, parameters.ndiv, 8, 2000, 1, nullptr);
  show("worst relock in cycles", result.worst_cycles);
  EXPECT_EQ(result.unlocked, 0);
  EXPECT_LT(result.worst_cycles, 2000);
  EXPECT_GT(result.best_cycles, 16);
}

TEST(Logic, ColdStartFindsTheBand) {
  announce("a cold start at N = 19 searches to band 42 or a neighbour and locks, noise on");
  const Parameters parameters = typed_tt();
  const long limit = registers::kBiasWaitReset * registers::kBiasWaitUnit + 40000;
  const ColdResult result = cold_start(parameters, make_gc_logic, parameters.ndiv, 0, limit, 1, nullptr);
  show("cold start in cycles", result.cycles);
  show("band", result.band);
  EXPECT_TRUE(result.locked);
  EXPECT_FALSE(result.cal_fail);
  EXPECT_NEAR(result.band, 42, 1);
}
