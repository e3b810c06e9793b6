//------------------------------------------------------------------------------
// params.h  Model parameter file of one corner
//------------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace criquad {

class ParamError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct FilterValues {
  double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
};

// A step run needs no noise, hold-band or bias keys
enum class ParamUse { kColdStart, kStep };

constexpr int kPumpCodes = 16;
constexpr int kBands = 32;

struct Params {
  std::string corner;
  double vdd = 0;
  double temp_c = 0;
  double ref_hz = 0;
  double window_lo = 0, window_hi = 0;
  double hold_v = 0;
  FilterValues filter;
  double pfd_reset_s = 0;
  double pfd_dead_zone_s = 0;
  double lock_window_s = 0;
  double divider_delay_s = 0;
  double release_delay_s = 0;

  std::vector<double> pump_v;
  std::vector<std::vector<double>> pump_up;   // [code][point], A
  std::vector<std::vector<double>> pump_dn;
  double icp_r_v = 0;

  std::vector<double> ring_hold;               // [band], Hz at hold_v; empty in a step file
  std::vector<double> ring_v;
  std::map<int, std::vector<double>> ring_curve;   // band -> Hz at each ring_v point

  double ring_sphi_a = 0, ring_sphi_b = 0;     // rad^2/Hz: A/f^2 + B/f^3
  int ring_noise_band = 0;
  double pump_noise_white = 0;                 // A^2/Hz
  double pump_noise_corner_hz = 0;
  double ref_sphi = 0;                         // rad^2/Hz

  static Params read(const std::string& path, ParamUse use = ParamUse::kColdStart);
  static Params parse(const std::string& text, const std::string& source,
                      ParamUse use = ParamUse::kColdStart);

  double icp_up(int code, double vctrl) const;
  double icp_dn(int code, double vctrl) const;

  // Ring frequency and its local slope dF/dvctrl for a band
  double ring_hz(int band, double vctrl) const;
  double ring_gain(int band, double vctrl) const;
  bool has_curve(int band) const { return ring_curve.count(band) != 0; }

  // Lowest and highest segment gain of a measured band over ring_v
  double ring_gain_min(int band) const;
  double ring_gain_max(int band) const;

  // vctrl where a band reaches hz, searched inside the ring_v ends; throws if outside
  double ring_vctrl_at(int band, double hz) const;

  // Mean over the measured curves of f(v)/f(hold_v) at each ring_v point
  std::vector<double> mean_shape() const;

 private:
  double hold_hz(int band) const;
  std::vector<double> shape_;
};

// Piecewise linear through (xs, ys): clamped or extrapolated from the end segments
double interpolate_clamped(const std::vector<double>& xs, const std::vector<double>& ys, double x);
double interpolate_extended(const std::vector<double>& xs, const std::vector<double>& ys, double x);
double segment_slope(const std::vector<double>& xs, const std::vector<double>& ys, double x);

}  // namespace criquad
