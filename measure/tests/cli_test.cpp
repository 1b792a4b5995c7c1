// Command-line tests
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

const std::string kBinary = GCMEASURE_BINARY;
const std::string kCases = GCMEASURE_CASES;
const std::string kScratch = GCMEASURE_SCRATCH;

struct Result {
  int status;
  std::map<std::string, double> figures;
  std::string output;
  std::string error;
};

std::string read_text(const std::string& path) {
  std::ifstream input(path);
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

// Run the tool and collect its name = number lines
Result run(const std::string& arguments) {
  // Name the capture files after the test, since ctest may run tests in parallel
  const std::string stem =
      kScratch + "/cli_" + ::testing::UnitTest::GetInstance()->current_test_info()->name();
  const std::string output_path = stem + "_stdout.txt";
  const std::string error_path = stem + "_stderr.txt";
  const std::string command =
      kBinary + " " + arguments + " >" + output_path + " 2>" + error_path;
  std::cout << "  running gcmeasure " << arguments << std::endl;
  const int raw = std::system(command.c_str());

  Result result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.output = read_text(output_path);
  result.error = read_text(error_path);
  std::istringstream lines(result.output);
  std::string name, equals;
  double value;
  while (lines >> name >> equals >> value) result.figures[name] = value;
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  if (found == result.figures.end()) {
    ADD_FAILURE() << "no figure " << name << " in:\n" << result.output << result.error;
    return std::nan("");
  }
  report(name, found->second, std::nan(""));
  return found->second;
}

void write_wrdata(const std::string& path, const Signal& first, const Signal& second) {
  std::FILE* file = std::fopen(path.c_str(), "w");
  ASSERT_NE(file, nullptr) << path;
  for (std::size_t index = 0; index < first.time.size(); ++index)
    std::fprintf(file, " %.15e  %.15e  %.15e  %.15e \n", first.time[index], first.value[index],
                 first.time[index], second.value[index]);
  std::fclose(file);
}

void expect_failure(const std::string& arguments) {
  const Result result = run(arguments);
  std::cout << "  stderr: " << result.error;
  EXPECT_EQ(result.status, 2) << arguments;
  EXPECT_FALSE(result.error.empty()) << arguments;
  EXPECT_TRUE(result.output.empty()) << arguments;
}

}  // namespace

TEST(Cli, FrequencyInBothLayouts) {
  std::cout << "checks a 250 MHz clock in pairs, single-scale and named layouts" << std::endl;
  for (const char* name : {"clock_pairs.txt", "clock_single.txt", "clock_named.txt"}) {
    const Result result = run("freq " + kCases + "/" + name);
    ASSERT_EQ(result.status, 0) << result.error;
    EXPECT_NEAR(figure(result, "freq_mhz"), 250, 1e-6);
    EXPECT_NEAR(figure(result, "period_ps"), 4000, 1e-6);
    EXPECT_EQ(figure(result, "cycles"), 4);
  }
}

TEST(Cli, DutyPowerAndJitter) {
  std::cout << "checks 30 % duty, 3.6 mW at 1.8 V and no jitter on the 250 MHz clock" << std::endl;
  const std::string file = kCases + "/clock_pairs.txt";
  const Result duty = run("duty " + file + " --col 0 --threshold 0.9");
  ASSERT_EQ(duty.status, 0) << duty.error;
  EXPECT_NEAR(figure(duty, "duty_min_pct"), 30, 1e-6);
  EXPECT_NEAR(figure(duty, "duty_max_pct"), 30, 1e-6);
  EXPECT_NEAR(figure(duty, "duty_mean_pct"), 30, 1e-6);

  const Result power = run("power " + file + " --col 1 --vdd 1.8");
  ASSERT_EQ(power.status, 0) << power.error;
  EXPECT_NEAR(figure(power, "power_mw"), 3.6, 1e-9);

  const Result jitter = run("dj " + file + " --col 0");
  ASSERT_EQ(jitter.status, 0) << jitter.error;
  EXPECT_NEAR(figure(jitter, "dj_pp_ps"), 0, 1e-6);
  EXPECT_NEAR(figure(jitter, "tie_rms_ps"), 0, 1e-6);
}

TEST(Cli, FirstRisingEdge) {
  std::cout << "checks the first rising edge after 1 ns at 4.1 ns, not the falling one at 1.3 ns" << std::endl;
  const Result edges = run("edges " + kCases + "/clock_pairs.txt --col 0 --threshold 0.9 --from 1e-9");
  ASSERT_EQ(edges.status, 0) << edges.error;
  EXPECT_NEAR(figure(edges, "first_rise_s"), 4.1e-9, 1e-15);
  EXPECT_EQ(figure(edges, "rises"), 4);
}

