// Command-line tests
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "support.h"

using namespace gcmodel::testing;

namespace {

const std::string kBinary = GCMODEL_BINARY;
const std::string kCases = GCMODEL_CASES;
const std::string kScratch = GCMODEL_SCRATCH;
const std::string kTyped = kCases + "/tt_typed.params";

struct Result {
  int status = -1;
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
  const std::string stem = kScratch + "/cli_" + ::testing::UnitTest::GetInstance()->current_test_info()->name();
  const std::string command = kBinary + " " + arguments + " >" + stem + "_stdout.txt 2>" + stem + "_stderr.txt";
  std::cout << "  running gcmodel " << arguments << std::endl;
  const int raw = std::system(command.c_str());

  Result result;
  result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  result.output = read_text(stem + "_stdout.txt");
  result.error = read_text(stem + "_stderr.txt");
  std::istringstream lines(result.output);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string name, equals;
    double value;
    if (words >> name >> equals >> value && equals == "=") result.figures[name] = value;
  }
  return result;
}

double figure(const Result& result, const std::string& name) {
  const auto found = result.figures.find(name);
  if (found == result.figures.end()) {
    ADD_FAILURE() << "no figure " << name << " in:\n" << result.output << result.error;
    return std::nan("");
  }
  show(name, found->second);
  return found->second;
}

// A bad file or argument exits 2, saying what is wrong
void expect_refusal(const std::string& arguments, const std::string& said) {
  const Result result = run(arguments);
  std::cout << "  stderr: " << result.error;
  EXPECT_EQ(result.status, 2);
  EXPECT_NE(result.error.find(said), std::string::npos) << result.error;
  EXPECT_TRUE(result.figures.empty()) << result.output;
}

}  // namespace

TEST(Cli, GarbledFilesExitTwoNamingTheLine) {
  announce("each garbled parameter file exits 2 and names its line or key");
  expect_refusal("relock " + kCases + "/missing_key.params", "lag_s");
  expect_refusal("relock " + kCases + "/repeated_key.params", ":42:");
  expect_refusal("cold " + kCases + "/unknown_key.params", ":40:");
  expect_refusal("noise " + kCases + "/not_number.params", ":42:");
  expect_refusal("relock " + kCases + "/empty.params", "empty");
  expect_refusal("relock " + kCases + "/no_such.params", "cannot open");
}

TEST(Cli, BadArgumentsExitTwo) {
  announce("an unknown command, an unknown option, N = 12 and a step without --out exit 2");
  expect_refusal("lock " + kTyped, "unknown command");
  expect_refusal("relock " + kTyped + " --phase 8", "unknown option");
  expect_refusal("relock " + kTyped + " --ndiv 12", "--ndiv");
  expect_refusal("cold " + kTyped + " --offset-pct five", "--offset-pct");
  expect_refusal("step " + kTyped + " --band 42 --fine 128 --integral 131072 --gear 3 --start-s 3e-10 --cycles 10",
                 "--out");
  expect_refusal("relock", "usage");
}

TEST(Cli, RelockPrintsItsFigures) {
  announce("relock over 4 phases prints the worst and best relock, which agree with its cycle count");
  const Result result = run("relock " + kTyped + " --phases 4");
  EXPECT_EQ(result.status, 0) << result.error;
  const double worst = figure(result, "relock_us");
  EXPECT_LE(figure(result, "relock_best_us"), worst);
  EXPECT_NEAR(worst, figure(result, "relock_cycles") * 0.016, 1e-6);
  EXPECT_EQ(figure(result, "unlocked_phases"), 0);
  EXPECT_EQ(figure(result, "preset_band"), 42);
  EXPECT_EQ(figure(result, "bias_residual_wait_pct"), 0);
  EXPECT_EQ(figure(result, "bias_residual_held"), 1);
}

