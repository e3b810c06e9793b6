//------------------------------------------------------------------------------
// jitter.cpp  Phase-noise integration and loop jitter estimate
//------------------------------------------------------------------------------
#include "jitter.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <vector>

namespace criquad {

const char* const kRjNote = "estimate from ISF and .noise, not a noisy transient";

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;
constexpr double kZeroCelsius = 273.15;

double squared_magnitude(std::complex<double> value) { return std::norm(value); }

std::vector<double> log_grid(double f_lo_hz, double f_hi_hz, int points_per_decade) {
  const int segments = std::max(1, int(std::ceil(std::log10(f_hi_hz / f_lo_hz) * points_per_decade)));
  std::vector<double> grid(segments + 1);
  for (int index = 0; index <= segments; ++index)
    grid[index] = f_lo_hz * std::pow(f_hi_hz / f_lo_hz, double(index) / segments);
  grid.back() = f_hi_hz;
  return grid;
}

void check_band(double f_lo_hz, double f_hi_hz, int points_per_decade) {
  if (!(f_lo_hz > 0.0 && f_hi_hz > f_lo_hz && std::isfinite(f_hi_hz)))
    throw JitterError("integration band must satisfy 0 < f_lo < f_hi");
  if (points_per_decade < 1) throw JitterError("at least one point per decade is needed");
}

double checked_density(double value, double f_hz) {
  if (!(value >= 0.0) || !std::isfinite(value)) {
    char text[96];
    std::snprintf(text, sizeof text, "phase-noise density %g at %g Hz is negative or not finite", value, f_hz);
    throw JitterError(text);
  }
  return value;
}

// Exact integral of the power law through both end points, linear where one end is zero
double segment_integral(double f1, double s1, double f2, double s2) {
  if (s1 <= 0.0 || s2 <= 0.0) return 0.5 * (s1 + s2) * (f2 - f1);
  const double ratio = f2 / f1;
  const double exponent = std::log(s2 / s1) / std::log(ratio) + 1.0;
  if (std::fabs(exponent) < 1e-9) return s1 * f1 * std::log(ratio);
  return s1 * f1 / exponent * std::expm1(exponent * std::log(ratio));
}

void check_sources(const NoiseSources& sources) {
  const bool valid = sources.ring_sphi_a >= 0 && sources.ring_sphi_b >= 0 && sources.pump_white_a2_per_hz >= 0 &&
                     sources.pump_corner_hz >= 0 && sources.pump_duty >= 0 && sources.pump_duty <= 1 &&
                     sources.temp_c > -kZeroCelsius && sources.ref_sphi >= 0;
  if (!valid) throw JitterError("a noise source is negative, a duty is outside 0..1 or the temperature is wrong");
}

}  // namespace

//------------------------------------------------------------------------------
// Conventions
//------------------------------------------------------------------------------
double ssb_from_sphi(double sphi_rad2_per_hz) { return 0.5 * sphi_rad2_per_hz; }

double ssb_dbc_from_sphi(double sphi_rad2_per_hz) { return 10.0 * std::log10(ssb_from_sphi(sphi_rad2_per_hz)); }

double sphi_from_ssb_dbc(double ssb_dbc_per_hz) { return 2.0 * std::pow(10.0, ssb_dbc_per_hz / 10.0); }

//------------------------------------------------------------------------------
// Integration
//------------------------------------------------------------------------------
double integrate_sphi(const std::function<double(double)>& sphi_single_sided, double f_lo_hz, double f_hi_hz,
                      int points_per_decade) {
  check_band(f_lo_hz, f_hi_hz, points_per_decade);
  const std::vector<double> grid = log_grid(f_lo_hz, f_hi_hz, points_per_decade);
  double previous = checked_density(sphi_single_sided(grid[0]), grid[0]);
  double total = 0.0;
  for (std::size_t index = 1; index < grid.size(); ++index) {
    const double density = checked_density(sphi_single_sided(grid[index]), grid[index]);
    total += segment_integral(grid[index - 1], previous, grid[index], density);
    previous = density;
  }
  return total;
}

double rms_jitter_s(double phase_variance_rad2, double carrier_hz) {
  if (!(phase_variance_rad2 >= 0.0) || !(carrier_hz > 0.0)) throw JitterError("jitter needs a variance and a carrier");
  return std::sqrt(phase_variance_rad2) / (2.0 * kPi * carrier_hz);
}

