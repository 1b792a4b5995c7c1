// ngspice wrdata files
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace pnoise {

struct Signal {
  std::vector<double> time;
  std::vector<double> value;
};

struct Edge {
  double time = 0;
  bool rising = true;
};

// Read wrdata output, either with a time column per vector or one for all, skipping text after a #
std::vector<Signal> read_wrdata(const std::string& path);
std::vector<Signal> parse_wrdata(std::istream& input, const std::string& source);

// Crossings of a threshold, linearly interpolated
std::vector<Edge> edges(const Signal& signal, double threshold);

}  // namespace pnoise
