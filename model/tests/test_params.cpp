//------------------------------------------------------------------------------
// test_params.cpp  Parameter reader and interpolation tests
//------------------------------------------------------------------------------
#include <fstream>
#include <sstream>
#include <string>

#include "check.h"
#include "params.h"

using criquad::ParamError;
using criquad::Params;

namespace {

const char* kGoodFile = "tests/cases/model_params_good.txt";

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Replaces the first line starting with key by line (or drops it when empty)
std::string with_line(const std::string& text, const std::string& key, const std::string& line) {
  std::istringstream in(text);
  std::ostringstream out;
  std::string raw;
  bool done = false;
  while (std::getline(in, raw)) {
    if (!done && raw.rfind(key + " ", 0) == 0) {
      done = true;
      if (!line.empty()) out << line << "\n";
      continue;
    }
    out << raw << "\n";
  }
  return out.str();
}

// Small file with exact numbers: two measured bands of unequal relative gain
std::string synthetic() {
  std::ostringstream s;
  s << "corner tt\nvdd 0.7\ntemp_c 25\nref_hz 250e6\nwindow_v 0.2 0.5\nhold_v 0.3\n"
    << "filter 9200 7.9e-12 1.6e-13 25000 4.0e-14\npfd_reset_s 7e-11\npfd_dead_zone_s 0\n"
    << "lock_window_s 5e-11\ndivider_delay_s 1.5e-10\nrelease_delay_s 1e-10\n"
    << "pump_v 0.1 0.3 0.5   # comment after values\n";
  for (int code = 0; code < 16; ++code) {
    s << "pump_up " << code << " " << 10e-6 * (code + 1) << " " << 30e-6 * (code + 1) << " " << 20e-6 * (code + 1) << "\n";
    s << "pump_dn " << code << " " << 25e-6 << " " << 5e-6 << " " << 15e-6 << "\n";
  }
  s << "icp_r_v 0.92\n";
  for (int band = 0; band < 32; ++band) s << "ring_hold " << band << " " << 1e9 * (band + 1) << "\n";
  s << "ring_v 0.2 0.3 0.5\n";
  // band 4: 5 GHz at hold, +10% at 0.5, -4% at 0.2; band 9: 10 GHz at hold, +30%, -2%
  s << "ring_curve 4 4.8e9 5e9 5.5e9\n";
  s << "ring_curve 9 9.8e9 10e9 13e9\n";
  s << "ring_sphi 1.2e3 4e9\nring_noise_band 4\npump_noise 1e-23 2e5\nref_sphi 1e-15\n";
  return s.str();
}

}  // namespace

