// Command-line tests
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "synthetic.h"

using pnoise::testing::announce;

namespace {

int run(const std::string& arguments) {
  std::string command = std::string(GCNOISE_BINARY) + " " + arguments + " > /dev/null 2>&1";
  int status = std::system(command.c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// Run gcnoise and return what it writes, with the shell redirection that picks the stream
std::string captured(const std::string& arguments, const std::string& redirection) {
  std::string command = std::string(GCNOISE_BINARY) + " " + arguments + " " + redirection;
  std::string text;
  if (FILE* pipe = popen(command.c_str(), "r")) {
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    pclose(pipe);
  }
  return text;
}

std::string output(const std::string& arguments) { return captured(arguments, "2>/dev/null"); }

double figure(const std::string& text, const std::string& name) {
  auto at = text.find("\n" + name + " = ");
  if (at == std::string::npos) return NAN;
  return std::stod(text.substr(at + name.size() + 4));
}

std::string scratch(const std::string& name, const std::string& text) {
  std::string path = ::testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

}  // namespace

TEST(Cli, MissingCaseFails) {
  announce("gcnoise estimate on a missing file exits with status 2");
  EXPECT_EQ(run("estimate /nonexistent/ring.case"), 2);
  EXPECT_EQ(run("estimate"), 2);
}

TEST(Cli, GarbledCaseFails) {
  announce("gcnoise estimate on a garbled file exits with status 2");
  EXPECT_EQ(run("estimate " + scratch("garbled.case", "format gcnoise-case 1\noscillation_hz fast\n")), 2);
  EXPECT_EQ(run("estimate " + scratch("binary.case", std::string("\x01\x02\x03 junk\n", 10))), 2);
}

TEST(Cli, NegativePointIndexFails) {
  announce("a noise or crossing line that names point -1 of the committed tt case exits with status 2");
  std::ifstream committed(std::string(PNOISE_CASES) + "/ring_tt.case");
  std::stringstream text;
  text << committed.rdbuf();
  std::string whole = text.str();
  ASSERT_NE(whole.find("\nnoise 0 "), std::string::npos);
  ASSERT_NE(whole.find("\ncrossing falling "), std::string::npos);

  // Name point -1 on the first noise line, then on the falling crossing
  std::string noise = whole, crossing = whole;
  noise.replace(noise.find("\nnoise 0 "), 9, "\nnoise -1 ");
  auto at = crossing.find("\ncrossing falling ") + 18;
  crossing.replace(at, crossing.find(' ', at) - at, "-1");
  EXPECT_EQ(run("estimate " + scratch("noise_point.case", noise)), 2);
  EXPECT_EQ(run("estimate " + scratch("crossing_point.case", crossing)), 2);
}

TEST(Cli, MissingWaveformFails) {
  announce("gcnoise sensitivity or accumulation with a missing or garbled waveform, or a garbled schedule, exits with status 2");
  EXPECT_EQ(run("accumulation /nonexistent/ring.txt --threshold 0.9 --lag 8"), 2);
  EXPECT_EQ(run("accumulation " + scratch("words.txt", "0 0\n1e-9 high\n") + " --threshold 0.9 --lag 8"), 2);
  EXPECT_EQ(run("split /nonexistent/ring.case --out " + ::testing::TempDir() + "split.dat"), 2);
  std::string wave = scratch("wave.txt", "0 0\n1e-9 1.8\n2e-9 0\n");
  EXPECT_EQ(run("sensitivity --reference /nonexistent --kicked " + wave + " --schedule " + wave +
                " --threshold 0.9 --window 1e-9 --max-shift 1e-11"),
            2);
  std::string schedule = scratch("schedule.txt", "1e-10 plus 0\n");
  EXPECT_EQ(run("sensitivity --reference " + wave + " --kicked " + wave + " --schedule " + schedule +
                " --threshold 0.9 --window 1e-9 --max-shift 1e-11"),
            2);
}

TEST(Cli, OffsetOutsideGridFails) {
  announce("gcnoise estimate with an integration limit outside the case's grid exits with status 2");
  std::string committed = std::string(PNOISE_CASES) + "/ring_tt.case";
  EXPECT_EQ(run("estimate " + committed + " --from 100"), 2);
  EXPECT_EQ(run("estimate " + committed + " --to 1e9"), 2);
}

TEST(Cli, BenchCaseRuns) {
  announce("gcnoise estimate on the committed tt case exits 0");
  EXPECT_EQ(run(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case"), 0);
}

TEST(Cli, UnknownCommandFails) {
  announce("no command, an unknown command or an unknown option exits with status 2");
  EXPECT_EQ(run(""), 2);
  EXPECT_EQ(run("guess"), 2);
  EXPECT_EQ(run(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case --bandwith 2e6"), 2);
}

TEST(Cli, FlickerLineOfBenchCase) {
  announce("gcnoise estimate prints the flicker part at 100 kHz, finite and below the whole ring's figure");
  auto text = output(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case");
  double flicker = figure(text, "pn_flicker_100k_dbc"), whole = figure(text, "pn_100k_dbc");
  ASSERT_TRUE(std::isfinite(flicker)) << text;
  ASSERT_TRUE(std::isfinite(whole)) << text;
  EXPECT_LT(flicker, whole);
  EXPECT_GT(flicker, whole - 3.0);
}

TEST(Cli, BenchCaseFigures) {
  announce("gcnoise estimate on the committed tt case prints its known figures: dB within 0.1 dB, times within 0.5 %");
  struct Known {
    const char* name;
    double value;
    bool decibels;
  };

  // Rewrite these whenever the ring_noise bench rewrites the committed case
  const Known known[] = {
      {"f_osc_mhz", 1188.3, false},
      {"stage_pn_1m_dbc", -156.6, true},
      {"pn_100k_dbc", -72.642, true},
      {"pn_1m_dbc", -100.27, true},
      {"pn_10m_dbc", -125.36, true},
      {"pn_flicker_100k_dbc", -72.789, true},
      {"cycle_jitter_thermal_fs", 104.14, false},
      {"rj_ring_free_ps", 84.75, false},
      {"rj_ring_ps", 1.8064, false},
      {"compact_pn_100k_dbc", -76.297, true},
      {"compact_pn_1m_dbc", -103.31, true},
      {"compact_pn_10m_dbc", -127.08, true},
      {"compact_rj_ring_ps", 1.2487, false},
      {"compact_delta_1m_db", 3.0392, true},
  };
  auto text = output(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case");
  for (const auto& row : known) {
    double printed = figure(text, row.name);
    std::cout << "[ checks   ] " << row.name << " = " << printed << ", known " << row.value << std::endl;
    ASSERT_TRUE(std::isfinite(printed)) << row.name << " is not printed:\n" << text;
    if (row.decibels) EXPECT_NEAR(printed, row.value, 0.1) << row.name;
    else EXPECT_NEAR(printed / row.value, 1.0, 0.005) << row.name;
  }
}

namespace {

using Parts = std::vector<double>;

// A wrdata noise file on one frequency column, ten points a decade from 1 kHz to 100 MHz, one column a density
// of white plus Lorentzians at 1 kHz to 100 MHz, each column's parts given as W, a0 ... a5
std::string noise_file(const std::string& name, const std::vector<Parts>& columns, double zero_at = 0) {
  std::ostringstream text;
  char line[64];
  text << "# synthetic frequency noise\n";
  for (int step = 30; step <= 80; ++step) {
    double f = std::pow(10.0, step / 10.0);
    std::snprintf(line, sizeof line, "%.10e", f);
    text << line;
    for (const auto& parts : columns) {
      double density = parts[0];
      for (std::size_t k = 1; k < parts.size(); ++k) {
        double ratio = f / (1e3 * std::pow(10.0, k - 1));
        density += parts[k] / (1 + ratio * ratio);
      }
      if (std::fabs(f / zero_at - 1) < 1e-6) density = 0;
      std::snprintf(line, sizeof line, " %.10e", density);
      text << line;
    }
    text << '\n';
  }
  return scratch(name, text.str());
}

// The numbers after "name =" on its own line
std::vector<double> figures(const std::string& text, const std::string& name) {
  std::vector<double> found;
  auto at = text.find("\n" + name + " = ");
  if (at == std::string::npos) return found;
  std::istringstream words(text.substr(at + name.size() + 4, text.find('\n', at + 1) - at - name.size() - 4));
  double value;
  while (words >> value) found.push_back(value);
  return found;
}

std::string error_text(const std::string& arguments) { return captured(arguments, "2>&1 >/dev/null"); }

}  // namespace

TEST(Cli, FmFitPrintsItsFigures) {
  announce("gcnoise fmfit reads W and six decade densities from column 0 and another set from --col 1, within 1e-3, "
           "over the 51 points from 1 kHz to 100 MHz, and 35 points from 10 kHz to 30 MHz");
  const Parts spread{300, 2e7, 1e6, 5e4, 1e4, 3e3, 200};
  const Parts single{0, 0, 0, 0, 4e3, 0, 0};
  std::string file = noise_file("fm_two.txt", {spread, single});
  struct Expected {
    const char* options;
    Parts parts;
  };
  for (const Expected& row : {Expected{"", spread}, Expected{" --col 1", single}}) {
    auto text = output("fmfit " + file + row.options);
    std::cout << text;
    ASSERT_EQ(text.rfind("# ", 0), 0u) << text;
    Parts found = figures(text, "fm_white_hz2");
    Parts decade = figures(text, "fm_decade_hz2");
    ASSERT_EQ(decade.size(), 6u) << text;
    found.insert(found.end(), decade.begin(), decade.end());
    ASSERT_EQ(found.size(), 7u) << text;
    for (std::size_t k = 0; k < found.size(); ++k) {
      if (row.parts[k] > 0) EXPECT_NEAR(found[k] / row.parts[k], 1, 1e-3) << k;
      else EXPECT_LT(found[k], 1e-6 * 2e7) << k;
    }
    EXPECT_LT(figure(text, "fit_worst_db"), 1e-3);
    EXPECT_EQ(figure(text, "points"), 51);
  }
  EXPECT_EQ(figure(output("fmfit " + file + " --from 1e4 --to 3e7"), "points"), 35);
  EXPECT_EQ(run("fmfit " + file), 0);
}

TEST(Cli, FmFitRefusesBadInput) {
  announce("gcnoise fmfit exits with status 2 and a message on stderr on a missing or garbled file, a zero or "
           "negative density, fewer than seven points, an unknown option and a column that is not there");
  std::string good = noise_file("fm_good.txt", {{300, 2e7, 1e6, 5e4, 1e4, 3e3, 200}});
  std::string negative = scratch("fm_negative.txt", "1e3 5e3\n1e4 -2e3\n1e5 2e3\n1e6 2e3\n1e7 2e3\n2e7 2e3\n"
                                                    "5e7 2e3\n1e8 2e3\n");
  const std::vector<std::string> refused{
      "fmfit /nonexistent/noise.txt",
      "fmfit",
      "fmfit " + scratch("fm_garbled.txt", "1e4 2e3\n1.2e4 high\n1.5e4 2e3\n"),
      "fmfit " + noise_file("fm_zero.txt", {{300, 2e7, 1e6, 5e4, 1e4, 3e3, 200}}, 1e6),
      "fmfit " + negative,
      "fmfit " + good + " --from 1e4 --to 3.5e4",
      "fmfit " + good + " --bandwidth 2e6",
      "fmfit " + good + " --col 1",
      "fmfit " + good + " --col 0.5",
  };
  for (const auto& arguments : refused) {
    std::string message = error_text(arguments);
    std::cout << "  " << message;
    EXPECT_EQ(run(arguments), 2) << arguments;
    EXPECT_EQ(message.rfind("gcnoise: ", 0), 0u) << arguments;
  }
  EXPECT_EQ(run("fmfit " + good + " --from 1e4 --to 4e4"), 0);
}
