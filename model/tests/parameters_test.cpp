// Parameter file tests
#include "parameters.h"

#include <gtest/gtest.h>

#include <array>
#include <fstream>
#include <sstream>
#include <vector>

#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

const std::string kCases = GCMODEL_CASES;

std::string typed_text() {
  std::ifstream input(kCases + "/tt_typed.params");
  std::stringstream text;
  text << input.rdbuf();
  return text.str();
}

// Parse text and return the error it raises, or an empty string
std::string error_of(const std::string& text) {
  std::istringstream input(text);
  try {
    parse_parameters(input, "case");
  } catch (const ParameterError& error) {
    std::cout << "  error: " << error.what() << std::endl;
    return error.what();
  }
  return "";
}

std::string error_of_file(const std::string& name) {
  try {
    read_parameters(kCases + "/" + name);
  } catch (const ParameterError& error) {
    std::cout << "  error: " << error.what() << std::endl;
    return error.what();
  }
  return "";
}

std::string replaced(const std::string& from, const std::string& to) {
  std::string text = typed_text();
  const auto where = text.find(from);
  EXPECT_NE(where, std::string::npos) << from;
  return text.replace(where, from.size(), to);
}

}  // namespace

TEST(Parameters, ReadsTypedFile) {
  announce("the typed tt file reads back its figures");
  const Parameters parameters = typed_tt();
  EXPECT_EQ(parameters.corner, "tt");
  EXPECT_EQ(parameters.ndiv, 19);
  EXPECT_DOUBLE_EQ(parameters.reference_hz, 62.5e6);
  ASSERT_EQ(parameters.dco_points.size(), 30u);
  EXPECT_EQ(parameters.dco_points[16].band, 42);
  EXPECT_EQ(parameters.dco_points[16].code, 128);
  EXPECT_DOUBLE_EQ(parameters.dco_points[16].hertz, 1187.357e6);
  EXPECT_DOUBLE_EQ(parameters.lag_s, 3.8e-9);
  EXPECT_DOUBLE_EQ(parameters.divider_delay_s, 558e-12);
  EXPECT_DOUBLE_EQ(parameters.fb_high_fraction, 0.42);
  EXPECT_DOUBLE_EQ(parameters.ring_flicker_pn_100k_dbc, -80);
  EXPECT_DOUBLE_EQ(parameters.carry_kick_s, 8e-12);
  EXPECT_DOUBLE_EQ(parameters.bias_fm_white_hz2, 0);
  for (double density : parameters.bias_fm_decade_hz2) EXPECT_DOUBLE_EQ(density, 0);
}

TEST(Parameters, ReadsBiasNoiseKeys) {
  announce("bias_fm_white_hz2 = 2e3 and bias_fm_decade_hz2 = 5e6 4e5 3e4 2e3 100 0 land in their own fields, "
           "in order");
  std::string text = replaced("bias_fm_white_hz2 = 0", "bias_fm_white_hz2 = 2e3");
  const std::string decade = "bias_fm_decade_hz2 = 0 0 0 0 0 0";
  text.replace(text.find(decade), decade.size(), "bias_fm_decade_hz2 = 5e6 4e5  3e4\t2e3 100 0");
  std::istringstream input(text);
  const Parameters parameters = parse_parameters(input, "case");
  EXPECT_DOUBLE_EQ(parameters.bias_fm_white_hz2, 2e3);
  const std::array<double, 6> expected{5e6, 4e5, 3e4, 2e3, 100, 0};
  for (std::size_t index = 0; index < expected.size(); ++index)
    EXPECT_DOUBLE_EQ(parameters.bias_fm_decade_hz2[index], expected[index]) << index;
  EXPECT_TRUE(parameters.noise_given);
}

