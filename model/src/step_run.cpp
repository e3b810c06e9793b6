//------------------------------------------------------------------------------
// step_run.cpp  Warm-start phase step for the loop bench comparison
//------------------------------------------------------------------------------
#include "step_run.h"

#include <cmath>
#include <stdexcept>
#include <string>

#include "cold_start.h"
#include "loop.h"

namespace criquad {

std::vector<double> step_response(const Params& params, const StepStart& start, int cycles) {
  Loop loop(params);
  loop.scale_pump(start.pump_scale);

  // The ring is pinned through bias start, so the search band that the
  // controller shows at reset needs no curve of its own.
  loop.pin_ring(start.ratio * params.ref_hz);
  loop.run_cycles(4);
  loop.write_register(kDivide, divide_register(start.ratio));
  loop.write_register(kBandSet, start.band);
  loop.write_register(kTrimSet, start.trim);
  loop.write_register(kCtrl, 0x07);

  for (int cycle = 0; cycle < 64 && (loop.hold() || loop.div_clr()); ++cycle) loop.run_cycles(1);
  if (loop.hold() || loop.div_clr()) throw std::runtime_error("warm start did not release the loop");
  if (loop.band() != start.band || loop.trim() != start.trim || loop.ratio() != start.ratio)
    throw std::runtime_error("controller did not take the band, trim or ratio");

  loop.pin_ring(0);
  loop.keep_history(true);
  loop.start_step(start.phase_error_s, start.vctrl_v, start.vc1_v);
  const long first = loop.ref_edges();
  loop.run_cycles(cycles + 1);

  std::vector<double> errors(cycles, NAN);
  for (const PhaseSample& sample : loop.phase_history()) {
    const long k = sample.ref_edge - first;
    if (k >= 0 && k < cycles) errors[k] = sample.error_s;
  }
  for (int k = 0; k < cycles; ++k)
    if (std::isnan(errors[k])) throw std::runtime_error("no phase comparison at ref edge " + std::to_string(k));
  return errors;
}

}  // namespace criquad