TEST(Cli, CountAndRuns) {
  std::cout << "checks counts of 13 and 14 per period and a run of 3 through the tool" << std::endl;

  // Reference periods of 13 then 14 fast cycles, fast clock at 1 ns
  const double fast = 1e-9;
  const std::vector<double> reference_periods{13 * fast, 14 * fast, 13 * fast};
  const auto reference_edges =
      clock_edges(0.4e-9, reference_periods, std::vector<double>(3, 0.5));
  const auto fast_edges =
      clock_edges(0.1e-9, std::vector<double>(42, fast), std::vector<double>(42, 0.5));
  const Signal reference = clock_from_edges(reference_edges, 40e-12, 0, 42.2e-9, 5e-12);
  const Signal counted = clock_from_edges(fast_edges, 40e-12, 0, 42.2e-9, 5e-12);
  const std::string file = kScratch + "/count_case.txt";
  write_wrdata(file, reference, counted);

  const Result count = run("count " + file + " --ref-col 0 --col 1");
  ASSERT_EQ(count.status, 0) << count.error;
  EXPECT_EQ(figure(count, "count_min"), 13);
  EXPECT_EQ(figure(count, "count_max"), 14);
  EXPECT_EQ(figure(count, "periods"), 3);

  // Sample the reference on the fast clock, giving runs of 6 and 7
  const Result runs = run("runs " + file + " --clock-col 1 --col 0 --from 0 --to 30e-9");
  ASSERT_EQ(runs.status, 0) << runs.error;
  EXPECT_EQ(figure(runs, "longest_run"), 7);
  EXPECT_EQ(figure(runs, "samples"), 30);
}

TEST(Cli, CodeStepWindows) {
  std::cout << "checks each step of a 1, 1.01 and 1.03 GHz staircase read in its own window" << std::endl;

  // Build the staircase, 30 cycles then 80 at each later frequency
  std::vector<double> periods(30, 1e-9);
  periods.insert(periods.end(), 80, 1e-9 / 1.01);
  periods.insert(periods.end(), 80, 1e-9 / 1.03);
  const auto edges = clock_edges(0.5e-9, periods, std::vector<double>(periods.size(), 0.5));
  const Signal clock = clock_from_edges(edges, 40e-12, 0, edges.back() + 0.5e-9, 5e-12);
  const std::string file = kScratch + "/staircase_case.txt";
  write_wrdata(file, clock, clock);
  const auto seconds = [](double value) {
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
  };
  const std::string first = seconds(edges[60] - 0.1e-9);
  const std::string second = seconds(edges[220] - 0.1e-9);

  // Read each step up to the next, then the later step from the first
  const Result up = run("codestep " + file + " --col 0 --threshold 0.9 --at " + first + " --to " + second);
  ASSERT_EQ(up.status, 0) << up.error;
  EXPECT_NEAR(figure(up, "f_before_hz"), 1e9, 1e4);
  EXPECT_NEAR(figure(up, "f_after_hz"), 1.01e9, 1e4);
  const Result later = run("codestep " + file + " --col 0 --threshold 0.9 --at " + second + " --from " + first);
  ASSERT_EQ(later.status, 0) << later.error;
  EXPECT_NEAR(figure(later, "f_before_hz"), 1.01e9, 1e4);
  EXPECT_NEAR(figure(later, "f_after_hz"), 1.03e9, 1e4);

  // Refuse a step outside its window, and a window turned round
  expect_failure("codestep " + file + " --col 0 --at " + first + " --from " + second);
  expect_failure("codestep " + file + " --col 0 --at " + first + " --from " + second + " --to " + first);
}

TEST(Cli, FeedbackPhase) {
  std::cout << "checks a 19x feedback 37 ps before a 19 ns reference reads -37 ps" << std::endl;
  const double reference_period = 19e-9;
  const double fast = 1e-9;
  const auto reference_edges = clock_edges(2e-9, std::vector<double>(9, reference_period),
                                           std::vector<double>(9, 0.5));
  const auto fast_edges = clock_edges(2e-9 - 37e-12 - fast, std::vector<double>(173, fast),
                                      std::vector<double>(173, 0.5));
  const double stop = 2e-9 + 9.5 * reference_period;
  const Signal reference = clock_from_edges(reference_edges, 40e-12, 0, stop, 5e-12);
  const Signal feedback = clock_from_edges(fast_edges, 40e-12, 0, stop, 5e-12);
  const std::string file = kScratch + "/phase_case.txt";
  write_wrdata(file, reference, feedback);

  const Result phase = run("phase " + file + " --ref-col 0 --col 1");
  ASSERT_EQ(phase.status, 0) << phase.error;
  EXPECT_NEAR(figure(phase, "phase_mean_ps"), -37, 1e-3);
  EXPECT_NEAR(figure(phase, "phase_pp_ps"), 0, 1e-3);
  EXPECT_NEAR(figure(phase, "phase_drift_ps"), 0, 1e-3);
  EXPECT_EQ(figure(phase, "cycles"), 10);

  // Drop the first two reference edges
  const Result late = run("phase " + file + " --ref-col 0 --col 1 --threshold 0.9 --from 30e-9");
  ASSERT_EQ(late.status, 0) << late.error;
  EXPECT_NEAR(figure(late, "phase_mean_ps"), -37, 1e-3);
  EXPECT_EQ(figure(late, "cycles"), 8);

  expect_failure("phase " + file + " --ref-col 0 --col 1 --from 80e-9");
  expect_failure("phase " + file + " --ref-col 1 --col 0");
}