TEST(Parameters, BiasNoiseKeysAreChecked) {
  announce("a negative, nan, inf or word bias-path density fails and names its key, and so does a decade line "
           "with other than six densities");
  for (const std::string value : {"-1", "nan", "inf", "high"}) {
    std::string error = error_of(replaced("bias_fm_white_hz2 = 0", "bias_fm_white_hz2 = " + value));
    EXPECT_NE(error.find("bias_fm_white_hz2"), std::string::npos) << value;
    error = error_of(replaced("bias_fm_decade_hz2 = 0 0 0 0 0 0", "bias_fm_decade_hz2 = 0 0 " + value + " 0 0 0"));
    EXPECT_NE(error.find("bias_fm_decade_hz2"), std::string::npos) << value;
  }
  for (const std::string densities : {"0 0 0 0 0", "0 0 0 0 0 0 0", "1e4"}) {
    const std::string error =
        error_of(replaced("bias_fm_decade_hz2 = 0 0 0 0 0 0", "bias_fm_decade_hz2 = " + densities));
    EXPECT_NE(error.find("bias_fm_decade_hz2: expected 6 densities"), std::string::npos) << densities;
  }
}

TEST(Parameters, BiasResidualKeysAreOptional) {
  announce("a file without bias_residual_wait and bias_residual_late reads zero for both, and given ones land in "
           "their own fields within +-0.5");
  const Parameters settled = typed_tt();
  EXPECT_DOUBLE_EQ(settled.bias_residual_wait, 0);
  EXPECT_DOUBLE_EQ(settled.bias_residual_late, 0);
  std::istringstream input(typed_text() + "bias_residual_wait = 2.7e-4\nbias_residual_late = -1.6e-4\n");
  const Parameters given = parse_parameters(input, "case");
  EXPECT_DOUBLE_EQ(given.bias_residual_wait, 2.7e-4);
  EXPECT_DOUBLE_EQ(given.bias_residual_late, -1.6e-4);
  EXPECT_NE(error_of(typed_text() + "bias_residual_late = 0.6\n").find("bias_residual_late"), std::string::npos);
  EXPECT_NE(error_of(typed_text() + "bias_residual_wait = 1 %\n").find("bias_residual_wait"), std::string::npos);
}

TEST(Parameters, MissingKeyIsNamed) {
  announce("a file without lag_s fails and names the key");
  const std::string error = error_of_file("missing_key.params");
  EXPECT_NE(error.find("lag_s"), std::string::npos);
}

TEST(Parameters, NoiseKeysGoTogether) {
  announce("a file without its five noise keys reads as noiseless, and one with only some of them fails and "
           "names the missing ones");
  const std::vector<std::string> keys{"ring_cycle_jitter_s", "ring_flicker_pn_100k_dbc", "ref_jitter_s",
                                      "bias_fm_white_hz2", "bias_fm_decade_hz2"};
  const auto without = [](std::string text, const std::vector<std::string>& dropped) {
    for (const auto& key : dropped) {
      const auto where = text.find(key + " = ");
      EXPECT_NE(where, std::string::npos) << key;
      if (where != std::string::npos) text.erase(where, text.find('\n', where) - where);
    }
    return text;
  };
  std::istringstream input(without(typed_text(), keys));
  const Parameters noiseless = parse_parameters(input, "case");
  EXPECT_FALSE(noiseless.noise_given);
  EXPECT_TRUE(typed_tt().noise_given);

  // Drop each key alone, then the two bias-path keys as an older file would
  for (const auto& key : keys) {
    std::cout << "  without " << key << std::endl;
    const std::string error = error_of(without(typed_text(), {key}));
    EXPECT_NE(error.find("go together"), std::string::npos) << key;
    EXPECT_NE(error.find("no line gives " + key), std::string::npos) << key;
  }
  const std::string older = error_of(without(typed_text(), {"bias_fm_white_hz2", "bias_fm_decade_hz2"}));
  EXPECT_NE(older.find("no line gives bias_fm_white_hz2, bias_fm_decade_hz2"), std::string::npos);
  const std::string bias_only = error_of(without(typed_text(), {"ring_cycle_jitter_s", "ring_flicker_pn_100k_dbc",
                                                                "ref_jitter_s"}));
  EXPECT_NE(bias_only.find("no line gives ring_cycle_jitter_s, ring_flicker_pn_100k_dbc, ref_jitter_s"),
            std::string::npos);
}

