// Waveform files and windows
#pragma once

#include <istream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace gcmeasure {

class MeasureError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct Signal {
  std::vector<double> time;
  std::vector<double> value;
};

struct Waveform {
  std::vector<double> time;
  std::vector<std::vector<double>> vectors;

  Signal signal(int index) const;
};

struct Window {
  double from = -std::numeric_limits<double>::infinity();
  double to = std::numeric_limits<double>::infinity();
};

// Read ngspice wrdata output, with one time column per vector or one in all
Waveform read_wrdata(const std::string& path);
Waveform parse_wrdata(std::istream& input, const std::string& source);

Window clip(const Signal& signal, const Window& window);
double interpolate(const Signal& signal, double time);
double mid_threshold(const Signal& signal, const Window& window);

}  // namespace gcmeasure
