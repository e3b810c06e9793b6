//------------------------------------------------------------------------------
// trim_law.cpp  Pump trim law and its fit over corners
//------------------------------------------------------------------------------
#include "trim_law.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace criquad {

namespace {

constexpr int kLowestSlope = -128;
constexpr int kHighestSlope = 127;
constexpr int kHighestCode = 15;
constexpr int kHighestOffset = 31;

void check_ratio(int n) {
  if (n < kLowestRatio || n > kHighestRatio) throw TrimError("divide ratio " + std::to_string(n) + " outside 12..16");
}

void check_law(const TrimLaw& law) {
  if (law.base < 0 || law.base > kHighestCode) throw TrimError("trim base outside 0..15");
  if (law.slope < kLowestSlope || law.slope > kHighestSlope) throw TrimError("trim slope outside -128..127");
  for (int offset : law.offsets)
    if (offset < 0 || offset > kHighestOffset) throw TrimError("trim offset outside 0..31");
}

std::string point_name(const Params& params, int band, int n, int code) {
  return params.corner + " band " + std::to_string(band) + " N " + std::to_string(n) + " trim " +
         std::to_string(code);
}

// Search orders that meet the placeholder law first, so ties keep it
std::vector<int> centred(int lowest, int highest, int centre) {
  std::vector<int> values;
  for (int step = 0; values.size() < std::size_t(highest - lowest + 1); ++step) {
    if (centre + step <= highest) values.push_back(centre + step);
    if (step > 0 && centre - step >= lowest) values.push_back(centre - step);
  }
  return values;
}

}  // namespace

//------------------------------------------------------------------------------
// Law
//------------------------------------------------------------------------------
int TrimLaw::offset(int n) const {
  check_ratio(n);
  return offsets[n - kLowestRatio];
}

int shift_right_3(int value) { return value >= 0 ? value / 8 : -((-value + 7) / 8); }

int trim_code(const TrimLaw& law, int band, int n) {
  check_law(law);
  if (band < 0 || band >= kBands) throw TrimError("band " + std::to_string(band) + " outside 0..31");
  const int sum = law.base + shift_right_3(law.slope * (band - law.offset(n)));
  return std::clamp(sum, 0, kHighestCode);
}

//------------------------------------------------------------------------------
// Loop points of a corner
//------------------------------------------------------------------------------
std::vector<int> selectable_bands(const Params& params, int n) {
  check_ratio(n);
  if (params.ring_hold.size() != std::size_t(kBands)) throw TrimError(params.corner + ": ring_hold is incomplete");
  for (int band = 1; band < kBands; ++band)
    if (!(params.ring_hold[band] > params.ring_hold[band - 1]))
      throw TrimError(params.corner + ": ring_hold does not rise at band " + std::to_string(band));

  const double target = n * params.ref_hz;
  if (target <= params.ring_hold.front()) return {0};
  if (target >= params.ring_hold.back()) return {kBands - 1};
  const int above = int(std::upper_bound(params.ring_hold.begin(), params.ring_hold.end(), target) -
                        params.ring_hold.begin());
  return {above - 1, above};
}

LoopFilter loop_filter(const Params& params) {
  const FilterValues& values = params.filter;
  return LoopFilter{values.r1, values.c1, values.c2, values.r3, values.c3};
}

double loop_delay_s(const Params& params) { return 0.5 / params.ref_hz + params.divider_delay_s; }

std::vector<LoopPoint> window_points(const Params& params, int band, int n, int code) {
  check_ratio(n);
  const double slack = 1e-9;
  std::vector<LoopPoint> points;
  for (std::size_t i = 0; i + 1 < params.ring_v.size(); ++i) {
    const double middle = 0.5 * (params.ring_v[i] + params.ring_v[i + 1]);
    if (middle < params.window_lo - slack || middle > params.window_hi + slack) continue;
    const double icp = 0.5 * (params.icp_up(code, middle) + params.icp_dn(code, middle));
    points.push_back(LoopPoint{icp, params.ring_gain(band, middle), n, loop_delay_s(params), params.ref_hz,
                               loop_filter(params)});
  }
  if (points.empty()) throw TrimError(params.corner + ": no ring_v segment inside the vctrl window");
  return points;
}

