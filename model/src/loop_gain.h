//------------------------------------------------------------------------------
// loop_gain.h  Open-loop gain, margin and noise transfers
//------------------------------------------------------------------------------
#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <vector>

namespace criquad {

class LoopError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// C2 from cp_out to ground, R1 then C1 from cp_out to ground, R3 from cp_out
// to vctrl and C3 from vctrl to ground. A zero C2 or C3 leaves that part out.
struct LoopFilter {
  double r1, c1, c2, r3, c3;
};

struct LoopPoint {
  double icp_a;           // pump current, mean of up and dn
  double kvco_hz_per_v;
  int n;
  double delay_s;         // sampling and divider delay in the loop
  double ref_hz;
  LoopFilter filter;
};

struct Margin {
  double bandwidth_hz;
  double phase_margin_deg;
};

//------------------------------------------------------------------------------
// Filter
//------------------------------------------------------------------------------
std::complex<double> cp_impedance(const LoopFilter& filter, double f_hz);
std::complex<double> filter_impedance(const LoopFilter& filter, double f_hz);   // vctrl per pump current
std::complex<double> r1_noise_to_vctrl(const LoopFilter& filter, double f_hz);  // per volt in series with R1
std::complex<double> r3_noise_to_vctrl(const LoopFilter& filter, double f_hz);  // per volt in series with R3

//------------------------------------------------------------------------------
// Open loop
//------------------------------------------------------------------------------
std::complex<double> open_loop_gain(const LoopPoint& point, double f_hz);

// Phase of the open-loop gain in degrees, unwrapped (-90 at low frequency
// for each integrator, so a type-2 loop starts near -180)
double open_loop_phase_deg(const LoopPoint& point, double f_hz);

// Unity-gain crossover and the margin there; throws LoopError if |G| does not
// cross 1 between 1 kHz and 100 GHz or the point is not physical
Margin open_loop_margin(const LoopPoint& point);

// Lowest and highest bandwidth and lowest margin of a set, with their indices
struct MarginSpread {
  double bw_min_hz;
  std::size_t bw_min_index;
  double bw_max_hz;
  std::size_t bw_max_index;
  double pm_min_deg;
  std::size_t pm_min_index;
};

MarginSpread margin_spread(const std::vector<Margin>& margins);

//------------------------------------------------------------------------------
// Closed-loop transfers to the output phase (rad at the ring)
//------------------------------------------------------------------------------
std::complex<double> ref_to_output(const LoopPoint& point, double f_hz);    // per rad at the PFD: N G/(1+G)
std::complex<double> ring_to_output(const LoopPoint& point, double f_hz);   // per rad of free ring: 1/(1+G)
std::complex<double> pump_to_output(const LoopPoint& point, double f_hz);   // per A at cp_out
std::complex<double> r1_to_output(const LoopPoint& point, double f_hz);     // per V in series with R1
std::complex<double> r3_to_output(const LoopPoint& point, double f_hz);     // per V in series with R3

}  // namespace criquad