int main() {
  check::run("good file", [] {
    const Params p = Params::read(kGoodFile);
    check::expect(p.corner == "tt", "corner");
    check::near(p.ref_hz, 250e6, 0, "ref_hz");
    check::near(p.window_lo, 0.2, 0, "window low");
    check::near(p.window_hi, 0.5, 0, "window high");
    check::near(p.filter.r1, 9200, 0, "R1");
    check::near(p.filter.c3, 4.0e-14, 0, "C3");
    check::expect(p.pump_up.size() == 16 && p.pump_dn.size() == 16, "16 pump codes");
    check::expect(p.pump_up[15].size() == p.pump_v.size(), "pump points");
    check::expect(p.ring_curve.size() == 13 && p.has_curve(10) && p.has_curve(22) && !p.has_curve(9), "curve bands");
    check::near(p.ring_sphi_b, 2.5e9, 0, "ring_sphi B");
    check::near(p.pump_noise_corner_hz, 2e5, 0, "pump flicker corner");
  });

  const std::string good = read_text(kGoodFile);
  check::expect(!good.empty(), "good file text");

  check::run("faulty files", [&] {
    check::throws<ParamError>([&] { Params::parse(with_line(good, "hold_v", ""), "case"); },
                              "missing key 'hold_v'", "missing key");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "filter", "filter 9200 7.9e-12 1.6e-13 25k 4.0e-14"), "case"); },
                              "'25k' is not a number", "garbled number");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "filter", "filter 9200 7.9e-12 1.6e-13 25000"), "case"); },
                              "expected 5 numbers, found 4", "wrong count");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "ring_curve 12", "ring_curve 12 3e9 3.1e9"), "case"); },
                              "expected 8 numbers", "short ring curve");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "pump_dn  7", ""), "case"); },
                              "pump_dn has no line for code 7", "missing pump code");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "ring_hold 31", ""), "case"); },
                              "ring_hold has no line for band 31", "missing band");
    check::throws<ParamError>([&] { Params::parse(good + "vdd 0.7\n", "case"); }, "given more than once", "duplicate key");
    check::throws<ParamError>([&] { Params::parse(good + "vdd_typo 0.7\n", "case"); }, "unknown key", "unknown key");
    check::throws<ParamError>([&] { Params::parse(with_line(good, "ring_noise_band", "ring_noise_band 2.5"), "case"); },
                              "not an integer", "fractional band");
    check::throws<ParamError>([] { Params::read("tests/cases/no_such_params.txt"); }, "cannot open", "missing file");
  });

  check::run("step file", [&] {
    std::string step = good;
    for (const char* key : {"ring_sphi", "ring_noise_band", "pump_noise", "ref_sphi", "icp_r_v"})
      step = with_line(step, key, "");
    for (int band = 0; band < 32; ++band) step = with_line(step, "ring_hold", "");
    const Params p = Params::parse(step, "step", criquad::ParamUse::kStep);
    check::relative(p.ring_hz(16, 0.35), 3.45172e9, 1e-4, "curve band in a step file");
    check::throws<ParamError>([&] { p.ring_hz(3, 0.35); }, "no ring_hold", "unmeasured band in a step file");
    check::throws<ParamError>([&] { Params::parse(step, "step"); }, "missing key 'icp_r_v'", "step file in cold-start use");
    check::throws<ParamError>([&] { Params::parse(with_line(step, "pump_v", ""), "step", criquad::ParamUse::kStep); },
                              "missing key 'pump_v'", "step file without pump_v");
  });

  check::run("interpolation", [] {
    const std::vector<double> xs{0.0, 1.0, 2.0};
    const std::vector<double> rising{1.0, 3.0, 4.0};
    const std::vector<double> falling{4.0, 3.0, 1.0};
    check::near(criquad::interpolate_clamped(xs, rising, 0.5), 2.0, 1e-15, "rising mid first");
    check::near(criquad::interpolate_clamped(xs, rising, 1.5), 3.5, 1e-15, "rising mid second");
    check::near(criquad::interpolate_clamped(xs, falling, 0.5), 3.5, 1e-15, "falling mid first");
    check::near(criquad::interpolate_clamped(xs, falling, 1.5), 2.0, 1e-15, "falling mid second");
    check::near(criquad::interpolate_clamped(xs, rising, -1.0), 1.0, 0, "rising clamped low");
    check::near(criquad::interpolate_clamped(xs, falling, 3.0), 1.0, 0, "falling clamped high");
    check::near(criquad::interpolate_extended(xs, rising, -1.0), -1.0, 1e-15, "rising extended low");
    check::near(criquad::interpolate_extended(xs, rising, 3.0), 5.0, 1e-15, "rising extended high");
    check::near(criquad::interpolate_extended(xs, falling, 3.0), -1.0, 1e-15, "falling extended high");
    check::near(criquad::segment_slope(xs, falling, 1.5), -2.0, 1e-15, "falling slope");
  });

  check::run("pump current signs", [] {
    // pump_v 0.1 0.3 0.5 against the window 0.2 to 0.5: only the first point lies beyond it
    const std::string text = synthetic();
    const std::string line = "pump_dn 3 2.5e-05 5e-06 1.5e-05";
    check::expect(text.find(line) != std::string::npos, "synthetic dn line of code 3");
    std::string below = text;
    below.replace(below.find(line), line.size(), "pump_dn 3 -2.5e-05 5e-06 1.5e-05");
    const Params p = Params::parse(below, "below");
    check::relative(p.icp_dn(3, 0.1), -25e-6, 1e-12, "negative dn below the window");
    std::string inside = text;
    inside.replace(inside.find(line), line.size(), "pump_dn 3 2.5e-05 -5e-06 1.5e-05");
    check::throws<ParamError>([&] { Params::parse(inside, "inside"); }, "inside the window must not be negative",
                              "negative dn inside the window");
  });

  check::run("pump and ring laws", [] {
    const Params p = Params::parse(synthetic(), "synthetic");
    // up rises then falls, dn falls then rises
    check::relative(p.icp_up(3, 0.2), 80e-6, 1e-12, "up rising segment");
    check::relative(p.icp_up(3, 0.4), 100e-6, 1e-12, "up falling segment");
    check::relative(p.icp_up(3, 0.0), 40e-6, 1e-12, "up clamped low");
    check::relative(p.icp_up(3, 0.7), 80e-6, 1e-12, "up clamped high");
    check::relative(p.icp_dn(3, 0.2), 15e-6, 1e-12, "dn falling segment");
    check::relative(p.icp_dn(3, 0.4), 10e-6, 1e-12, "dn rising segment");
    check::relative(p.icp_dn(3, 0.6), 15e-6, 1e-12, "dn clamped high");
    check::throws<ParamError>([&] { p.icp_up(16, 0.3); }, "out of range", "pump code range");

    check::relative(p.ring_hz(4, 0.4), 5.25e9, 1e-12, "curve inside");
    check::relative(p.ring_hz(4, 0.1), 4.6e9, 1e-12, "curve extended low");
    check::relative(p.ring_hz(9, 0.6), 14.5e9, 1e-12, "curve extended high");
    check::relative(p.ring_gain(9, 0.45), 15e9, 1e-12, "curve gain");
    check::relative(p.ring_gain_min(4), 2e9, 1e-12, "lowest gain band 4");
    check::relative(p.ring_gain_max(4), 2.5e9, 1e-12, "highest gain band 4");
    check::relative(p.ring_gain_min(9), 2e9, 1e-12, "lowest gain band 9");
    check::relative(p.ring_gain_max(9), 15e9, 1e-12, "highest gain band 9");
    check::near(p.ring_vctrl_at(9, 11.5e9), 0.4, 1e-12, "vctrl at a frequency");
    check::throws<ParamError>([&] { p.ring_vctrl_at(9, 14e9); }, "does not reach", "frequency outside the window");

    // unmeasured band 0: hold 1 GHz times the mean shape (1.05 and 1.15 at 0.5 V, 0.96 and 0.98 at 0.2 V)
    check::relative(p.ring_hz(0, 0.3), 1e9, 1e-12, "hold frequency");
    check::relative(p.ring_hz(0, 0.5), 1.2e9, 1e-12, "mean relative gain high");
    check::relative(p.ring_hz(0, 0.2), 0.97e9, 1e-12, "mean relative gain low");
    check::relative(p.ring_gain(0, 0.4), 1e9, 1e-12, "unmeasured band gain");
  });

  return check::finish();
}
