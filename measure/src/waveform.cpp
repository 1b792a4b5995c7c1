// Waveform files and windows
#include "waveform.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace gcmeasure {

namespace {

bool parse_number(const std::string& token, double& number) {
  const char* begin = token.c_str();
  char* end = nullptr;
  errno = 0;
  number = std::strtod(begin, &end);
  return end != begin && *end == '\0' && errno == 0 && std::isfinite(number);
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> tokens;
  std::string token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

std::string where(const std::string& source, int line) {
  return source + ":" + std::to_string(line) + ": ";
}

// Pairs form repeats the time in every even column on every row
bool is_pairs_form(const std::vector<std::vector<double>>& rows) {
  const std::size_t columns = rows.front().size();
  if (columns % 2 != 0) return false;
  for (const auto& row : rows)
    for (std::size_t column = 2; column < columns; column += 2)
      if (row[column] != row[0]) return false;
  return true;
}

}  // namespace

Signal Waveform::signal(int index) const {
  if (index < 0 || index >= static_cast<int>(vectors.size()))
    throw MeasureError("vector " + std::to_string(index) + " requested, file holds " +
                       std::to_string(vectors.size()));
  return Signal{time, vectors[index]};
}

Waveform read_wrdata(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw MeasureError(path + ": cannot open");
  return parse_wrdata(input, path);
}

Waveform parse_wrdata(std::istream& input, const std::string& source) {
  std::vector<std::vector<double>> rows;
  std::size_t header_columns = 0;
  std::string line;
  int line_number = 0;

  // Collect numeric rows
  while (std::getline(input, line)) {
    ++line_number;
    const auto tokens = split(line);
    if (tokens.empty()) continue;

    std::vector<double> row;
    for (const auto& token : tokens) {
      double number;
      if (parse_number(token, number)) row.push_back(number);
    }

    // Accept one leading header of vector names, as written under wr_vecnames
    if (row.empty() && rows.empty() && header_columns == 0) {
      header_columns = tokens.size();
      continue;
    }
    if (row.size() != tokens.size()) throw MeasureError(where(source, line_number) + "garbled line");

    const std::size_t expected = rows.empty() ? header_columns : rows.front().size();
    if (expected != 0 && row.size() != expected)
      throw MeasureError(where(source, line_number) + "expected " + std::to_string(expected) +
                         " columns, found " + std::to_string(row.size()));
    if (row.size() < 2) throw MeasureError(where(source, line_number) + "needs a time and a value");
    if (!rows.empty() && row[0] < rows.back()[0])
      throw MeasureError(where(source, line_number) + "time goes backwards");
    rows.push_back(std::move(row));
  }
  if (input.bad()) throw MeasureError(source + ": read error");
  if (rows.empty()) throw MeasureError(source + ": no data");

  // Split into time and vectors
  Waveform waveform;
  const std::size_t columns = rows.front().size();
  const bool pairs = is_pairs_form(rows);
  const std::size_t count = pairs ? columns / 2 : columns - 1;
  waveform.vectors.assign(count, std::vector<double>());
  waveform.time.reserve(rows.size());
  for (auto& vector : waveform.vectors) vector.reserve(rows.size());
  for (const auto& row : rows) {
    waveform.time.push_back(row[0]);
    for (std::size_t index = 0; index < count; ++index)
      waveform.vectors[index].push_back(pairs ? row[2 * index + 1] : row[index + 1]);
  }
  return waveform;
}

Window clip(const Signal& signal, const Window& window) {
  if (signal.time.size() < 2) throw MeasureError("fewer than two samples");
  Window clipped;
  clipped.from = std::max(window.from, signal.time.front());
  clipped.to = std::min(window.to, signal.time.back());
  if (!(clipped.to > clipped.from)) throw MeasureError("empty window");
  return clipped;
}

double interpolate(const Signal& signal, double time) {
  const auto& times = signal.time;
  if (time <= times.front()) return signal.value.front();
  if (time >= times.back()) return signal.value.back();
  const std::size_t upper = std::upper_bound(times.begin(), times.end(), time) - times.begin();
  const std::size_t lower = upper - 1;
  const double span = times[upper] - times[lower];
  if (span <= 0) return signal.value[upper];
  const double fraction = (time - times[lower]) / span;
  return signal.value[lower] + fraction * (signal.value[upper] - signal.value[lower]);
}

double mid_threshold(const Signal& signal, const Window& window) {
  const Window clipped = clip(signal, window);
  double low = std::min(interpolate(signal, clipped.from), interpolate(signal, clipped.to));
  double high = std::max(interpolate(signal, clipped.from), interpolate(signal, clipped.to));
  for (std::size_t index = 0; index < signal.time.size(); ++index) {
    if (signal.time[index] < clipped.from || signal.time[index] > clipped.to) continue;
    low = std::min(low, signal.value[index]);
    high = std::max(high, signal.value[index]);
  }
  return 0.5 * (low + high);
}

}  // namespace gcmeasure
