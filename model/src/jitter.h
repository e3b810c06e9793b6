//------------------------------------------------------------------------------
// jitter.h  Phase-noise integration and loop jitter estimate
//------------------------------------------------------------------------------
#pragma once

#include <functional>
#include <stdexcept>
#include <string>

#include "loop_gain.h"
#include "params.h"

namespace criquad {

class JitterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Every density here is the single-sided phase-noise density S_phi(f) in
// rad^2/Hz. The single-sideband L(f) quoted in dBc/Hz is S_phi/2.
double ssb_from_sphi(double sphi_rad2_per_hz);
double ssb_dbc_from_sphi(double sphi_rad2_per_hz);
double sphi_from_ssb_dbc(double ssb_dbc_per_hz);

// Integral of S_phi from f_lo to f_hi (rad^2), piecewise power law between
// points of a log grid, so a/f^n profiles come out exact
double integrate_sphi(const std::function<double(double)>& sphi_single_sided, double f_lo_hz, double f_hi_hz,
                      int points_per_decade = 200);

double rms_jitter_s(double phase_variance_rad2, double carrier_hz);

//------------------------------------------------------------------------------
// Loop sources
//------------------------------------------------------------------------------
struct NoiseSources {
  double ring_sphi_a;            // free ring S_phi = a/f^2 + b/f^3 at the loop's carrier
  double ring_sphi_b;
  double pump_white_a2_per_hz;   // pump output current noise while on, single-sided
  double pump_corner_hz;         // flicker corner of that noise
  double pump_duty;              // fraction of the time the pump is on at lock
  double temp_c;                 // sets 4kTR of R1 and R3
  double ref_sphi;               // reference path floor at the PFD
};

// Up and dn both conduct for the PFD reset pulse each reference cycle at lock
double pump_duty(double pfd_reset_s, double ref_hz);

// Sources of a corner for a loop at carrier_hz. The ring's density is scaled
// from its measured band by (carrier / measured)^2, which holds for bands set
// by switched load at a fixed swing and tail current.
NoiseSources noise_sources(const Params& params, double carrier_hz);

// Output phase density of each source at the ring (rad^2/Hz, single-sided)
struct OutputDensity {
  double ring, pump, filter_r1, filter_r3, ref;
  double filter() const { return filter_r1 + filter_r3; }
  double total() const { return ring + pump + filter_r1 + filter_r3 + ref; }
};

OutputDensity output_sphi(const LoopPoint& point, const NoiseSources& sources, double f_hz);

struct JitterEstimate {
  double carrier_hz;
  double variance_rad2;
  double rj_s;
  double share_ring, share_pump, share_filter, share_ref;   // fractions of the variance
};

JitterEstimate estimate_jitter(const LoopPoint& point, const NoiseSources& sources, double f_lo_hz = 1e6,
                               double f_hi_hz = 100e6);

// Columns frequency_hz, ring, pump, filter, ref, total; throws JitterError if
// the file cannot be written
void write_sphi_csv(const std::string& path, const LoopPoint& point, const NoiseSources& sources,
                    double f_lo_hz = 1e5, double f_hi_hz = 1e9, int points_per_decade = 20);

// Printed with every rj figure as "rj_note = ..."
extern const char* const kRjNote;

}  // namespace criquad
