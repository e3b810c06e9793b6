//------------------------------------------------------------------------------
// step_run.h  Warm-start phase step for the loop bench comparison
//------------------------------------------------------------------------------
#pragma once

#include <vector>

#include "params.h"

namespace criquad {

struct StepStart {
  int band = 0;
  int trim = 0;
  int ratio = 16;
  double phase_error_s = 0;
  double vctrl_v = 0;
  double vc1_v = 0;
  double pump_scale = 1.0;
};

// Phase error at each of cycles ref edges from the start edge on; throws when
// the controller does not release or an edge has no comparison
std::vector<double> step_response(const Params& params, const StepStart& start, int cycles);

}  // namespace criquad
