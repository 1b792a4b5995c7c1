// ngspice wrdata files
#include "wrdata.h"

#include <cmath>
#include <fstream>
#include <sstream>

#include "case_file.h"

namespace pnoise {

std::vector<Signal> parse_wrdata(std::istream& input, const std::string& source) {
  std::vector<std::vector<double>> rows;
  std::string text;
  int number = 0;

  // Read the numeric rows
  while (std::getline(input, text)) {
    ++number;
    text = text.substr(0, text.find('#'));
    std::istringstream line(text);
    std::vector<double> row;
    std::string word;
    while (line >> word) {
      try {
        std::size_t used = 0;
        double value = std::stod(word, &used);
        if (used != word.size() || !std::isfinite(value)) throw std::invalid_argument(word);
        row.push_back(value);
      } catch (const std::exception&) {
        throw InputError(source + ":" + std::to_string(number) + ": not a number '" + word + "'");
      }
    }
    if (row.empty()) continue;
    if (!rows.empty() && row.size() != rows.front().size())
      throw InputError(source + ":" + std::to_string(number) + ": the column count changes");
    rows.push_back(row);
  }
  if (rows.size() < 2) throw InputError(source + ": fewer than two rows of data");
  std::size_t columns = rows.front().size();
  if (columns < 2) throw InputError(source + ": a time column and a value are needed");

  // Tell the paired form from the single time column
  bool paired = columns % 2 == 0 && columns > 2;
  for (const auto& row : rows) {
    for (std::size_t c = 2; paired && c < columns; c += 2) paired = row[c] == row[0];
  }

  std::vector<Signal> signals(paired ? columns / 2 : columns - 1);
  for (std::size_t r = 0; r < rows.size(); ++r) {
    if (r > 0 && rows[r][0] <= rows[r - 1][0]) throw InputError(source + ": time does not rise");
    for (std::size_t s = 0; s < signals.size(); ++s) {
      signals[s].time.push_back(rows[r][0]);
      signals[s].value.push_back(rows[r][paired ? 2 * s + 1 : s + 1]);
    }
  }
  return signals;
}

std::vector<Signal> read_wrdata(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw InputError("cannot open " + path);
  return parse_wrdata(input, path);
}

std::vector<Edge> edges(const Signal& signal, double threshold) {
  std::vector<Edge> found;
  for (std::size_t i = 1; i < signal.time.size(); ++i) {
    double before = signal.value[i - 1] - threshold;
    double after = signal.value[i] - threshold;
    bool rising = before < 0 && after >= 0;
    bool falling = before >= 0 && after < 0;
    if (!rising && !falling) continue;
    double fraction = before / (before - after);
    found.push_back({signal.time[i - 1] + fraction * (signal.time[i] - signal.time[i - 1]), rising});
  }
  return found;
}

}  // namespace pnoise
