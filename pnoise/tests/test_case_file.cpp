// Case file tests
#include <gtest/gtest.h>

#include <sstream>

#include "case_file.h"
#include "synthetic.h"

using namespace pnoise;
using pnoise::testing::announce;

namespace {

std::string valid_case() {
  std::ostringstream text;
  text << "# small case\nformat gcnoise-case 1\noscillation_hz 1e9\nstages 3\nsupply_v 1.8\ntemperature_k 300\n";
  text << "frequency_hz 1e3 1e6 1e8\n";
  for (int i = 0; i < 8; ++i) text << "kick " << i * 1.25e-10 << " 1e3\n";
  for (int i = 0; i < 2; ++i) {
    text << "point " << i << " " << i * 5e-10 << "\n";
    text << "noise " << i << " xdut.xn inverter_n thermal 1e-24 1e-24 1e-24\n";
    text << "noise " << i << " xdut.xn inverter_n flicker 1e-18 1e-21 1e-23\n";
  }
  text << "crossing falling 0 1e-4\ncrossing rising 1 1e-4\n";
  return text.str();
}

StageCase parse_text(const std::string& text) {
  std::istringstream input(text);
  return parse_case(input, "case");
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  text.replace(text.find(from), from.size(), to);
  return text;
}

}  // namespace

TEST(CaseFile, ReadsAValidCase) {
  announce("a whole case is read: 8 kicks, 2 points, 4 sources, both crossings");
  auto found = parse_text(valid_case());
  EXPECT_EQ(found.kicks.size(), 8u);
  EXPECT_EQ(found.points.size(), 2u);
  EXPECT_EQ(found.sources.size(), 4u);
  EXPECT_EQ(found.crossings.size(), 2u);
  EXPECT_DOUBLE_EQ(found.sources[1].density[1], 1e-21);
}

TEST(CaseFile, RejectsGarbledCases) {
  announce("unknown keyword, short noise line, word for number, missing crossing, missing format, negative noise all fail");
  auto text = valid_case();
  EXPECT_THROW(parse_text(replace(text, "stages 3", "stagez 3")), InputError);
  EXPECT_THROW(parse_text(replace(text, "thermal 1e-24 1e-24 1e-24", "thermal 1e-24 1e-24")), InputError);
  EXPECT_THROW(parse_text(replace(text, "supply_v 1.8", "supply_v one")), InputError);
  EXPECT_THROW(parse_text(replace(text, "crossing rising 1 1e-4\n", "")), InputError);
  EXPECT_THROW(parse_text(replace(text, "format gcnoise-case 1\n", "")), InputError);
  EXPECT_THROW(parse_text(replace(text, "flicker 1e-18", "flicker -1e-18")), InputError);
  EXPECT_THROW(parse_text(replace(text, "1e-24 1e-24 1e-24", "1e-24 1e-24 1e-24 7")), InputError);
  EXPECT_THROW(parse_text(""), InputError);
}

TEST(CaseFile, RejectsUnequalSourcesAtPoints) {
  announce("a bias point that lacks a source present at another point fails");
  auto text = replace(valid_case(), "noise 1 xdut.xn inverter_n flicker 1e-18 1e-21 1e-23\n", "");
  EXPECT_THROW(parse_text(text), InputError);
}

TEST(CaseFile, RejectsNegativePointIndex) {
  announce("a noise or crossing line naming point -1 fails");
  auto text = valid_case();
  EXPECT_THROW(parse_text(replace(text, "noise 0 xdut.xn inverter_n thermal", "noise -1 xdut.xn inverter_n thermal")),
               InputError);
  EXPECT_THROW(parse_text(replace(text, "crossing falling 0", "crossing falling -1")), InputError);
}
