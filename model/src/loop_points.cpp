//------------------------------------------------------------------------------
// loop_points.cpp  Bandwidth, margin and jitter at every selectable band
//------------------------------------------------------------------------------
#include "loop_points.h"

#include <algorithm>

#include "loop.h"

namespace criquad {

TrimLaw read_trim_law(Loop& loop) {
  TrimLaw law;
  law.base = loop.read_register(kTrimBase) & 15;
  law.slope = static_cast<signed char>(loop.read_register(kTrimSlope) & 255);
  for (int i = 0; i < kRatios; ++i) law.offsets[i] = loop.read_register(kOffset12 + i) & 31;
  return law;
}

std::vector<int> window_bands(const Params& params, int n) {
  const double target = n * params.ref_hz;
  std::vector<int> bands;
  for (const auto& [band, curve] : params.ring_curve) {
    const double lowest = std::min(curve.front(), curve.back());
    const double highest = std::max(curve.front(), curve.back());
    if (lowest <= target && target <= highest) bands.push_back(band);
  }
  return bands;
}

BandPoint band_point(const Params& params, const TrimLaw& law, int band, int n) {
  BandPoint point;
  point.n = n;
  point.band = band;
  point.trim = trim_code(law, band, n);
  point.target_hz = n * params.ref_hz;
  point.vctrl_v = params.ring_vctrl_at(band, point.target_hz);
  point.icp_a = 0.5 * (params.icp_up(point.trim, point.vctrl_v) + params.icp_dn(point.trim, point.vctrl_v));
  point.kvco_min = params.ring_gain_min(band);
  point.kvco_max = params.ring_gain_max(band);

  LoopPoint loop{point.icp_a, point.kvco_min, n, loop_delay_s(params), params.ref_hz, loop_filter(params)};
  point.at_min = open_loop_margin(loop);
  const NoiseSources sources = noise_sources(params, point.target_hz);
  const JitterEstimate jitter_min = estimate_jitter(loop, sources);

  loop.kvco_hz_per_v = point.kvco_max;
  point.at_max = open_loop_margin(loop);
  const JitterEstimate jitter_max = estimate_jitter(loop, sources);

  point.jitter = jitter_min.rj_s >= jitter_max.rj_s ? jitter_min : jitter_max;
  return point;
}

}  // namespace criquad
