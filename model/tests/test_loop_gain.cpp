//------------------------------------------------------------------------------
// test_loop_gain.cpp  Open-loop margin and closed-loop transfers
//------------------------------------------------------------------------------
#include <cmath>
#include <complex>
#include <cstdio>
#include <string>
#include <vector>

#include "check.h"
#include "loop_gain.h"

using namespace criquad;

namespace {

constexpr double kPi = 3.14159265358979323846;
double degrees(double radians) { return radians * 180.0 / kPi; }

// Phase margin of a loop whose filter poles do not interact: the zero R1 C1,
// the pole of R1 with C1 in series with C2, the R3 C3 pole and a pure delay
double closed_form_margin_deg(const LoopPoint& point, double f_hz) {
  const LoopFilter& filter = point.filter;
  const double omega = 2.0 * kPi * f_hz;
  const double pole_tau = filter.r1 * filter.c1 * filter.c2 / (filter.c1 + filter.c2);
  return degrees(std::atan(omega * filter.r1 * filter.c1) - std::atan(omega * pole_tau) -
                 std::atan(omega * filter.r3 * filter.c3) - omega * point.delay_s);
}

LoopPoint plan_point() {
  LoopPoint point{100e-6, 1.2e9, 16, 0.5 / 250e6 + 150e-12, 250e6, {9.2e3, 7.9e-12, 160e-15, 25e3, 40e-15}};
  return point;
}

//------------------------------------------------------------------------------
// Old filter of the first cut
//------------------------------------------------------------------------------
// Only the ratios of the first cut are known, so its values are rebuilt: the
// design crossover fc0 = icp R1 kvco / (2 pi N) is 11 MHz at 100 uA, 1.2 GHz/V
// and N = 16, the zero is at fc0/4, C2 = C1/15 puts the pole at 4 fc0, the
// R3 C3 pole is at 5 fc0 with C3 = C2/50 so that it hardly loads cp_out, and
// the sampling delay is half of the 4 ns reference period. The extra pole and
// the delay pull the crossover down to 10.2 MHz.
void test_old_filter() {
  const double icp = 100e-6, kvco = 1.2e9, design_hz = 11e6;
  const int n = 16;
  const double r1 = 2.0 * kPi * n * design_hz / (icp * kvco);
  const double c1 = 4.0 / (2.0 * kPi * r1 * design_hz);
  const double c2 = c1 / 15.0;
  const double c3 = c2 / 50.0;
  const double r3 = 1.0 / (2.0 * kPi * 5.0 * design_hz * c3);
  const LoopPoint point{icp, kvco, n, 0.5 / 250e6, 250e6, {r1, c1, c2, r3, c3}};

  const Margin margin = open_loop_margin(point);
  std::printf("old filter: R1 %.1f ohm, C1 %.4g F, C2 %.4g F, R3 %.4g ohm, C3 %.4g F\n", r1, c1, c2, r3, c3);
  std::printf("old filter: fc %.3f MHz, pm %.2f deg\n", margin.bandwidth_hz / 1e6, margin.phase_margin_deg);
  check::near(margin.bandwidth_hz / 1e6, 10.2, 0.1, "old filter bandwidth (MHz)");
  check::near(margin.phase_margin_deg, 43.8, 0.2, "old filter phase margin (deg)");
  check::near(margin.phase_margin_deg, closed_form_margin_deg(point, margin.bandwidth_hz), 0.5,
              "old filter margin against the closed form (deg)");
  check::expect(std::fabs(std::abs(open_loop_gain(point, margin.bandwidth_hz)) - 1.0) < 1e-9,
                "|G| is 1 at the crossover");
}

//------------------------------------------------------------------------------
// Second-order loop
//------------------------------------------------------------------------------
// G = K (1 + s tau) / s^2 with K = icp kvco / (N C1) and tau = R1 C1, so
// |G| = 1 at w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2 and PM = atan(w tau)
void test_second_order() {
  const LoopPoint point{80e-6, 1.5e9, 12, 0.0, 250e6, {6e3, 10e-12, 0.0, 0.0, 0.0}};
  const double gain = point.icp_a * point.kvco_hz_per_v / (point.n * point.filter.c1);
  const double tau = point.filter.r1 * point.filter.c1;
  const double omega_squared =
      (gain * gain * tau * tau + std::sqrt(std::pow(gain * tau, 4) + 4.0 * gain * gain)) / 2.0;
  const double fc = std::sqrt(omega_squared) / (2.0 * kPi);
  const double pm = degrees(std::atan(std::sqrt(omega_squared) * tau));

  const Margin margin = open_loop_margin(point);
  check::near(margin.bandwidth_hz / fc, 1.0, 1e-9, "second-order bandwidth against closed form (ratio)");
  check::near(margin.phase_margin_deg, pm, 1e-6, "second-order phase margin against closed form (deg)");
  for (double f : {1e5, 3e6, 4e7}) {
    check::near(open_loop_phase_deg(point, f), -180.0 + degrees(std::atan(2.0 * kPi * f * tau)), 1e-9,
                "second-order phase at " + std::to_string(int(f)) + " Hz (deg)");
  }

  // R1 noise reaches vctrl undivided when no current flows
  check::near(std::abs(r1_noise_to_vctrl(point.filter, 2e6)), 1.0, 1e-12, "R1 noise to vctrl without C2 and R3");
}

//------------------------------------------------------------------------------
// Filter of the plan
//------------------------------------------------------------------------------
void test_plan_filter() {
  const LoopPoint point = plan_point();
  const Margin margin = open_loop_margin(point);
  std::printf("plan filter: fc %.3f MHz, pm %.2f deg (delay %.0f ps)\n", margin.bandwidth_hz / 1e6,
              margin.phase_margin_deg, point.delay_s * 1e12);
  check::expect(margin.bandwidth_hz > 10e6 && margin.bandwidth_hz < 12e6, "plan filter bandwidth near 11 MHz");
  check::expect(margin.phase_margin_deg >= 57.0 && margin.phase_margin_deg <= 64.0, "plan filter margin 57 to 64 deg");
  check::near(margin.phase_margin_deg, closed_form_margin_deg(point, margin.bandwidth_hz), 1.5,
              "plan filter margin against the closed form (deg)");
}

//------------------------------------------------------------------------------
// Signs
//------------------------------------------------------------------------------
void test_signs() {
  LoopPoint point = plan_point();
  const Margin base = open_loop_margin(point);

  LoopPoint doubled = point;
  doubled.icp_a *= 2.0;
  const Margin stronger = open_loop_margin(doubled);
  check::expect(stronger.bandwidth_hz > 1.3 * base.bandwidth_hz && stronger.bandwidth_hz < 2.5 * base.bandwidth_hz,
                "doubling icp raises the bandwidth 1.3 to 2.5 times");

  LoopPoint undelayed = point;
  undelayed.delay_s = 0.0;
  const Margin prompt = open_loop_margin(undelayed);
  const double delay_loss = 360.0 * base.bandwidth_hz * point.delay_s;
  check::expect(prompt.phase_margin_deg > base.phase_margin_deg, "a delay lowers the phase margin");
  check::near(prompt.phase_margin_deg - base.phase_margin_deg, delay_loss, 1e-6, "delay costs 360 f T degrees");
  check::near(prompt.bandwidth_hz, base.bandwidth_hz, 1e-3, "a delay leaves the bandwidth");
}

//------------------------------------------------------------------------------
// Worst of a list
//------------------------------------------------------------------------------
void test_spread() {
  std::vector<Margin> margins{{10.8e6, 60.0}, {8.1e6, 55.0}, {14.2e6, 58.0}, {9.0e6, 61.0}};
  MarginSpread spread = margin_spread(margins);
  check::expect(spread.bw_min_hz == 8.1e6 && spread.bw_min_index == 1, "lowest bandwidth picked");
  check::expect(spread.bw_max_hz == 14.2e6 && spread.bw_max_index == 2, "highest bandwidth picked");
  check::expect(spread.pm_min_deg == 55.0 && spread.pm_min_index == 1, "lowest margin picked");

  std::vector<Margin> reversed(margins.rbegin(), margins.rend());
  spread = margin_spread(reversed);
  check::expect(spread.bw_min_hz == 8.1e6 && spread.bw_min_index == 2, "lowest bandwidth picked, reversed");
  check::expect(spread.bw_max_hz == 14.2e6 && spread.bw_max_index == 1, "highest bandwidth picked, reversed");
  check::expect(spread.pm_min_deg == 55.0 && spread.pm_min_index == 2, "lowest margin picked, reversed");

  check::throws<LoopError>([] { margin_spread({}); }, "empty list refused");
}

//------------------------------------------------------------------------------
// Closed-loop transfers
//------------------------------------------------------------------------------
void test_transfers() {
  const LoopPoint point = plan_point();
  const LoopFilter& filter = point.filter;

  check::near(std::abs(ref_to_output(point, 1e4)), point.n, 1e-3 * point.n, "reference gain N well inside the loop");
  check::expect(std::abs(ref_to_output(point, 1e9)) < 0.05, "reference rejected far outside the loop");
  check::expect(std::abs(ring_to_output(point, 1e4)) < 1e-3, "ring suppressed well inside the loop");
  check::near(std::abs(ring_to_output(point, 1e9)), 1.0, 0.02, "ring passes far outside the loop");

  // inside the loop the pump noise is cancelled by the pump itself: 2 pi N / icp
  const double pump_low = 2.0 * kPi * point.n / point.icp_a;
  check::near(std::abs(pump_to_output(point, 1e4)) / pump_low, 1.0, 1e-3, "pump noise gain 2 pi N / icp at low f");

  // at low frequency R3 noise divides across C3 and the cp_out capacitance
  const double divider = (filter.c1 + filter.c2) / (filter.c1 + filter.c2 + filter.c3);
  check::near(std::abs(r3_noise_to_vctrl(filter, 1e3)), divider, 1e-6, "R3 noise divider at low f");

  // between the zero and the poles R1 noise reaches vctrl divided by C1 and C2 alone
  const double f_mid = 1.0 / (2.0 * kPi * std::sqrt(filter.r1 * filter.c1 * filter.r1 * filter.c2));
  const double r1_mid = std::abs(r1_noise_to_vctrl(filter, f_mid));
  check::expect(r1_mid > 0.5 && r1_mid < 1.0, "R1 noise to vctrl between the zero and the pole");

  // far above the loop the output phase of a vctrl disturbance is kvco / f
  const double f_high = 1e9;
  const double expected = point.kvco_hz_per_v / f_high * std::abs(r3_noise_to_vctrl(filter, f_high));
  check::near(std::abs(r3_to_output(point, f_high)) / expected, 1.0, 0.02,
              "R3 noise to phase is kvco/f above the loop");
}

//------------------------------------------------------------------------------
// Refused points
//------------------------------------------------------------------------------
void test_refused() {
  LoopPoint point = plan_point();
  const auto analyse = [&] { open_loop_margin(point); };
  point.icp_a = 0.0;
  check::throws<LoopError>(analyse, "zero pump current refused");
  point = plan_point();
  point.filter.c1 = -1e-12;
  check::throws<LoopError>(analyse, "negative C1 refused");
  point = plan_point();
  point.kvco_hz_per_v = std::nan("");
  check::throws<LoopError>(analyse, "not-a-number gain refused");
  point = plan_point();
  point.icp_a = 1e-30;
  check::throws<LoopError>(analyse, "a loop gain that never reaches 1 refused");
}

}  // namespace

int main() {
  check::run("old filter", test_old_filter);
  check::run("second order", test_second_order);
  check::run("plan filter", test_plan_filter);
  check::run("signs", test_signs);
  check::run("spread", test_spread);
  check::run("transfers", test_transfers);
  check::run("refused", test_refused);
  return check::finish();
}