//------------------------------------------------------------------------------
// Loop sources
//------------------------------------------------------------------------------
double pump_duty(double pfd_reset_s, double ref_hz) {
  const double duty = pfd_reset_s * ref_hz;
  if (!(duty >= 0.0 && duty <= 1.0)) throw JitterError("pump duty outside 0..1");
  return duty;
}

NoiseSources noise_sources(const Params& params, double carrier_hz) {
  const double measured_hz = params.ring_hold.at(params.ring_noise_band);
  if (!(carrier_hz > 0.0 && measured_hz > 0.0)) throw JitterError("ring noise needs a carrier and a measured band");
  const double scale = (carrier_hz / measured_hz) * (carrier_hz / measured_hz);
  NoiseSources sources{params.ring_sphi_a * scale,
                       params.ring_sphi_b * scale,
                       params.pump_noise_white,
                       params.pump_noise_corner_hz,
                       pump_duty(params.pfd_reset_s, params.ref_hz),
                       params.temp_c,
                       params.ref_sphi};
  check_sources(sources);
  return sources;
}

OutputDensity output_sphi(const LoopPoint& point, const NoiseSources& sources, double f_hz) {
  const double f = f_hz;
  const double ring_open = sources.ring_sphi_a / (f * f) + sources.ring_sphi_b / (f * f * f);

  // gated pump noise averages to duty times its density while on
  const double pump_current =
      sources.pump_white_a2_per_hz * (1.0 + sources.pump_corner_hz / f) * sources.pump_duty;

  const double four_kt = 4.0 * kBoltzmann * (sources.temp_c + kZeroCelsius);

  OutputDensity density;
  density.ring = ring_open * squared_magnitude(ring_to_output(point, f));
  density.pump = pump_current * squared_magnitude(pump_to_output(point, f));
  density.filter_r1 = four_kt * point.filter.r1 * squared_magnitude(r1_to_output(point, f));
  density.filter_r3 = four_kt * point.filter.r3 * squared_magnitude(r3_to_output(point, f));
  density.ref = sources.ref_sphi * squared_magnitude(ref_to_output(point, f));
  return density;
}

JitterEstimate estimate_jitter(const LoopPoint& point, const NoiseSources& sources, double f_lo_hz, double f_hi_hz) {
  check_sources(sources);
  if (!(point.n > 0 && point.ref_hz > 0)) throw JitterError("loop point has no carrier");

  const auto integral = [&](double OutputDensity::*member) {
    return integrate_sphi([&](double f) { return output_sphi(point, sources, f).*member; }, f_lo_hz, f_hi_hz);
  };
  const double ring = integral(&OutputDensity::ring);
  const double pump = integral(&OutputDensity::pump);
  const double filter = integral(&OutputDensity::filter_r1) + integral(&OutputDensity::filter_r3);
  const double ref = integral(&OutputDensity::ref);
  const double variance = ring + pump + filter + ref;
  if (!(variance > 0.0)) throw JitterError("no noise reaches the output");

  JitterEstimate estimate;
  estimate.carrier_hz = point.n * point.ref_hz;
  estimate.variance_rad2 = variance;
  estimate.rj_s = rms_jitter_s(variance, estimate.carrier_hz);
  estimate.share_ring = ring / variance;
  estimate.share_pump = pump / variance;
  estimate.share_filter = filter / variance;
  estimate.share_ref = ref / variance;
  return estimate;
}

void write_sphi_csv(const std::string& path, const LoopPoint& point, const NoiseSources& sources, double f_lo_hz,
                    double f_hi_hz, int points_per_decade) {
  check_sources(sources);
  check_band(f_lo_hz, f_hi_hz, points_per_decade);
  std::ofstream stream(path);
  if (!stream) throw JitterError("cannot write " + path);
  stream << "frequency_hz,ring,pump,filter,ref,total\n";
  char row[160];
  for (double f : log_grid(f_lo_hz, f_hi_hz, points_per_decade)) {
    const OutputDensity density = output_sphi(point, sources, f);
    std::snprintf(row, sizeof row, "%.6e,%.6e,%.6e,%.6e,%.6e,%.6e\n", f, density.ring, density.pump,
                  density.filter(), density.ref, density.total());
    stream << row;
  }
  stream.close();
  if (!stream) throw JitterError("cannot write " + path);
}

}  // namespace criquad