BandMargin band_margin(const Params& params, int band, int n, int code) {
  std::vector<Margin> margins;
  try {
    for (const LoopPoint& point : window_points(params, band, n, code)) margins.push_back(open_loop_margin(point));
  } catch (const LoopError& error) {
    throw TrimError(point_name(params, band, n, code) + ": " + error.what());
  }
  const MarginSpread spread = margin_spread(margins);
  return BandMargin{params.corner, n, band, code, spread.bw_min_hz, spread.bw_max_hz, spread.pm_min_deg};
}

std::vector<BandMargin> band_margins(const Params& params, const TrimLaw& law) {
  std::vector<BandMargin> margins;
  for (int n = kLowestRatio; n <= kHighestRatio; ++n)
    for (int band : selectable_bands(params, n)) margins.push_back(band_margin(params, band, n, trim_code(law, band, n)));
  return margins;
}

//------------------------------------------------------------------------------
// Fit
//------------------------------------------------------------------------------
double limit_distance(const BandMargin& margin, const TrimLimits& limits) {
  const double lowest = std::log(margin.bw_min_hz / limits.bw_min_hz);
  const double highest = std::log(limits.bw_max_hz / margin.bw_max_hz);
  const double phase = std::log(std::max(margin.pm_min_deg, 1e-9) / limits.pm_min_deg);
  return std::min({lowest, highest, phase});
}

TrimFit fit_trim_law(const std::vector<Params>& corners, const TrimLimits& limits) {
  if (corners.empty()) throw TrimError("no corners to fit");

  // every point at every code, grouped by ratio
  struct Point {
    int band;
    std::array<BandMargin, kHighestCode + 1> margins;
    std::array<double, kHighestCode + 1> distances;
  };
  std::array<std::vector<Point>, kRatios> by_ratio;
  for (const Params& params : corners)
    for (int n = kLowestRatio; n <= kHighestRatio; ++n)
      for (int band : selectable_bands(params, n)) {
        Point point;
        point.band = band;
        for (int code = 0; code <= kHighestCode; ++code) {
          point.margins[code] = band_margin(params, band, n, code);
          point.distances[code] = limit_distance(point.margins[code], limits);
        }
        by_ratio[n - kLowestRatio].push_back(point);
      }

  const std::vector<int> bases = centred(0, kHighestCode, 8);
  const std::vector<int> slopes = centred(kLowestSlope, kHighestSlope, 0);
  const std::vector<int> offsets = centred(0, kHighestOffset, 16);
  const double unset = -std::numeric_limits<double>::infinity();

  TrimFit best{TrimLaw(), unset, false, {}};
  for (int base : bases)
    for (int slope : slopes) {
      TrimLaw law{base, slope, {}};
      double worst = std::numeric_limits<double>::infinity();
      for (int ratio = 0; ratio < kRatios && worst > best.distance; ++ratio) {
        double ratio_best = unset;
        for (int offset : offsets) {
          double ratio_worst = std::numeric_limits<double>::infinity();
          for (const Point& point : by_ratio[ratio]) {
            const int code = std::clamp(base + shift_right_3(slope * (point.band - offset)), 0, kHighestCode);
            ratio_worst = std::min(ratio_worst, point.distances[code]);
          }
          if (ratio_worst > ratio_best) {
            ratio_best = ratio_worst;
            law.offsets[ratio] = offset;
          }
        }
        worst = std::min(worst, ratio_best);
      }
      if (worst > best.distance) {
        best.law = law;
        best.distance = worst;
      }
    }

  best.meets = best.distance >= 0.0;
  for (int ratio = 0; ratio < kRatios; ++ratio)
    for (const Point& point : by_ratio[ratio])
      best.points.push_back(point.margins[trim_code(best.law, point.band, ratio + kLowestRatio)]);
  return best;
}

}  // namespace criquad
