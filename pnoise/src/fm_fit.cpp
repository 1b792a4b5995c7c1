// Frequency-noise fit
#include "fm_fit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "case_file.h"

namespace pnoise {

namespace {

constexpr int kUnknowns = 1 + kDecades;

// A column whose part outside the span of the others is below this, at unit norm, cannot enter
constexpr double kRankTolerance = 1e-10;

// Optimality: no part held at zero may have a gradient above this fraction of the data's norm
constexpr double kGradientTolerance = 1e-10;

using Column = std::vector<double>;

std::string shown(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

double basis(int unknown, double hertz) {
  if (unknown == 0) return 1;
  const double ratio = hertz / FmFit::corner(unknown - 1);
  return 1 / (1 + ratio * ratio);
}

// Least squares of the chosen columns against the target, by Householder QR. Returns false when
// a chosen column lies numerically in the span of the ones before it.
bool solve_subset(const std::vector<Column>& columns, const std::vector<int>& chosen, const Column& target,
                  std::vector<double>& solution) {
  const std::size_t rows = target.size();
  const std::size_t count = chosen.size();
  std::vector<Column> matrix;
  for (int index : chosen) matrix.push_back(columns[index]);
  Column right = target;

  // Reduce to upper-triangular form
  for (std::size_t j = 0; j < count; ++j) {
    double norm = 0;
    for (std::size_t i = j; i < rows; ++i) norm += matrix[j][i] * matrix[j][i];
    norm = std::sqrt(norm);
    if (!(norm > kRankTolerance)) return false;
    const double alpha = matrix[j][j] > 0 ? -norm : norm;
    Column reflector(matrix[j].begin() + j, matrix[j].end());
    reflector[0] -= alpha;
    double length = 0;
    for (double value : reflector) length += value * value;

    const auto reflect = [&](Column& column) {
      double dot = 0;
      for (std::size_t i = j; i < rows; ++i) dot += reflector[i - j] * column[i];
      const double scale = 2 * dot / length;
      for (std::size_t i = j; i < rows; ++i) column[i] -= scale * reflector[i - j];
    };
    for (std::size_t k = j + 1; k < count; ++k) reflect(matrix[k]);
    reflect(right);
    matrix[j][j] = alpha;
  }

  // Substitute back
  std::vector<double> found(count);
  for (std::size_t j = count; j-- > 0;) {
    double sum = right[j];
    for (std::size_t k = j + 1; k < count; ++k) sum -= matrix[k][j] * found[k];
    found[j] = sum / matrix[j][j];
  }
  solution.assign(columns.size(), 0.0);
  for (std::size_t j = 0; j < count; ++j) solution[chosen[j]] = found[j];
  return true;
}

std::vector<int> members(const std::vector<bool>& passive) {
  std::vector<int> found;
  for (std::size_t j = 0; j < passive.size(); ++j)
    if (passive[j]) found.push_back(static_cast<int>(j));
  return found;
}

// Lawson-Hanson active-set solution of min |A x - b| with x >= 0
std::vector<double> nonnegative_least_squares(const std::vector<Column>& columns, const Column& target,
                                              int iteration_limit, int& iterations) {
  const std::size_t unknowns = columns.size();
  const std::size_t rows = target.size();
  double target_norm = 0;
  for (double value : target) target_norm += value * value;
  const double tolerance = kGradientTolerance * std::sqrt(target_norm);

  std::vector<double> x(unknowns, 0.0), z;
  std::vector<bool> passive(unknowns, false), refused(unknowns, false);
  for (iterations = 0;; ++iterations) {
    // Take the gradient of the misfit at x
    Column residual = target;
    for (std::size_t j = 0; j < unknowns; ++j)
      for (std::size_t i = 0; i < rows; ++i) residual[i] -= columns[j][i] * x[j];
    int entering = -1;
    double steepest = tolerance;
    for (std::size_t j = 0; j < unknowns; ++j) {
      if (passive[j] || refused[j]) continue;
      double gradient = 0;
      for (std::size_t i = 0; i < rows; ++i) gradient += columns[j][i] * residual[i];
      if (gradient > steepest) steepest = gradient, entering = static_cast<int>(j);
    }
    if (entering < 0) return x;
    if (iterations >= iteration_limit)
      throw InputError("the frequency-noise fit did not settle in " + std::to_string(iteration_limit) +
                       " active-set steps");

    // Free the steepest part. Rounding can leave it useless, and then it waits until x moves.
    passive[entering] = true;
    if (!solve_subset(columns, members(passive), target, z) || !(z[entering] > 0)) {
      passive[entering] = false;
      refused[entering] = true;
      continue;
    }
    std::fill(refused.begin(), refused.end(), false);

    // Step back toward x until every free part is positive, dropping those that reach zero
    for (;;) {
      double step = 1;
      int blocking = -1;
      for (std::size_t j = 0; j < unknowns; ++j) {
        if (!passive[j] || z[j] > 0) continue;
        const double fraction = x[j] / (x[j] - z[j]);
        if (blocking < 0 || fraction < step) step = fraction, blocking = static_cast<int>(j);
      }
      if (blocking < 0) break;
      for (std::size_t j = 0; j < unknowns; ++j) x[j] += step * (z[j] - x[j]);
      x[blocking] = 0;
      for (std::size_t j = 0; j < unknowns; ++j) {
        if (passive[j] && !(x[j] > 0)) {
          passive[j] = false;
          x[j] = 0;
        }
      }
      if (!solve_subset(columns, members(passive), target, z))
        throw InputError("the frequency-noise fit lost the rank of its remaining parts");
    }
    x = z;
  }
}

}  // namespace

double FmFit::corner(int index) { return kLowestCorner * std::pow(10.0, index); }

double FmFit::at(double hertz) const {
  double sum = white;
  for (int index = 0; index < kDecades; ++index) sum += decade[index] * basis(index + 1, hertz);
  return sum;
}

FmFit fit_fm(const Signal& density, double low_hz, double high_hz, int iteration_limit) {
  if (!(low_hz > 0) || !(high_hz > low_hz) || !std::isfinite(high_hz))
    throw InputError("the fit window must run upward from a positive frequency");
  if (density.time.size() != density.value.size()) throw InputError("the density has unequal columns");

  // Take the points inside the window
  std::vector<double> hertz, values;
  for (std::size_t i = 0; i < density.time.size(); ++i) {
    double f = density.time[i];
    if (!(f >= low_hz && f <= high_hz)) continue;
    double value = density.value[i];
    if (!std::isfinite(value) || !(value > 0))
      throw InputError("the density at " + shown(f) + " Hz is " + shown(value) +
                       ", not a finite positive number");
    hertz.push_back(f);
    values.push_back(value);
  }
  if (static_cast<int>(hertz.size()) < kUnknowns)
    throw InputError(std::to_string(hertz.size()) + " points lie in the fit window, and the fit needs at least " +
                     std::to_string(kUnknowns));

  // Build the relative design matrix, each column scaled to unit norm
  std::vector<Column> columns(kUnknowns, Column(hertz.size()));
  std::vector<double> norms(kUnknowns);
  for (int unknown = 0; unknown < kUnknowns; ++unknown) {
    double sum = 0;
    for (std::size_t i = 0; i < hertz.size(); ++i) {
      columns[unknown][i] = basis(unknown, hertz[i]) / values[i];
      sum += columns[unknown][i] * columns[unknown][i];
    }
    norms[unknown] = std::sqrt(sum);
    for (double& value : columns[unknown]) value /= norms[unknown];
  }

  // Solve and undo the scaling
  FmFit fit;
  const auto scaled = nonnegative_least_squares(columns, Column(hertz.size(), 1.0), iteration_limit, fit.iterations);
  fit.white = scaled[0] / norms[0];
  for (int index = 0; index < kDecades; ++index) fit.decade[index] = scaled[index + 1] / norms[index + 1];

  // Report the worst point
  fit.points = static_cast<int>(hertz.size());
  for (std::size_t i = 0; i < hertz.size(); ++i)
    fit.worst_db = std::max(fit.worst_db, std::fabs(10 * std::log10(fit.at(hertz[i]) / values[i])));
  return fit;
}

}  // namespace pnoise