TEST(Parameters, RepeatedKeyNamesItsLine) {
  announce("code_delay_s given twice fails on its second line, 42");
  const std::string error = error_of_file("repeated_key.params");
  EXPECT_NE(error.find(":42:"), std::string::npos);
  EXPECT_NE(error.find("code_delay_s"), std::string::npos);
}

TEST(Parameters, UnknownKeyNamesItsLine) {
  announce("an unknown key lag_ns fails on its line, 40");
  const std::string error = error_of_file("unknown_key.params");
  EXPECT_NE(error.find(":40:"), std::string::npos);
  EXPECT_NE(error.find("lag_ns"), std::string::npos);
}

TEST(Parameters, NonNumberNamesItsLine) {
  announce("divider_delay_s = 558ps fails on its line, 42");
  const std::string error = error_of_file("not_number.params");
  EXPECT_NE(error.find(":42:"), std::string::npos);
  EXPECT_NE(error.find("divider_delay_s"), std::string::npos);
}

TEST(Parameters, EmptyAndMissingFilesFail) {
  announce("an empty file, a file of comments and a missing file fail");
  EXPECT_NE(error_of_file("empty.params").find("empty"), std::string::npos);
  EXPECT_NE(error_of("# nothing here\n\n").find("empty"), std::string::npos);
  EXPECT_NE(error_of_file("no_such.params").find("cannot open"), std::string::npos);
}

TEST(Parameters, NonFiniteNumbersFail) {
  announce("nan and inf are not numbers here");
  EXPECT_NE(error_of(replaced("lag_s = 3.8e-9", "lag_s = nan")).find("lag_s"), std::string::npos);
  EXPECT_NE(error_of(replaced("ref_jitter_s = 0.3e-12", "ref_jitter_s = inf")).find("ref_jitter_s"),
            std::string::npos);
  EXPECT_NE(error_of(replaced("dco_point = 0 0 497.121e6", "dco_point = 0 0 -inf")).find(":9:"), std::string::npos);
}

TEST(Parameters, TableShapeIsChecked) {
  announce("a band with one code, one band only, a repeated point and a code of 256 all fail");
  std::string one_code = typed_text();
  for (const char* line : {"dco_point = 63 0 2425.011e6\n", "dco_point = 63 128 2518.563e6\n"})
    one_code.erase(one_code.find(line), std::string(line).size());
  EXPECT_NE(error_of(one_code).find("band 63"), std::string::npos);

  std::string one_band = "corner = x\nndiv = 19\nf_ref_hz = 62.5e6\ndco_point = 4 0 1e9\ndco_point = 4 255 1.1e9\n";
  const std::string tail = typed_text().substr(typed_text().find("prop_step_hz"));
  EXPECT_NE(error_of(one_band + tail).find("two bands"), std::string::npos);

  EXPECT_NE(error_of(replaced("dco_point = 0 128 536.117e6", "dco_point = 0 0 536.117e6")).find("twice"),
            std::string::npos);
  EXPECT_NE(error_of(replaced("dco_point = 0 128 536.117e6", "dco_point = 0 256 536.117e6")).find(":10:"),
            std::string::npos);
}

TEST(Parameters, RangesAreChecked) {
  announce("a duty of 1.2, an ndiv of 12 and a line without '=' fail on their lines");
  EXPECT_NE(error_of(replaced("fb_high_fraction = 0.42", "fb_high_fraction = 1.2")).find("fb_high_fraction"),
            std::string::npos);
  EXPECT_NE(error_of(replaced("ndiv = 19", "ndiv = 12")).find(":5:"), std::string::npos);
  EXPECT_NE(error_of(replaced("ndiv = 19", "ndiv 19")).find(":5:"), std::string::npos);
}
