//------------------------------------------------------------------------------
// trim_law.h  Pump trim law and its fit over corners
//------------------------------------------------------------------------------
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_gain.h"
#include "params.h"

namespace criquad {

class TrimError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

constexpr int kLowestRatio = 12;
constexpr int kHighestRatio = 16;
constexpr int kRatios = kHighestRatio - kLowestRatio + 1;

// trim = clamp(base + (slope * (band - offset(N))) >>> 3, 0, 15)
struct TrimLaw {
  int base = 8;
  int slope = 0;
  std::array<int, kRatios> offsets{16, 16, 16, 16, 16};   // N = 12..16

  int offset(int n) const;
};

// The controller's arithmetic shift by 3, which rounds toward minus infinity
int shift_right_3(int value);

int trim_code(const TrimLaw& law, int band, int n);

//------------------------------------------------------------------------------
// Loop points of a corner
//------------------------------------------------------------------------------
// Bands the search can end on for N: the two whose hold frequencies bracket
// N times the reference (one at either end of the range)
std::vector<int> selectable_bands(const Params& params, int n);

LoopFilter loop_filter(const Params& params);

// Sampling delay of half a reference period plus the divider delay
double loop_delay_s(const Params& params);

// Loop at one band, ratio and trim code for each segment of the band's curve
// inside the vctrl window, with the pump current taken at the segment middle
std::vector<LoopPoint> window_points(const Params& params, int band, int n, int code);

struct BandMargin {
  std::string corner;
  int n;
  int band;
  int trim;
  double bw_min_hz;    // lowest local loop gain of the window
  double bw_max_hz;    // highest local loop gain of the window
  double pm_min_deg;
};

BandMargin band_margin(const Params& params, int band, int n, int code);

// Every selectable band at every ratio with the trim the law gives
std::vector<BandMargin> band_margins(const Params& params, const TrimLaw& law);

//------------------------------------------------------------------------------
// Fit
//------------------------------------------------------------------------------
struct TrimLimits {
  double bw_min_hz = 8e6;
  double bw_max_hz = 16e6;
  double pm_min_deg = 50.0;
};

// Distance of a point from the nearest limit, as the log of the ratio of
// figure to limit (negative when a limit is missed)
double limit_distance(const BandMargin& margin, const TrimLimits& limits);

struct TrimFit {
  TrimLaw law;
  double distance;                 // worst limit_distance over every point
  bool meets;                      // distance >= 0
  std::vector<BandMargin> points;  // every corner, ratio and selectable band with the fitted law
};

// Exhaustive over base and slope, with each offset chosen for its own ratio
TrimFit fit_trim_law(const std::vector<Params>& corners, const TrimLimits& limits = TrimLimits());

}  // namespace criquad