TEST(Cli, RelockPrintsItsBiasResidual) {
  announce("relock from a file with a bias residual of +0.03 % halving in 8 us prints it and still locks");
  const std::string path = kScratch + "/residual.params";
  std::ofstream(path) << read_text(kTyped) << "bias_residual_wait = 3e-4\nbias_residual_late = 1.5e-4\n";
  const Result result = run("relock " + path + " --phases 4");
  EXPECT_EQ(result.status, 0) << result.error;
  EXPECT_NEAR(figure(result, "bias_residual_wait_pct"), 0.03, 1e-9);
  EXPECT_NEAR(figure(result, "bias_residual_late_pct"), 0.015, 1e-9);
  EXPECT_EQ(figure(result, "bias_residual_held"), 0);
  EXPECT_EQ(figure(result, "unlocked_phases"), 0);
}

TEST(Cli, ColdStartPrintsItsFigures) {
  announce("a cold start 2.5 % slow locks and prints its time, band and code");
  const Result result = run("cold " + kTyped + " --offset-pct -2.5");
  EXPECT_EQ(result.status, 0) << result.error;
  EXPECT_NEAR(figure(result, "cold_start_us"), figure(result, "cold_cycles") * 0.016, 1e-6);
  EXPECT_EQ(figure(result, "cal_fail"), 0);
  EXPECT_EQ(figure(result, "locked"), 1);
  EXPECT_GE(figure(result, "band"), 42);
}

TEST(Cli, ALoopThatNeverLocksExitsThree) {
  announce("with the typed file's proportional step cut to 1 Hz the loop never locks: hold and noise exit 3 and say "
           "so, where the typed file itself exits 0");
  const std::string typed = read_text(kTyped);
  const std::string key = "prop_step_hz = 571e3";
  const std::size_t at = typed.find(key);
  ASSERT_NE(at, std::string::npos) << "the typed file gives no " << key;
  const std::string starved = kScratch + "/cli_starved.params";
  {
    std::ofstream out(starved);
    out << typed.substr(0, at) << "prop_step_hz = 1" << typed.substr(at + key.size());
  }
  for (const std::string command : {"hold", "noise"}) {
    const Result result = run(command + " " + starved + (command == "hold" ? " --cycles 1000" : ""));
    EXPECT_EQ(result.status, 3) << command << ": " << result.error;
    EXPECT_NE(result.error.find("did not lock"), std::string::npos) << command << ": " << result.error;
  }
  EXPECT_EQ(run("hold " + kTyped + " --cycles 1000").status, 0);
}

