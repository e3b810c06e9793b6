//------------------------------------------------------------------------------
// test_trim_law.cpp  Trim law arithmetic and fit
//------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "params.h"
#include "trim_law.h"

using namespace criquad;

namespace {

//------------------------------------------------------------------------------
// Synthetic corner
//------------------------------------------------------------------------------
// Bands 3.2% apart from ring_scale x 2.1 GHz, relative gain gain_per_v at
// hold_v falling 18% across the window, filter R and C each scaled by
// sqrt(rc), pump current 0.92 V / R1 x (0.4 + code/16) with 3% slope over the
// window. Curves are given for the bands between 2.9 and 4.2 GHz.
std::string synthetic_corner(const std::string& name, double ring_scale, double gain_per_v, double rc) {
  const double hold = 0.35;
  const double scale = std::sqrt(rc);
  const double r1 = 9.2e3 * scale;
  std::ostringstream text;
  text << "corner " << name << "\nvdd 0.70\ntemp_c 25\nref_hz 250e6\nwindow_v 0.2 0.5\nhold_v " << hold << "\n";
  text << "filter " << r1 << " " << 7.9e-12 * scale << " " << 160e-15 * scale << " " << 25e3 * scale << " "
       << 40e-15 * scale << "\n";
  text << "pfd_reset_s 7.2e-11\npfd_dead_zone_s 0\nlock_window_s 5e-11\ndivider_delay_s 1.5e-10\n"
          "release_delay_s 1.0e-10\nicp_r_v 0.92\n";

  const std::vector<double> pump_v{0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6, 0.65};
  text << "pump_v";
  for (double v : pump_v) text << " " << v;
  text << "\n";
  for (const char* key : {"pump_up", "pump_dn"}) {
    const double sign = std::string(key) == "pump_up" ? -1.0 : 1.0;
    for (int code = 0; code < 16; ++code) {
      text << key << " " << code;
      for (double v : pump_v) text << " " << 0.92 / r1 * (0.4 + code / 16.0) * (1.0 + sign * 0.03 * (v - hold) / 0.15);
      text << "\n";
    }
  }

  const std::vector<double> ring_v{0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5};
  text << "ring_v";
  for (double v : ring_v) text << " " << v;
  text << "\n";
  for (int band = 0; band < 32; ++band) {
    const double hz = 2.1e9 * ring_scale * std::pow(1.032, band);
    text << "ring_hold " << band << " " << hz << "\n";
    if (hz < 2.9e9 || hz > 4.2e9) continue;
    text << "ring_curve " << band;
    for (double v : ring_v)
      text << " " << hz * (1.0 + gain_per_v * (v - hold) - 0.6 * gain_per_v * (v - hold) * (v - hold));
    text << "\n";
  }
  text << "ring_sphi 1.2e3 4.0e9\nring_noise_band 21\npump_noise 1.0e-23 2e5\nref_sphi 1.0e-15\n";
  return text.str();
}

std::vector<Params> synthetic_corners(double gain_factor) {
  return {Params::parse(synthetic_corner("ss", 0.76, 0.45 * gain_factor, 1.44), "synthetic ss"),
          Params::parse(synthetic_corner("tt", 1.00, 0.60 * gain_factor, 1.00), "synthetic tt"),
          Params::parse(synthetic_corner("ff", 1.43, 0.70 * gain_factor, 0.64), "synthetic ff")};
}

//------------------------------------------------------------------------------
// Law arithmetic
//------------------------------------------------------------------------------
void test_shift() {
  const int values[][2] = {{0, 0}, {7, 0}, {8, 1}, {15, 1}, {-1, -1}, {-7, -1}, {-8, -1}, {-9, -2}, {-3968, -496}};
  for (const auto& pair : values)
    check::equal(shift_right_3(pair[0]), pair[1], "shift of " + std::to_string(pair[0]) + " floors");
}

void test_law() {
  TrimLaw law{8, -3, {10, 11, 12, 13, 16}};
  check::equal(trim_code(law, 17, 16), 7, "product -3 floors to -1 (truncation gives 8)");
  law.slope = 3;
  check::equal(trim_code(law, 17, 16), 8, "product 3 floors to 0");

  law = TrimLaw{9, 20, {16, 16, 16, 16, 16}};
  check::equal(trim_code(law, 13, 12), 1, "product -60 floors to -8 (truncation gives 2)");
  law.base = 4;
  check::equal(trim_code(law, 19, 12), 11, "product 60 gives 7");

  // each ratio takes its own offset
  law = TrimLaw{8, 16, {10, 11, 12, 13, 14}};
  for (int n = 12; n <= 16; ++n)
    check::equal(trim_code(law, 12, n), std::clamp(8 + 2 * (12 - (n - 2)), 0, 15), "offset of N " + std::to_string(n));

  // clamps at both ends, from both directions of the product
  check::equal(trim_code(TrimLaw{0, -128, {0, 0, 0, 0, 0}}, 31, 12), 0, "large negative product clamps at 0");
  check::equal(trim_code(TrimLaw{0, 127, {31, 31, 31, 31, 31}}, 0, 12), 0, "negative distance clamps at 0");
  check::equal(trim_code(TrimLaw{15, 127, {0, 0, 0, 0, 0}}, 31, 12), 15, "large positive product clamps at 15");
  check::equal(trim_code(TrimLaw{15, -128, {31, 31, 31, 31, 31}}, 0, 12), 15,
               "negative slope and distance clamp at 15");
  check::equal(trim_code(TrimLaw{2, -8, {16, 16, 16, 16, 16}}, 19, 14), 0, "small sum below 0 clamps");
  check::equal(trim_code(TrimLaw{14, 8, {16, 16, 16, 16, 16}}, 18, 14), 15, "small sum above 15 clamps");
}

void test_refused() {
  const TrimLaw law;
  check::throws<TrimError>([&] { trim_code(law, 10, 11); }, "N 11 refused");
  check::throws<TrimError>([&] { trim_code(law, 10, 17); }, "N 17 refused");
  check::throws<TrimError>([&] { trim_code(law, 32, 12); }, "band 32 refused");
  check::throws<TrimError>([&] { trim_code(law, -1, 12); }, "band -1 refused");
  check::throws<TrimError>([&] { trim_code(TrimLaw{16, 0, {}}, 10, 12); }, "base 16 refused");
  check::throws<TrimError>([&] { trim_code(TrimLaw{8, 128, {}}, 10, 12); }, "slope 128 refused");
  check::throws<TrimError>([&] { trim_code(TrimLaw{8, -129, {}}, 10, 12); }, "slope -129 refused");
  check::throws<TrimError>([&] { trim_code(TrimLaw{8, 0, {16, 16, 32, 16, 16}}, 10, 12); }, "offset 32 refused");
  check::throws<TrimError>([] { fit_trim_law({}); }, "fit without corners refused");

  Params garbled = synthetic_corners(1.0)[1];
  std::swap(garbled.ring_hold[20], garbled.ring_hold[21]);
  check::throws<TrimError>([&] { selectable_bands(garbled, 16); }, "ring_hold out of order refused");
}

//------------------------------------------------------------------------------
// Loop points
//------------------------------------------------------------------------------
void test_points() {
  const Params tt = synthetic_corners(1.0)[1];

  // 4 GHz is 2.1 GHz x 1.032^20.45
  const std::vector<int> bands = selectable_bands(tt, 16);
  check::expect(bands == std::vector<int>({20, 21}), "N 16 brackets bands 20 and 21 at tt");
  Params slow = tt;
  for (double& hz : slow.ring_hold) hz *= 2.0;
  check::expect(selectable_bands(slow, 12) == std::vector<int>({0}), "target below band 0 selects band 0 alone");

  const std::vector<LoopPoint> points = window_points(tt, 20, 16, 8);
  check::equal(int(points.size()), 6, "six ring_v segments inside the window");
  const double icp = 0.5 * (tt.icp_up(8, 0.225) + tt.icp_dn(8, 0.225));
  check::expect(std::fabs(points[0].icp_a / icp - 1.0) < 1e-12, "pump current is the mean of up and dn at the segment");
  check::expect(std::fabs(points[0].delay_s - 2.15e-9) < 1e-15, "delay is half a reference period plus the divider");
  check::expect(points.front().kvco_hz_per_v > points.back().kvco_hz_per_v, "local gain falls across the window");

  const BandMargin margin = band_margin(tt, 20, 16, 8);
  check::expect(margin.bw_max_hz > 1.1 * margin.bw_min_hz, "window gain spread widens the bandwidth range");
}

//------------------------------------------------------------------------------
// Fit
//------------------------------------------------------------------------------
void test_fit() {
  const TrimLimits limits;
  const std::vector<Params> corners = synthetic_corners(1.0);
  const TrimFit fit = fit_trim_law(corners, limits);
  std::printf("fit: base %d slope %d offsets %d %d %d %d %d, distance %.4f\n", fit.law.base, fit.law.slope,
              fit.law.offsets[0], fit.law.offsets[1], fit.law.offsets[2], fit.law.offsets[3], fit.law.offsets[4],
              fit.distance);
  check::expect(fit.meets, "synthetic corners meet 8 to 16 MHz and 50 deg");
  check::equal(int(fit.points.size()), 29, "every corner, ratio and selectable band is a point");

  // the fit's figures are those of the law applied afresh
  double worst = 1e9;
  bool inside = true;
  for (const Params& params : corners)
    for (const BandMargin& point : band_margins(params, fit.law)) {
      worst = std::min(worst, limit_distance(point, limits));
      inside = inside && point.bw_min_hz >= 8e6 && point.bw_max_hz <= 16e6 && point.pm_min_deg >= 50.0;
    }
  check::expect(std::fabs(worst - fit.distance) < 1e-12, "fit distance equals the law applied afresh");
  check::expect(inside, "every point inside the limits");

  double placeholder = 1e9;
  for (const Params& params : corners)
    for (const BandMargin& point : band_margins(params, TrimLaw())) placeholder = std::min(placeholder, limit_distance(point, limits));
  check::expect(placeholder < fit.distance, "fit beats the placeholder law");

  // a ring three times too steep can't be trimmed into the limits
  const TrimFit steep = fit_trim_law(synthetic_corners(3.0), limits);
  check::expect(!steep.meets && steep.distance < 0.0, "three times the gain is reported as unmet");
}

void test_distance() {
  const TrimLimits limits;
  const BandMargin centred{"tt", 16, 20, 8, 10e6, 12e6, 60.0};
  check::expect(std::fabs(limit_distance(centred, limits) - std::log(1.2)) < 1e-12, "distance from 60 deg is log 1.2");
  const BandMargin low{"tt", 16, 20, 8, 7e6, 12e6, 60.0};
  check::expect(std::fabs(limit_distance(low, limits) - std::log(7.0 / 8.0)) < 1e-12, "7 MHz is below the limit");
  const BandMargin high{"tt", 16, 20, 8, 10e6, 18e6, 60.0};
  check::expect(std::fabs(limit_distance(high, limits) - std::log(16.0 / 18.0)) < 1e-12, "18 MHz is above the limit");
}

}  // namespace

int main() {
  check::run("shift", test_shift);
  check::run("law", test_law);
  check::run("refused", test_refused);
  check::run("points", test_points);
  check::run("distance", test_distance);
  check::run("fit", test_fit);
  return check::finish();
}
