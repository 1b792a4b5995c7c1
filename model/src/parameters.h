// Model parameter file
#pragma once

#include <array>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

#include "noise.h"

namespace gcmodel {

class ParameterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// One measured oscillator frequency, with prop_up = 0
struct DcoPoint {
  int band = 0;
  int code = 0;
  double hertz = 0;
};

struct Parameters {
  std::string corner;
  int ndiv = 0;
  double reference_hz = 0;
  std::vector<DcoPoint> dco_points;
  double prop_step_hz = 0;          // at prop_w = 4'b1000, one LSB
  // Steps of the cells of weight 1/8, 1/4, 1/2 and 1 LSB; binary scalings of prop_step_hz
  // where the file gives no prop_cell_hz
  std::array<double, 4> prop_cell_hz{};
  bool prop_cells_given = false;
  double lag_s = 0;
  double carry_kick_s = 0;          // positive moves output edges earlier
  double code_delay_s = 0;
  double divider_delay_s = 0;
  double fb_high_fraction = 0;
  double bbpd_offset_s = 0;
  double bbpd_aperture_s = 0;
  double ring_cycle_jitter_s = 0;
  double ring_flicker_pn_100k_dbc = 0;
  double ref_jitter_s = 0;
  // One-sided frequency noise of the bias path in Hz^2/Hz, white and the low-frequency density
  // of a first-order source at each flicker corner, 1 kHz to 100 MHz
  double bias_fm_white_hz2 = 0;
  std::array<double, kFlickerCorners> bias_fm_decade_hz2{};
  bool noise_given = false;         // the five noise keys, which only noiseless runs may go without
  // The DCO's bias current after en rises, as a fraction of its settled value, at BIAS_WAIT's end
  // and 8 us later. A file without them reads a settled bias.
  double bias_residual_wait = 0;
  double bias_residual_late = 0;

  double reference_period() const { return 1.0 / reference_hz; }

  std::array<double, 4> prop_cells() const {
    if (prop_cells_given) return prop_cell_hz;
    return {prop_step_hz / 8, prop_step_hz / 4, prop_step_hz / 2, prop_step_hz};
  }
};

Parameters parse_parameters(std::istream& input, const std::string& source);
Parameters read_parameters(const std::string& path);

}  // namespace gcmodel