TEST(Cli, StepWritesOneLineACycle) {
  announce("a noiseless step at 1 LSB and Ki 1/32 LSB writes one line a cycle, starting 300 ps after an fb edge, "
           "and locks after 64 cycles");
  const std::string out = kScratch + "/step.txt";
  const Result result = run("step " + kTyped + " --band 42 --fine 128 --integral 131072 --gear 3 --start-s 300e-12" +
                            " --cycles 200 --prop-w 8 --ki-track 0 --out " + out);
  EXPECT_EQ(result.status, 0) << result.error;
  figure(result, "wall_s");
  std::istringstream lines(read_text(out));
  std::string line;
  std::getline(lines, line);
  EXPECT_EQ(line, "# cycle early fine prop_up phase_s locked");
  int rows = 0;
  double first_phase = NAN;
  long first_locked = -1;
  int last_locked = -1;
  while (std::getline(lines, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream words(line);
    long cycle;
    int early, fine, prop_up, locked;
    double phase;
    std::string extra;
    ASSERT_TRUE(words >> cycle >> early >> fine >> prop_up >> phase >> locked) << line;
    EXPECT_FALSE(words >> extra) << line;
    EXPECT_EQ(cycle, rows);
    EXPECT_TRUE(locked == 0 || locked == 1) << line;
    if (rows == 0) first_phase = phase;
    if (locked == 1 && first_locked < 0) first_locked = cycle;
    last_locked = locked;
    ++rows;
  }
  EXPECT_EQ(rows, 200);
  report("first phase in ps", first_phase * 1e12, -300);
  EXPECT_NEAR(first_phase, -300e-12, 1e-15);

  // Check that locked needs a full 64-cycle count window and then holds
  show("first locked cycle, at least 64", static_cast<double>(first_locked));
  EXPECT_GE(first_locked, 64);
  EXPECT_LT(first_locked, 160);
  EXPECT_EQ(last_locked, 1);
}

TEST(Cli, ReferenceStepMovesThePhaseAtItsCycle) {
  announce("a 100 ps reference step at cycle 20 moves the phase by -100 ps there, and a loop at 1 LSB pulls it back");
  const auto phases = [](const std::string& path) {
    std::istringstream lines(read_text(path));
    std::string line;
    std::vector<double> found;
    while (std::getline(lines, line)) {
      if (line.empty() || line[0] == '#') continue;
      std::istringstream words(line);
      long cycle;
      int early, fine, prop_up;
      double phase;
      if (words >> cycle >> early >> fine >> prop_up >> phase) found.push_back(phase);
    }
    return found;
  };
  const std::string base =
      " --band 42 --fine 128 --integral 131072 --gear 4 --start-s -150e-12 --cycles 40 --prop-w 8 --ki-track 0 --out ";
  const std::string stepped = kScratch + "/stepped.txt";
  const std::string plain = kScratch + "/plain.txt";
  Result result = run("step " + kTyped + base + stepped + " --step-at 20 --step-s 100e-12");
  EXPECT_EQ(result.status, 0) << result.error;
  result = run("step " + kTyped + base + plain);
  EXPECT_EQ(result.status, 0) << result.error;

  const std::vector<double> with = phases(stepped);
  const std::vector<double> without = phases(plain);
  ASSERT_EQ(with.size(), 40u);
  ASSERT_EQ(without.size(), 40u);
  for (int cycle = 0; cycle < 20; ++cycle) EXPECT_NEAR(with[cycle], without[cycle], 1e-15) << cycle;
  report("phase change at the step in ps", (with[20] - with[19]) * 1e12, -100);
  EXPECT_NEAR(with[20] - with[19], -100e-12, 15e-12);
  EXPECT_GT(with[39], with[20] + 40e-12);

  expect_refusal("step " + kTyped + base + plain + " --step-at 20", "go together");
  expect_refusal("step " + kTyped + base + plain + " --step-at 40 --step-s 100e-12", "--step-at");
}

TEST(Cli, GivenDecisionsReplaceTheDetectors) {
  announce("decisions 1,1,1,0,0,1 and their reverse, from the load's edge on, set each next cycle's proportional "
           "cell and come out as early one cycle later");
  const auto column = [](const std::string& path, int wanted) {
    std::istringstream lines(read_text(path));
    std::string line;
    std::vector<int> found;
    while (std::getline(lines, line)) {
      if (line.empty() || line[0] == '#') continue;
      std::istringstream words(line);
      long cycle;
      int early, fine, prop_up;
      if (words >> cycle >> early >> fine >> prop_up) found.push_back(wanted == 1 ? early : prop_up);
    }
    return found;
  };
  const std::string base = " --band 42 --fine 128 --integral 131072 --gear 4 --start-s -150e-12 --cycles 12 --out ";
  for (const std::string bits : {"111001", "100111"}) {
    const std::string out = kScratch + "/forced_" + bits + ".txt";
    const Result result = run("step " + kTyped + base + out + " --decisions " + bits);
    EXPECT_EQ(result.status, 0) << result.error;
    const std::vector<int> early = column(out, 1);
    const std::vector<int> prop_up = column(out, 3);
    ASSERT_EQ(early.size(), 12u);
    for (std::size_t index = 0; index < bits.size(); ++index) {
      // the first decision is the load edge's, before cycle 0
      if (index > 0) {
        EXPECT_EQ(early[index - 1], bits[index] - '0') << index;
      }
      // an early decision slows the oscillator: the proportional cell is down in the next cycle
      EXPECT_EQ(prop_up[index], bits[index] == '1' ? 0 : 1) << index;
    }
  }
  expect_refusal("step " + kTyped + base + kScratch + "/x.txt --decisions 10a1", "--decisions");
  expect_refusal("step " + kTyped + base + kScratch + "/x.txt --decisions 11111111111111", "--decisions");
}

TEST(Cli, NoiselessFileServesOnlyTheStep) {
  announce("a file without noise keys runs a step, and every noisy command refuses it");
  const std::string noiseless = kCases + "/noiseless.params";
  const Result result = run("step " + noiseless + " --band 42 --fine 128 --integral 131072 --gear 3" +
                            " --start-s 300e-12 --cycles 20 --out " + kScratch + "/noiseless.txt");
  EXPECT_EQ(result.status, 0) << result.error;
  for (const std::string command : {"relock", "cold", "noise", "scenarios"})
    expect_refusal(command + " " + noiseless, "no noise keys");
}

TEST(Cli, FileWithoutBiasKeysIsRefused) {
  announce("a file with the three ring and reference noise keys but no bias-path keys exits 2 and names them");
  std::string text = read_text(kTyped);
  for (const std::string key : {"bias_fm_white_hz2 = 0\n", "bias_fm_decade_hz2 = 0 0 0 0 0 0\n"}) {
    const std::size_t at = text.find(key);
    ASSERT_NE(at, std::string::npos) << "the typed file gives no " << key;
    text.erase(at, key.size());
  }
  const std::string older = kScratch + "/cli_no_bias.params";
  {
    std::ofstream out(older);
    out << text;
  }
  for (const std::string command : {"step", "noise"})
    expect_refusal(command + " " + older, "no line gives bias_fm_white_hz2, bias_fm_decade_hz2");
}

TEST(Cli, ScenariosRefuseBadInput) {
  announce("the scenarios exit 2 with no figures for a garbled or missing file and an unknown case");
  expect_refusal("scenarios " + kCases + "/not_number.params", ":42:");
  expect_refusal("scenarios " + kCases + "/no_such.params", "cannot open");
  expect_refusal("scenarios " + kTyped + " --case no_such_case", "no case matches");
}

TEST(Cli, ScenariosEndWithFailuresAndCases) {
  announce("one scenario exits 0 and ends with failures = 0 and cases = 1");
  const Result result = run("scenarios " + kTyped + " --case timeout");
  EXPECT_EQ(result.status, 0) << result.error;
  EXPECT_EQ(figure(result, "failures"), 0);
  EXPECT_EQ(figure(result, "cases"), 1);
  const std::size_t end = result.output.find_last_not_of('\n');
  const std::size_t start = result.output.rfind("failures = ", end);
  EXPECT_EQ(result.output.substr(start, end + 1 - start), "failures = 0\ncases = 1");
  EXPECT_NE(result.output.find("case 1: "), std::string::npos);
}

TEST(Cli, NoisePrintsJitterAndBandwidth) {
  announce("the noise run prints tj, rj, dj, the spur and a bandwidth from 2^16 cycles, with rj^2 = tj^2 - dj^2 "
           "and each figure named as an estimate or deterministic");
  const Result result = run("noise " + kTyped + " --seed 3");
  EXPECT_EQ(result.status, 0) << result.error;
  EXPECT_EQ(figure(result, "noise_cycles"), 65536);
  const double total = figure(result, "tj_ps");
  const double random = figure(result, "rj_ps");
  EXPECT_GT(random, 0);
  EXPECT_LT(random, total);
  EXPECT_GT(figure(result, "dj_model_pp_ps"), 0);
  EXPECT_LT(figure(result, "lc_spur_dbc"), 0);
  EXPECT_GT(figure(result, "bw_mhz"), 0.1);
  for (const std::string name : {"tj_ps, an estimate", "rj_ps, an estimate", "dj_model_pp_ps, deterministic",
                                 "lc_spur_dbc, deterministic", "bw_mhz, an estimate", "power subtraction"})
    EXPECT_NE(result.output.find(name), std::string::npos) << name;
}

TEST(Cli, NoiselessFiguresDoNotDependOnTheSeed) {
  announce("seeds 3 and 4 give different rj but the same dj and spur, which come from the noiseless twin");
  const Result first = run("noise " + kTyped + " --seed 3");
  const Result second = run("noise " + kTyped + " --seed 4");
  EXPECT_EQ(first.status, 0) << first.error;
  EXPECT_EQ(second.status, 0) << second.error;
  EXPECT_NE(figure(first, "rj_ps"), figure(second, "rj_ps"));
  EXPECT_EQ(figure(first, "dj_model_pp_ps"), figure(second, "dj_model_pp_ps"));
  EXPECT_EQ(figure(first, "lc_spur_dbc"), figure(second, "lc_spur_dbc"));
}
