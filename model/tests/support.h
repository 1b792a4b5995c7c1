// Test helpers
#pragma once

#include <cmath>
#include <iostream>
#include <string>

#include "logic.h"
#include "parameters.h"

namespace gcmodel::testing {

constexpr double kPi = 3.14159265358979323846;

inline void announce(const std::string& what) { std::cout << "[ checks   ] " << what << std::endl; }

inline void report(const std::string& what, double measured, double expected) {
  std::cout << "  " << what << ": " << measured << " (expect " << expected << ")" << std::endl;
}

inline void show(const std::string& what, double measured) {
  std::cout << "  " << what << ": " << measured << std::endl;
}

inline Parameters typed_tt() { return read_parameters(std::string(GCMODEL_CASES) + "/tt_typed.params"); }

// The typed file with every delay, lag and kick taken out, for the textbook cases
inline Parameters ideal(Parameters parameters) {
  parameters.lag_s = 0;
  parameters.carry_kick_s = 0;
  parameters.code_delay_s = 0;
  parameters.divider_delay_s = 0;
  parameters.bbpd_offset_s = 0;
  parameters.bbpd_aperture_s = 0;
  return parameters;
}

// A stand-in logic that registers its codes on the rising clk_ref edge from a rule
class StandInLogic : public Logic {
 public:
  explicit StandInLogic(int ndiv) : msel_(ndiv >= 16 ? 1 : 0), swallow_(ndiv - 4 * (3 + (ndiv >= 16 ? 1 : 0))) {}

  void drive(const LogicInputs& inputs) override {
    const bool rising = inputs.clk_ref && !clock_;
    clock_ = inputs.clk_ref;
    if (rising) {
      ++edges_;
      decide(inputs.early);
    }
  }

  LogicOutputs outputs() const override {
    LogicOutputs outputs;
    outputs.band = band_;
    outputs.fine = fine_;
    outputs.prop_w = 8;
    outputs.prop_up = prop_up_;
    outputs.msel = msel_;
    outputs.swallow = swallow_;
    outputs.pready = true;
    return outputs;
  }

  std::uint32_t peek(std::uint32_t) override { return 0; }

  int band_ = 0;
  int fine_ = 128;
  bool prop_up_ = false;
  long edges_ = 0;

 protected:
  virtual void decide(bool early) { (void)early; }

 private:
  int msel_;
  int swallow_;
  bool clock_ = false;
};

// Proportional only: prop_up registered straight from the decision, fine held
class ProportionalLogic : public StandInLogic {
 public:
  using StandInLogic::StandInLogic;

 protected:
  void decide(bool early) override { prop_up_ = !early; }
};

}  // namespace gcmodel::testing
