//------------------------------------------------------------------------------
// fit_trim.cpp  Fit of the pump trim law defaults over corners
//------------------------------------------------------------------------------
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "params.h"
#include "trim_law.h"

using namespace criquad;

namespace {

void print_point(const char* name, double value, const BandMargin& point) {
  std::printf("%s = %.3f\n", name, value);
  std::printf("%s_corner = %s\n", name, point.corner.c_str());
  std::printf("%s_n = %d\n", name, point.n);
  std::printf("%s_band = %d\n", name, point.band);
  std::printf("%s_trim = %d\n", name, point.trim);
}

}  // namespace

int main(int argc, char** argv) {
  bool list_points = false;
  std::vector<std::string> paths;
  for (int index = 1; index < argc; ++index) {
    const std::string argument = argv[index];
    if (argument == "--points")
      list_points = true;
    else if (!argument.empty() && argument[0] == '-') {
      std::fprintf(stderr, "fit_trim: unknown option %s\n", argument.c_str());
      return 2;
    } else
      paths.push_back(argument);
  }
  if (paths.empty()) {
    std::fprintf(stderr, "usage: fit_trim [--points] PARAMS...\n");
    return 2;
  }

  try {
    std::vector<Params> corners;
    for (const std::string& path : paths) corners.push_back(Params::read(path));
    const TrimFit fit = fit_trim_law(corners);

    // defaults
    std::printf("trim_base = %d\n", fit.law.base);
    std::printf("trim_slope = %d\n", fit.law.slope);
    for (int n = kLowestRatio; n <= kHighestRatio; ++n) std::printf("trim_offset_%d = %d\n", n, fit.law.offset(n));

    // worst figures
    const BandMargin* lowest = &fit.points.front();
    const BandMargin* highest = lowest;
    const BandMargin* weakest = lowest;
    for (const BandMargin& point : fit.points) {
      if (point.bw_min_hz < lowest->bw_min_hz) lowest = &point;
      if (point.bw_max_hz > highest->bw_max_hz) highest = &point;
      if (point.pm_min_deg < weakest->pm_min_deg) weakest = &point;
    }
    print_point("bw_min_mhz", lowest->bw_min_hz / 1e6, *lowest);
    print_point("bw_max_mhz", highest->bw_max_hz / 1e6, *highest);
    print_point("pm_min_deg", weakest->pm_min_deg, *weakest);
    std::printf("fit_distance = %.4f\n", fit.distance);
    std::printf("fit_meets_limits = %d\n", fit.meets ? 1 : 0);
    std::printf("fit_points = %zu\n", fit.points.size());

    if (list_points) {
      std::printf("# corner n band trim bw_min_mhz bw_max_mhz pm_min_deg\n");
      for (const BandMargin& point : fit.points)
        std::printf("point %s %d %d %d %.3f %.3f %.2f\n", point.corner.c_str(), point.n, point.band, point.trim,
                    point.bw_min_hz / 1e6, point.bw_max_hz / 1e6, point.pm_min_deg);
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "fit_trim: %s\n", error.what());
    return 1;
  }
  return 0;
}
