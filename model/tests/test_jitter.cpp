//------------------------------------------------------------------------------
// test_jitter.cpp  Phase-noise integration and loop jitter estimate
//------------------------------------------------------------------------------
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <stdlib.h>
#include <unistd.h>

#include "check.h"
#include "jitter.h"

using namespace criquad;

namespace {

constexpr double kPi = 3.14159265358979323846;
LoopPoint plan_point() {
  return LoopPoint{100e-6, 1.2e9, 16, 0.5 / 250e6 + 150e-12, 250e6, {9.2e3, 7.9e-12, 160e-15, 25e3, 40e-15}};
}

// L(1 MHz) of -79 dBc/Hz with a flicker corner near 200 kHz, and the pump of
// the parameter file at a 72 ps reset pulse
NoiseSources plan_sources() {
  const double a = sphi_from_ssb_dbc(-79.0) * 1e12;
  return NoiseSources{a, a * 2e5, 1.0e-23, 2e5, pump_duty(72e-12, 250e6), 25.0, 1.0e-15};
}

//------------------------------------------------------------------------------
// Synthetic profiles
//------------------------------------------------------------------------------
void test_profiles() {
  const double f1 = 1e6, f2 = 100e6;

  // a/f^2: integral a (1/f1 - 1/f2)
  const double a = 1e3;
  const double free_running = integrate_sphi([&](double f) { return a / (f * f); }, f1, f2);
  check::relative(free_running, a * (1.0 / f1 - 1.0 / f2), 1e-9, "a/f^2 from 1 to 100 MHz (rad^2)");

  // a/f^2 times |f/(f + j fc)|^2 is a/(f^2 + fc^2), whose integral is
  // (a/fc) (atan(f2/fc) - atan(f1/fc))
  const double corner = 10e6;
  const double shaped = integrate_sphi(
      [&](double f) {
        const double high_pass = std::norm(std::complex<double>(f, 0.0) / std::complex<double>(f, corner));
        return a / (f * f) * high_pass;
      },
      f1, f2);
  check::relative(shaped, a / corner * (std::atan(f2 / corner) - std::atan(f1 / corner)), 1e-5,
                  "a/f^2 through a first-order high-pass at 10 MHz (rad^2)");

  const double floor = 3e-14;
  check::relative(integrate_sphi([&](double) { return floor; }, f1, f2), floor * (f2 - f1), 1e-12,
                  "flat profile (rad^2)");

  // zero on part of the band
  const double gated = integrate_sphi([&](double f) { return f < 10e6 ? 0.0 : floor; }, f1, f2, 1000);
  check::relative(gated, floor * (f2 - 10e6), 1e-2, "profile that is zero below 10 MHz (rad^2)");

  check::relative(rms_jitter_s(free_running, 4e9), std::sqrt(a * (1.0 / f1 - 1.0 / f2)) / (2.0 * kPi * 4e9), 1e-12,
                  "rms jitter of the a/f^2 profile at 4 GHz (s)");
}

//------------------------------------------------------------------------------
// Single-sideband convention
//------------------------------------------------------------------------------
// -79 dBc/Hz at 1 MHz is S_phi = 2 x 10^-7.9 rad^2/Hz, so the open a/f^2
// ring integrated from 1 to 100 MHz at 4 GHz gives 6.28 ps (4.44 ps if L were
// integrated in place of S_phi)
void test_sideband() {
  check::relative(sphi_from_ssb_dbc(-79.0), 2.0 * std::pow(10.0, -7.9), 1e-12, "S_phi of -79 dBc/Hz");
  check::near(ssb_dbc_from_sphi(sphi_from_ssb_dbc(-79.0)), -79.0, 79.0 * 1e-12, "dBc/Hz round trip");
  check::relative(ssb_from_sphi(2e-8), 1e-8, 1e-12, "L is half of S_phi");

  const double a = sphi_from_ssb_dbc(-79.0) * 1e12;
  const double rj = rms_jitter_s(integrate_sphi([&](double f) { return a / (f * f); }, 1e6, 100e6), 4e9);
  std::printf("ring at -79 dBc/Hz, open loop, 1 to 100 MHz: %.4f ps\n", rj * 1e12);
  check::relative(rj, 6.2816e-12, 1e-3, "open ring jitter at -79 dBc/Hz (s)");
}

//------------------------------------------------------------------------------
// Refused input
//------------------------------------------------------------------------------
void test_refused() {
  check::throws<JitterError>([] { integrate_sphi([](double) { return 1.0; }, 1e6, 1e6); }, "empty band refused");
  check::throws<JitterError>([] { integrate_sphi([](double) { return 1.0; }, 0.0, 1e6); }, "zero lower edge refused");
  check::throws<JitterError>([] { integrate_sphi([](double f) { return f > 5e6 ? -1e-12 : 1e-12; }, 1e6, 1e7); },
                             "negative density refused");
  check::throws<JitterError>([] { integrate_sphi([](double) { return std::nan(""); }, 1e6, 1e7); },
                             "not-a-number refused");
  check::throws<JitterError>([] { rms_jitter_s(1e-4, 0.0); }, "zero carrier refused");
  check::throws<JitterError>([] { pump_duty(5e-9, 250e6); }, "pump duty above 1 refused");

  NoiseSources sources = plan_sources();
  sources.ref_sphi = -1e-15;
  check::throws<JitterError>([&] { estimate_jitter(plan_point(), sources); }, "negative reference floor refused");
  check::throws<JitterError>([&] { write_sphi_csv("/nonexistent/folder/sphi.csv", plan_point(), plan_sources()); },
                             "unwritable CSV refused");
}

//------------------------------------------------------------------------------
// Loop estimate
//------------------------------------------------------------------------------
void test_loop() {
  const LoopPoint point = plan_point();
  const NoiseSources sources = plan_sources();
  const JitterEstimate estimate = estimate_jitter(point, sources);
  std::printf("plan loop: rj %.3f ps, ring %.1f%%, pump %.1f%%, filter %.1f%%, ref %.1f%%\n", estimate.rj_s * 1e12,
              100 * estimate.share_ring, 100 * estimate.share_pump, 100 * estimate.share_filter,
              100 * estimate.share_ref);
  const double shares = estimate.share_ring + estimate.share_pump + estimate.share_filter + estimate.share_ref;
  check::expect(std::fabs(shares - 1.0) < 1e-12, "shares sum to 100%");
  check::expect(estimate.share_ring > estimate.share_pump && estimate.share_ring > 0.5, "ring dominates the plan loop");
  check::relative(estimate.carrier_hz, 4e9, 1e-12, "carrier is N times the reference (Hz)");

  // the loop lowers the ring's own jitter
  const double open = rms_jitter_s(
      integrate_sphi([&](double f) { return sources.ring_sphi_a / (f * f) + sources.ring_sphi_b / (f * f * f); },
                     1e6, 100e6),
      4e9);
  check::expect(estimate.rj_s < open, "closed loop below the open ring");
}

// With the loop gain near zero the ring passes unchanged:
// a (1/f1 - 1/f2) + (b/2) (1/f1^2 - 1/f2^2). The filter resistors stay noisy,
// so the ring part is taken from its share.
void test_open_ring() {
  LoopPoint point = plan_point();
  point.icp_a = 1e-18;
  NoiseSources sources{1.5e3, 3e8, 0.0, 0.0, 0.0, 25.0, 0.0};
  const double f1 = 1e6, f2 = 100e6;
  const double expected =
      sources.ring_sphi_a * (1 / f1 - 1 / f2) + sources.ring_sphi_b / 2 * (1 / (f1 * f1) - 1 / (f2 * f2));
  const JitterEstimate estimate = estimate_jitter(point, sources, f1, f2);
  check::relative(estimate.variance_rad2 * estimate.share_ring, expected, 1e-6,
                  "ring through a zero loop equals the open ring (rad^2)");

  point.filter.r1 = 0.0;
  point.filter.r3 = 0.0;
  check::relative(estimate_jitter(point, sources, f1, f2).share_ring, 1.0, 1e-12, "ring share with silent resistors");
}

// A loop far wider than the band passes N^2 times the reference floor and
// cancels the pump noise to 2 pi N / icp
void test_wide_loop() {
  LoopPoint point{1e4, 1.2e9, 16, 0.0, 250e6, {9.2e3, 7.9e-12, 160e-15, 0.0, 0.0}};
  const double f1 = 1e6, f2 = 100e6;

  NoiseSources reference{0.0, 0.0, 0.0, 0.0, 0.0, 25.0, 1e-15};
  JitterEstimate estimate = estimate_jitter(point, reference, f1, f2);
  check::relative(estimate.variance_rad2 * estimate.share_ref, 256.0 * 1e-15 * (f2 - f1), 1e-3,
                  "reference through a wide loop is N^2 times its floor (rad^2)");

  NoiseSources pump{0.0, 0.0, 1e-23, 0.0, 0.018, 25.0, 0.0};
  const double pump_gain = 2.0 * kPi * point.n / point.icp_a;
  estimate = estimate_jitter(point, pump, f1, f2);
  check::relative(estimate.variance_rad2 * estimate.share_pump, 0.018 * 1e-23 * pump_gain * pump_gain * (f2 - f1), 1e-3,
                  "pump noise through a wide loop, duty 1.8% (rad^2)");

  // R1 noise then reaches the output as N Y1 v / (icp/2pi), with Y1 the
  // admittance of R1 and C1 in series, so its integral is
  // (4kT/R1) (2 pi N/icp)^2 ((f2 - f1) - fz (atan(f2/fz) - atan(f1/fz)))
  const double four_kt = 4.0 * 1.380649e-23 * 298.15;
  const double zero_hz = 1.0 / (2.0 * kPi * point.filter.r1 * point.filter.c1);
  const double r1_expected = four_kt / point.filter.r1 * pump_gain * pump_gain *
                             ((f2 - f1) - zero_hz * (std::atan(f2 / zero_hz) - std::atan(f1 / zero_hz)));
  check::relative(estimate.variance_rad2 * estimate.share_filter, r1_expected, 1e-3,
                  "R1 noise through a wide loop (rad^2)");
}

// Far above the loop a resistor's 4kTR reaches the phase as kvco/f
void test_resistor() {
  const LoopPoint point = plan_point();
  const NoiseSources sources{0.0, 0.0, 0.0, 0.0, 0.0, 25.0, 0.0};
  const double f = 2e9;
  const double four_kt = 4.0 * 1.380649e-23 * 298.15;
  const double kvco_over_f = point.kvco_hz_per_v / f;
  const double expected =
      four_kt * point.filter.r3 * std::norm(r3_noise_to_vctrl(point.filter, f)) * kvco_over_f * kvco_over_f;
  check::relative(output_sphi(point, sources, f).filter_r3, expected, 1e-3, "R3 noise far above the loop (rad^2/Hz)");
  check::relative(four_kt, 1.6466e-20, 1e-4, "4kT at 25 C (J)");
}

// Sources of a corner, ring density scaled from its measured band
void test_corner_sources() {
  Params params;
  params.ref_hz = 250e6;
  params.temp_c = 105.0;
  params.pfd_reset_s = 72e-12;
  params.ring_hold.assign(32, 0.0);
  params.ring_hold[21] = 3.5e9;
  params.ring_noise_band = 21;
  params.ring_sphi_a = 1.2e3;
  params.ring_sphi_b = 4.0e9;
  params.pump_noise_white = 1.0e-23;
  params.pump_noise_corner_hz = 2e5;
  params.ref_sphi = 1.0e-15;

  NoiseSources sources = noise_sources(params, 3.5e9);
  check::relative(sources.ring_sphi_a, 1.2e3, 1e-12, "ring a at the measured band");
  check::relative(sources.ring_sphi_b, 4.0e9, 1e-12, "ring b at the measured band");
  check::relative(sources.pump_duty, 0.018, 1e-12, "pump duty of a 72 ps reset at 250 MHz");
  check::relative(sources.temp_c, 105.0, 1e-12, "temperature carried");
  sources = noise_sources(params, 7.0e9);
  check::relative(sources.ring_sphi_a, 4.8e3, 1e-12, "ring a at twice the measured frequency");

  params.ring_noise_band = 20;
  check::throws<JitterError>([&] { noise_sources(params, 3.5e9); }, "measured band without a frequency refused");
}

//------------------------------------------------------------------------------
// CSV
//------------------------------------------------------------------------------
void test_csv() {
  char name[] = "/tmp/criquad_sphi_XXXXXX";
  const int descriptor = mkstemp(name);
  check::expect(descriptor >= 0, "temporary CSV file");
  if (descriptor < 0) return;
  close(descriptor);
  const std::string path = name;
  write_sphi_csv(path, plan_point(), plan_sources(), 1e5, 1e9, 10);
  std::ifstream stream(path);
  std::string line;
  std::getline(stream, line);
  check::expect(line == "frequency_hz,ring,pump,filter,ref,total", "CSV header");
  int rows = 0;
  bool sums = true;
  while (std::getline(stream, line)) {
    std::stringstream fields(line);
    std::vector<double> values;
    std::string field;
    while (std::getline(fields, field, ',')) values.push_back(std::stod(field));
    if (values.size() != 6 || std::fabs(values[1] + values[2] + values[3] + values[4] - values[5]) > 1e-5 * values[5])
      sums = false;
    ++rows;
  }
  check::expect(rows == 41, "CSV rows for four decades at 10 a decade");
  check::expect(sums, "CSV total is the sum of the sources");
  std::remove(path.c_str());
}

}  // namespace

int main() {
  check::run("profiles", test_profiles);
  check::run("sideband", test_sideband);
  check::run("refused", test_refused);
  check::run("loop", test_loop);
  check::run("open ring", test_open_ring);
  check::run("wide loop", test_wide_loop);
  check::run("resistor", test_resistor);
  check::run("corner sources", test_corner_sources);
  check::run("csv", test_csv);
  std::printf("rj_note = %s\n", kRjNote);
  return check::finish();
}
