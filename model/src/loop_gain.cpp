//------------------------------------------------------------------------------
// loop_gain.cpp  Open-loop gain, margin and noise transfers
//------------------------------------------------------------------------------
#include "loop_gain.h"

#include <cmath>
#include <string>

namespace criquad {

namespace {

using Complex = std::complex<double>;

constexpr double kPi = 3.14159265358979323846;
constexpr double kScanLowHz = 1e3;
constexpr double kScanHighHz = 1e11;
constexpr int kScanPointsPerDecade = 20;

Complex laplace(double f_hz) { return Complex(0.0, 2.0 * kPi * f_hz); }

Complex c1_branch_admittance(const LoopFilter& filter, Complex s) {
  return s * filter.c1 / (1.0 + s * filter.r1 * filter.c1);
}

Complex c3_branch_admittance(const LoopFilter& filter, Complex s) {
  return s * filter.c3 / (1.0 + s * filter.r3 * filter.c3);
}

void check_point(const LoopPoint& point) {
  const LoopFilter& filter = point.filter;
  const bool physical = point.icp_a > 0 && point.kvco_hz_per_v > 0 && point.n > 0 &&
                        point.delay_s >= 0 && filter.r1 >= 0 && filter.c1 > 0 &&
                        filter.c2 >= 0 && filter.r3 >= 0 && filter.c3 >= 0 &&
                        std::isfinite(point.icp_a + point.kvco_hz_per_v + point.delay_s + filter.r1 +
                                      filter.c1 + filter.c2 + filter.r3 + filter.c3);
  if (!physical) throw LoopError("loop point is not physical (a gain, ratio, R or C is zero, negative or not finite)");
}

double gain_magnitude(const LoopPoint& point, double f_hz) { return std::abs(open_loop_gain(point, f_hz)); }

// vctrl to ring phase is 2 pi kvco / s, closed by 1/(1+G)
Complex vctrl_to_output(const LoopPoint& point, double f_hz) {
  return 2.0 * kPi * point.kvco_hz_per_v / laplace(f_hz) * ring_to_output(point, f_hz);
}

}  // namespace

//------------------------------------------------------------------------------
// Filter
//------------------------------------------------------------------------------
std::complex<double> cp_impedance(const LoopFilter& filter, double f_hz) {
  const Complex s = laplace(f_hz);
  const Complex admittance = s * filter.c2 + c1_branch_admittance(filter, s) + c3_branch_admittance(filter, s);
  if (std::abs(admittance) == 0.0) throw LoopError("loop filter has no capacitance at cp_out");
  return 1.0 / admittance;
}

std::complex<double> filter_impedance(const LoopFilter& filter, double f_hz) {
  const Complex s = laplace(f_hz);
  return cp_impedance(filter, f_hz) / (1.0 + s * filter.r3 * filter.c3);
}

std::complex<double> r1_noise_to_vctrl(const LoopFilter& filter, double f_hz) {
  return c1_branch_admittance(filter, laplace(f_hz)) * filter_impedance(filter, f_hz);
}

std::complex<double> r3_noise_to_vctrl(const LoopFilter& filter, double f_hz) {
  const Complex s = laplace(f_hz);
  const Complex cp_side = s * filter.c2 + c1_branch_admittance(filter, s);
  return cp_side / (cp_side * (1.0 + s * filter.r3 * filter.c3) + s * filter.c3);
}

//------------------------------------------------------------------------------
// Open loop
//------------------------------------------------------------------------------
std::complex<double> open_loop_gain(const LoopPoint& point, double f_hz) {
  const Complex s = laplace(f_hz);
  return point.icp_a * filter_impedance(point.filter, f_hz) * point.kvco_hz_per_v / (s * double(point.n)) *
         std::exp(-s * point.delay_s);
}

double open_loop_phase_deg(const LoopPoint& point, double f_hz) {
  const double degrees = 180.0 / kPi;
  const double omega = 2.0 * kPi * f_hz;
  const double filter_phase = std::arg(cp_impedance(point.filter, f_hz)) -
                              std::atan(omega * point.filter.r3 * point.filter.c3);
  return degrees * (filter_phase - omega * point.delay_s) - 90.0;
}

Margin open_loop_margin(const LoopPoint& point) {
  check_point(point);

  // bracket the last downward crossing on a log grid
  const int steps = int(std::lround(std::log10(kScanHighHz / kScanLowHz) * kScanPointsPerDecade));
  double below = kScanLowHz;
  double above = 0.0;
  double previous = gain_magnitude(point, kScanLowHz);
  if (!(previous >= 1.0)) throw LoopError("open-loop gain is below 1 at " + std::to_string(kScanLowHz) + " Hz");
  for (int step = 1; step <= steps; ++step) {
    const double f = kScanLowHz * std::pow(10.0, double(step) / kScanPointsPerDecade);
    const double magnitude = gain_magnitude(point, f);
    if (!std::isfinite(magnitude)) throw LoopError("open-loop gain is not finite");
    if (previous >= 1.0 && magnitude < 1.0) {
      below = kScanLowHz * std::pow(10.0, double(step - 1) / kScanPointsPerDecade);
      above = f;
    }
    previous = magnitude;
  }
  if (previous >= 1.0 || above == 0.0) throw LoopError("open-loop gain does not fall below 1 by 100 GHz");

  // bisection in log frequency
  for (int iteration = 0; iteration < 200 && above / below > 1.0 + 1e-13; ++iteration) {
    const double middle = std::sqrt(below * above);
    if (gain_magnitude(point, middle) >= 1.0)
      below = middle;
    else
      above = middle;
  }
  const double crossover = std::sqrt(below * above);
  return Margin{crossover, 180.0 + open_loop_phase_deg(point, crossover)};
}

MarginSpread margin_spread(const std::vector<Margin>& margins) {
  if (margins.empty()) throw LoopError("no margins to compare");
  MarginSpread spread{margins[0].bandwidth_hz, 0, margins[0].bandwidth_hz, 0, margins[0].phase_margin_deg, 0};
  for (std::size_t index = 1; index < margins.size(); ++index) {
    const Margin& margin = margins[index];
    if (margin.bandwidth_hz < spread.bw_min_hz) {
      spread.bw_min_hz = margin.bandwidth_hz;
      spread.bw_min_index = index;
    }
    if (margin.bandwidth_hz > spread.bw_max_hz) {
      spread.bw_max_hz = margin.bandwidth_hz;
      spread.bw_max_index = index;
    }
    if (margin.phase_margin_deg < spread.pm_min_deg) {
      spread.pm_min_deg = margin.phase_margin_deg;
      spread.pm_min_index = index;
    }
  }
  return spread;
}

//------------------------------------------------------------------------------
// Closed loop
//------------------------------------------------------------------------------
std::complex<double> ref_to_output(const LoopPoint& point, double f_hz) {
  const Complex gain = open_loop_gain(point, f_hz);
  return double(point.n) * gain / (1.0 + gain);
}

std::complex<double> ring_to_output(const LoopPoint& point, double f_hz) {
  return 1.0 / (1.0 + open_loop_gain(point, f_hz));
}

std::complex<double> pump_to_output(const LoopPoint& point, double f_hz) {
  return filter_impedance(point.filter, f_hz) * vctrl_to_output(point, f_hz);
}

std::complex<double> r1_to_output(const LoopPoint& point, double f_hz) {
  return r1_noise_to_vctrl(point.filter, f_hz) * vctrl_to_output(point, f_hz);
}

std::complex<double> r3_to_output(const LoopPoint& point, double f_hz) {
  return r3_noise_to_vctrl(point.filter, f_hz) * vctrl_to_output(point, f_hz);
}

}  // namespace criquad
