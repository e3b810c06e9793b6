//------------------------------------------------------------------------------
// cold_start.cpp  Cold starts from restart to lock
//------------------------------------------------------------------------------
#include "cold_start.h"

#include <cmath>
#include <ctime>
#include <stdexcept>
#include <string>

#include "loop.h"

namespace criquad {

int divide_register(int n) {
  if (n < 12 || n > 16) throw std::invalid_argument("ratio " + std::to_string(n) + " outside 12..16");
  const int m = n == 16 ? 4 : 3;
  const int s = n - 4 * m;
  return (m << 3) | s;
}

bool bands_bracket(const Params& params, int n) {
  const double target = n * params.ref_hz;
  return params.ring_hz(0, params.hold_v) <= target && target < params.ring_hz(kBands - 1, params.hold_v);
}

double midway_scale(const Params& params, int n) {
  const double target = n * params.ref_hz;
  for (int band = 0; band + 1 < kBands; ++band) {
    const double below = params.ring_hz(band, params.hold_v);
    const double above = params.ring_hz(band + 1, params.hold_v);
    if (below <= target && target < above) return 2.0 * target / (below + above);
  }
  throw std::runtime_error("no two bands bracket " + std::to_string(target) + " Hz at hold_v");
}

ColdStart run_cold_start(const Params& params, int n, double ring_scale, double start_phase,
                         const LockRule& rule) {
  const std::clock_t cpu_start = std::clock();

  ColdStart result;
  result.n = n;
  result.ring_scale = ring_scale;
  result.start_phase = start_phase;

  Loop loop(params);
  loop.keep_history(true);
  loop.scale_ring(ring_scale);

  // The register port leaves reset two ref edges after rst_n rises.
  loop.run_cycles(4);
  loop.set_ring_phase(start_phase);
  loop.write_register(kDivide, divide_register(n));
  const double t_start = loop.now();
  const long first_edge = loop.ref_edges();

  const auto& history = loop.phase_history();
  std::size_t seen = 0;
  long last_edge = -1;
  int run = 0;

  while (loop.now() - t_start < rule.limit_s) {
    loop.run_cycles(1);

    for (; seen < history.size(); ++seen) {
      const PhaseSample& sample = history[seen];
      if (sample.ref_edge <= first_edge) continue;
      const bool next = sample.ref_edge == last_edge + 1;
      const bool within = std::fabs(sample.error_s) <= rule.error_s;
      run = within ? (next ? run + 1 : 1) : 0;
      last_edge = sample.ref_edge;
    }
    // a ref edge with no comparison breaks the run
    if (loop.ref_edges() - last_edge > 2) run = 0;

    if (loop.lock() && run >= rule.cycles) {
      result.locked = true;
      break;
    }
  }

  result.lock_time_s = result.locked ? loop.now() - t_start : rule.limit_s;
  result.band = loop.band();
  result.trim = loop.trim();
  result.vctrl = loop.vctrl();
  result.events = loop.events();
  result.cpu_s = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
  return result;
}

}  // namespace criquad
