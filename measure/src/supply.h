// Supply power
#pragma once

#include "waveform.h"

namespace gcmeasure {

// Mean of -V*I over the window, in watts. ngspice reports the current into a
// source's positive terminal, which is negative while the source delivers power.
double mean_power(const Signal& current, double supply_volts, const Window& window);

}  // namespace gcmeasure
