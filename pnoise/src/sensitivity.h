// Edge sensitivity from charge kicks
#pragma once

#include <vector>

#include "case_file.h"
#include "wrdata.h"

namespace pnoise {

struct KickRun {
  double time = 0;    // s, start of the kick in the run
  double charge = 0;  // C, positive into the node
  double phase = 0;   // s, kick time within the drive period
};

struct SensitivityOptions {
  double threshold = 0.9;  // V
  double window = 0;       // s after each kick in which moved edges are summed
  double max_shift = 0;    // s, largest shift that still pairs two edges
  bool largest_only = false;  // take the most-moved edge alone rather than the sum of every moved edge
};

// Straight-line fit of summed shift against charge at one phase
struct SensitivityFit {
  double phase = 0;
  double slope = 0;       // s/C
  double even_part = 0;   // s, the fit's offset, from numerical noise or the kicks' non-linearity
  double typical_shift = 0;  // s, slope times the RMS charge
};

// Sum of edge shifts against the reference run, per unit charge, fitted over the charges at each phase
std::vector<Kick> edge_sensitivity(const Signal& reference, const Signal& kicked, const std::vector<KickRun>& kicks,
                                   const SensitivityOptions& options, std::vector<SensitivityFit>* fits = nullptr);

// Edge shift after one kick, s: the sum over the window, or the most-moved edge alone
double summed_shift(const std::vector<Edge>& reference, const std::vector<Edge>& kicked, double from,
                    const SensitivityOptions& options);


// Jitter added per cycle by white noise in a free-running run, from the spread of K-cycle timing increments
struct Accumulation {
  double cycle_jitter = 0;  // s rms per cycle
  double period = 0;        // s, fitted
  int edges = 0;
};

Accumulation accumulated_jitter(const std::vector<double>& rising_edges, int lag);

}  // namespace pnoise
