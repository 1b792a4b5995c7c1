// Supply power
#include "supply.h"

#include <algorithm>

namespace gcmeasure {

double mean_power(const Signal& current, double supply_volts, const Window& window) {
  const Window clipped = clip(current, window);

  // Integrate the current by trapezoids, since simulator steps are not uniform
  double charge = 0;
  double last_time = clipped.from;
  double last_value = interpolate(current, clipped.from);
  for (std::size_t index = 0; index < current.time.size(); ++index) {
    const double time = current.time[index];
    if (time <= clipped.from) continue;
    if (time >= clipped.to) break;
    charge += 0.5 * (last_value + current.value[index]) * (time - last_time);
    last_time = time;
    last_value = current.value[index];
  }
  charge += 0.5 * (last_value + interpolate(current, clipped.to)) * (clipped.to - last_time);

  return -supply_volts * charge / (clipped.to - clipped.from);
}

}  // namespace gcmeasure
