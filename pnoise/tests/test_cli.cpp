// Command-line tests
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <string>

#include "synthetic.h"

using pnoise::testing::announce;

namespace {

int run(const std::string& arguments) {
  std::string command = std::string(GCNOISE_BINARY) + " " + arguments + " > /dev/null 2>&1";
  int status = std::system(command.c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string scratch(const std::string& name, const std::string& text) {
  std::string path = ::testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

}  // namespace

TEST(Cli, MissingCaseFails) {
  announce("gcnoise estimate on a missing file exits non-zero");
  EXPECT_NE(run("estimate /nonexistent/ring.case"), 0);
}

TEST(Cli, GarbledCaseFails) {
  announce("gcnoise estimate on a garbled file exits non-zero");
  EXPECT_NE(run("estimate " + scratch("garbled.case", "format gcnoise-case 1\noscillation_hz fast\n")), 0);
  EXPECT_NE(run("estimate " + scratch("binary.case", std::string("\x01\x02\x03 junk\n", 10))), 0);
}

TEST(Cli, MissingWaveformFails) {
  announce("gcnoise sensitivity or accumulation with a missing or garbled waveform, or a garbled schedule, exits non-zero");
  EXPECT_NE(run("accumulation /nonexistent/ring.txt --threshold 0.9 --lag 8"), 0);
  EXPECT_NE(run("accumulation " + scratch("words.txt", "0 0\n1e-9 high\n") + " --threshold 0.9 --lag 8"), 0);
  EXPECT_NE(run("split /nonexistent/ring.case --out " + ::testing::TempDir() + "split.dat"), 0);
  std::string wave = scratch("wave.txt", "0 0\n1e-9 1.8\n2e-9 0\n");
  EXPECT_NE(run("sensitivity --reference /nonexistent --kicked " + wave + " --schedule " + wave +
                " --threshold 0.9 --window 1e-9 --max-shift 1e-11"),
            0);
  std::string schedule = scratch("schedule.txt", "1e-10 plus 0\n");
  EXPECT_NE(run("sensitivity --reference " + wave + " --kicked " + wave + " --schedule " + schedule +
                " --threshold 0.9 --window 1e-9 --max-shift 1e-11"),
            0);
}

TEST(Cli, BenchCaseRuns) {
  announce("gcnoise estimate on the committed tt case exits 0");
  EXPECT_EQ(run(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case"), 0);
}

TEST(Cli, UnknownCommandFails) {
  announce("an unknown command or option exits non-zero");
  EXPECT_NE(run("guess"), 0);
  EXPECT_NE(run(std::string("estimate ") + PNOISE_CASES + "/ring_tt.case --bandwith 2e6"), 0);
}
