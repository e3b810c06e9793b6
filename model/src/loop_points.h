//------------------------------------------------------------------------------
// loop_points.h  Bandwidth, margin and jitter at every selectable band
//------------------------------------------------------------------------------
#pragma once

#include <vector>

#include "jitter.h"
#include "loop_gain.h"
#include "params.h"
#include "trim_law.h"

namespace criquad {

class Loop;

// One band at one ratio, taken at the lowest and the highest local ring gain of its window
struct BandPoint {
  int n = 0;
  int band = 0;
  int trim = 0;
  double target_hz = 0;
  double vctrl_v = 0;          // where the band reaches the target
  double icp_a = 0;            // mean of up and dn there
  double kvco_min = 0;
  double kvco_max = 0;
  Margin at_min{};
  Margin at_max{};
  JitterEstimate jitter{};     // the larger of the two gains' rj
};

// Trim law registers (TRIM_BASE, TRIM_SLOPE, OFFSET_12..16) as the controller holds them
TrimLaw read_trim_law(Loop& loop);

// Measured bands whose window (the ring_v ends) contains n * ref_hz
std::vector<int> window_bands(const Params& params, int n);

BandPoint band_point(const Params& params, const TrimLaw& law, int band, int n);

}  // namespace criquad
