// Loop logic interface
#pragma once

#include <cstdint>

namespace gcmodel {

struct LogicInputs {
  bool clk_ref = false;
  bool rst_n = false;
  bool en = false;
  bool early = false;
  bool fb = false;
  bool psel = false;
  bool penable = false;
  bool pwrite = false;
  std::uint32_t paddr = 0;
  std::uint32_t pwdata = 0;
};

struct LogicOutputs {
  int band = 0;
  int fine = 0;
  int prop_w = 0;
  bool prop_up = false;
  int msel = 0;
  int swallow = 0;
  bool locked = false;
  bool cal_fail = false;
  bool range_limit = false;
  std::uint32_t prdata = 0;
  bool pready = false;
  bool pslverr = false;
};

// The logic as the loop sees it: set every input, settle, read the outputs. A change of
// clk_ref or fb between two calls is an edge.
class Logic {
 public:
  virtual ~Logic() = default;
  virtual void drive(const LogicInputs& inputs) = 0;
  virtual LogicOutputs outputs() const = 0;

  // Read a register between clock edges without a bus transfer, leaving the bus as it was
  virtual std::uint32_t peek(std::uint32_t address) = 0;
};

// Register map
namespace registers {
constexpr std::uint32_t kControl = 0x00;
constexpr std::uint32_t kPreset = 0x04;
constexpr std::uint32_t kPresetIntegral = 0x08;
constexpr std::uint32_t kCommand = 0x0C;
constexpr std::uint32_t kStatus = 0x10;
constexpr std::uint32_t kIntegral = 0x14;

// prop_w is the proportional weight in eighths of a fine LSB; ki_track shifts the tracking Ki
// down from 1/32 LSB; bias_wait counts units of kBiasWaitUnit reference cycles
constexpr int kPropWeightReset = 2;
constexpr int kKiTrackReset = 2;
constexpr int kBiasWaitReset = 3;
constexpr long kBiasWaitUnit = 64;

constexpr std::uint32_t control(int ndiv, int prop_w = kPropWeightReset, int bias_wait = kBiasWaitReset,
                                int ki_track = kKiTrackReset) {
  return static_cast<std::uint32_t>(ndiv & 0x1F) | static_cast<std::uint32_t>(prop_w & 0xF) << 8 |
         static_cast<std::uint32_t>(ki_track & 3) << 12 | static_cast<std::uint32_t>(bias_wait & 0xFF) << 16;
}

constexpr std::uint32_t preset(int band, int fine, int gear) {
  return static_cast<std::uint32_t>(band & 0xFF) | static_cast<std::uint32_t>(fine & 0xFF) << 8 |
         static_cast<std::uint32_t>(gear & 7) << 16;
}

constexpr std::uint32_t kLoad = 1;
constexpr std::uint32_t kRefusedBit = 1u << 3;
constexpr int kGearTrack = 4;

constexpr int status_state(std::uint32_t status) { return static_cast<int>(status >> 4 & 0xF); }
}  // namespace registers

// State codes in STATUS[7:4]
enum class State { reset = 0, bias_wait = 1, band_search = 2, fine_search = 3, acquire = 4, track = 5, hold = 6 };

}  // namespace gcmodel