TEST(Cli, ReferenceSpur) {
  std::cout << "checks a -40 dBc phase modulation at 62.5 MHz reads -40 +- 0.5 dBc" << std::endl;
  const double reference = 62.5e6;
  const double carrier = 19 * reference;
  const auto level = [=](double time) {
    const double phase =
        2 * kPi * carrier * time + 0.02 * std::sin(2 * kPi * reference * time);
    return 0.9 + 0.9 * std::tanh(3 * std::sin(phase)) / std::tanh(3.0);
  };
  const Signal clock = sample(level, 0, 66 / reference, 10e-12);
  const std::string file = kScratch + "/spur_case.txt";
  write_wrdata(file, clock, clock);

  const Result spur = run("spur " + file + " --col 1 --fref 62.5e6 --from 1e-9");
  ASSERT_EQ(spur.status, 0) << spur.error;
  EXPECT_NEAR(figure(spur, "ref_spur_dbc"), -40, 0.5);
  EXPECT_NEAR(figure(spur, "carrier_mhz"), 1187.5, 0.01);
}

TEST(Cli, FailuresExitTwo) {
  std::cout << "checks exit 2 and a message for bad files, options and windows" << std::endl;
  const std::string clock = kCases + "/clock_pairs.txt";
  expect_failure("freq " + kCases + "/no_such_file.txt");
  expect_failure("freq " + kCases + "/garbled.txt");
  expect_failure("duty " + kCases + "/ragged.txt");
  expect_failure("freq " + kCases + "/one_edge.txt");
  expect_failure("duty " + kCases + "/one_edge.txt");
  expect_failure("dj " + kCases + "/one_edge.txt --col 0");
  expect_failure("count " + kCases + "/one_edge.txt --ref-col 0 --col 0");
  expect_failure("runs " + kCases + "/one_edge.txt --clock-col 0 --col 0");
  expect_failure("phase " + kCases + "/one_edge.txt --ref-col 0 --col 0");
  expect_failure("phase " + kCases + "/garbled.txt --ref-col 0 --col 1");
  expect_failure("edges " + clock + " --col 0 --from 17e-9");
  expect_failure("freq " + clock + " --from 1 --to 2");
  expect_failure("power " + clock + " --col 1 --vdd 1.8 --from 2e-9 --to 1e-9");
  expect_failure("spur " + clock + " --col 0 --fref 62.5e6");
  expect_failure("freq " + clock + " --col 5");
  expect_failure("freq " + clock + " --bogus 1");
  expect_failure("freq " + clock + " --threshold");
  expect_failure("freq " + clock + " --threshold 0.9x");
  expect_failure("count " + clock + " --col 0");
  expect_failure("phase " + clock + " --col 0");
  expect_failure("power " + clock + " --col 1");
  expect_failure("dj " + clock);
  expect_failure("jitter " + clock);
  expect_failure("freq");
}

TEST(Cli, RisesSeriesAndAgreement) {
  std::cout << "checks every rising edge, the phase a cycle, and a step comparison" << std::endl;
  const Result rises = run("rises " + kCases + "/clock_pairs.txt --col 0 --threshold 0.9");
  EXPECT_EQ(rises.status, 0) << rises.error;
  std::istringstream lines(rises.output);
  std::string line;
  int count = 0;
  while (std::getline(lines, line)) count += line.rfind("rise_s = ", 0) == 0;
  const Result edges = run("edges " + kCases + "/clock_pairs.txt --col 0 --threshold 0.9");
  EXPECT_EQ(count, static_cast<int>(figure(edges, "rises")));

  const std::string model = kScratch + "/agreement_model.txt";
  const std::string reference = kScratch + "/agreement_reference.txt";
  std::ofstream(model) << "# model\n150e-12\n130e-12\n110e-12\n90e-12\n70e-12\n50e-12\n30e-12\n"
                          "10e-12\n-10e-12\n10e-12\n";
  std::ofstream(reference) << "150e-12\n125e-12\n100e-12\n75e-12\n50e-12\n25e-12\n0.5e-12\n"
                              "-24.5e-12\n0.5e-12\n";
  const Result agreement = run("agreement " + model + " " + reference + " --threshold 0");
  EXPECT_EQ(agreement.status, 0) << agreement.error;
  EXPECT_NEAR(figure(agreement, "model_slope_ps"), -20.0, 1e-6);
  EXPECT_NEAR(figure(agreement, "reference_slope_ps"), -24.9375, 0.1);
  EXPECT_NEAR(figure(agreement, "model_crossing_cycle"), 7.5, 1e-6);
  EXPECT_NEAR(figure(agreement, "agreement_pct"), 24.7, 0.3);
  expect_failure("agreement " + model + " --threshold 0");
  expect_failure("agreement " + model + " " + reference);
  expect_failure("agreement " + model + " " + kCases + "/garbled.txt --threshold 0");
  expect_failure("series " + kCases + "/clock_pairs.txt --col 0");
  expect_failure("codestep " + kCases + "/clock_pairs.txt --col 0");
  expect_failure("codestep " + kCases + "/clock_pairs.txt --col 0 --at 1e-9");
}
