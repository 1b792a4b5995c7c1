// Waveform file tests
#include "waveform.h"

#include <gtest/gtest.h>

#include <sstream>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

const std::string kCases = GCMEASURE_CASES;

Waveform parse(const std::string& text) {
  std::istringstream input(text);
  return parse_wrdata(input, "inline");
}

}  // namespace

TEST(Waveform, PairsAndSingleScaleAgree) {
  std::cout << "checks both wrdata layouts give the same vectors" << std::endl;
  const Waveform pairs = read_wrdata(kCases + "/clock_pairs.txt");
  const Waveform single = read_wrdata(kCases + "/clock_single.txt");
  const Waveform named = read_wrdata(kCases + "/clock_named.txt");
  report("vectors in the pairs file", pairs.vectors.size(), 2);
  ASSERT_EQ(pairs.vectors.size(), 2u);
  ASSERT_EQ(single.vectors.size(), 2u);
  ASSERT_EQ(named.vectors.size(), 2u);
  EXPECT_EQ(pairs.time, single.time);
  EXPECT_EQ(pairs.vectors, single.vectors);
  EXPECT_EQ(pairs.vectors, named.vectors);
  EXPECT_DOUBLE_EQ(pairs.vectors[1][3], -2e-3);
  EXPECT_DOUBLE_EQ(pairs.vectors[0][1], 1.8);
}

TEST(Waveform, OddColumnCountIsSingleScale) {
  std::cout << "checks three columns read as one time and two vectors" << std::endl;
  const Waveform waveform = parse(" 0 1 2\n 1 3 4\n 2 5 6\n");
  ASSERT_EQ(waveform.vectors.size(), 2u);
  EXPECT_EQ(waveform.vectors[1], (std::vector<double>{2, 4, 6}));
}

TEST(Waveform, FourColumnsWithoutRepeatedTimeAreSingleScale) {
  std::cout << "checks four columns whose third is not the time read as three vectors" << std::endl;
  const Waveform waveform = parse("0 1 0 7\n1 2 5 8\n");
  ASSERT_EQ(waveform.vectors.size(), 3u);
  EXPECT_EQ(waveform.vectors[1], (std::vector<double>{0, 5}));
}

TEST(Waveform, BadInputsFail) {
  std::cout << "checks a missing file, a garbled or short line and backward time fail" << std::endl;
  EXPECT_THROW(read_wrdata(kCases + "/no_such_file.txt"), MeasureError);
  EXPECT_THROW(read_wrdata(kCases + "/garbled.txt"), MeasureError);
  EXPECT_THROW(read_wrdata(kCases + "/ragged.txt"), MeasureError);
  EXPECT_THROW(parse(""), MeasureError);
  EXPECT_THROW(parse("time v(a)\n"), MeasureError);
  EXPECT_THROW(parse("0 1\n1 nan\n"), MeasureError);
  EXPECT_THROW(parse("0 1\n1 2 extra\n"), MeasureError);
  EXPECT_THROW(parse("0 1\n2 2\n1 3\n"), MeasureError);
  EXPECT_THROW(parse("0\n1\n"), MeasureError);
  EXPECT_THROW(parse("0 1\ntime v(a)\n"), MeasureError);
}

TEST(Waveform, GarbledLineIsNamed) {
  std::cout << "checks the message names the garbled line" << std::endl;
  try {
    read_wrdata(kCases + "/garbled.txt");
    FAIL() << "garbled file was accepted";
  } catch (const MeasureError& error) {
    std::cout << "  message: " << error.what() << std::endl;
    EXPECT_NE(std::string(error.what()).find("garbled.txt:8"), std::string::npos);
  }
}

TEST(Waveform, VectorOutOfRangeFails) {
  std::cout << "checks that asking for vector 2 of 2 fails" << std::endl;
  const Waveform waveform = read_wrdata(kCases + "/clock_pairs.txt");
  EXPECT_THROW(waveform.signal(2), MeasureError);
  EXPECT_THROW(waveform.signal(-1), MeasureError);
}

TEST(Waveform, InterpolationAndThreshold) {
  std::cout << "checks linear interpolation and the mid-level threshold in a window" << std::endl;
  const Signal signal{{0, 1, 2, 3}, {0, 1, 3, 2}};
  report("value at 1.5", interpolate(signal, 1.5), 2);
  EXPECT_DOUBLE_EQ(interpolate(signal, 1.5), 2);
  EXPECT_DOUBLE_EQ(mid_threshold(signal, Window{}), 1.5);
  Window window;
  window.from = 0.5;
  window.to = 1.5;
  EXPECT_DOUBLE_EQ(mid_threshold(signal, window), 1.25);
}
