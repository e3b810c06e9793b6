//------------------------------------------------------------------------------
// cold_start.h  Cold starts from restart to lock
//------------------------------------------------------------------------------
#pragma once

#include "params.h"

namespace criquad {

struct LockRule {
  double error_s = 20e-12;     // detector phase error bound
  int cycles = 32;             // consecutive reference cycles within it
  double limit_s = 10e-6;      // a start not locked by then has failed
};

struct ColdStart {
  int n = 0;
  double ring_scale = 1.0;
  double start_phase = 0.0;    // ring cycles at the restart
  bool locked = false;
  double lock_time_s = 0.0;    // limit_s when not locked
  int band = 0;
  int trim = 0;
  double vctrl = 0.0;          // at lock, or at the limit
  long events = 0;
  double cpu_s = 0.0;
};

// Restart at ratio n with every band scaled by ring_scale and the ring at
// start_phase; time runs from the ref edge that takes the DIVIDE write.
ColdStart run_cold_start(const Params& params, int n, double ring_scale, double start_phase,
                         const LockRule& rule = LockRule());

// Ring scale that puts n * ref_hz midway between the two bands nearest to it at hold_v
// Whether two neighbouring bands bracket n * ref_hz at hold_v
bool bands_bracket(const Params& params, int n);

double midway_scale(const Params& params, int n);

// DIVIDE register value for N = 4M + S, preferring M = 4 for N = 16
int divide_register(int n);

}  // namespace criquad
