//------------------------------------------------------------------------------
// filter.h  Exact filter and ring phase between loop events
//------------------------------------------------------------------------------
#pragma once

#include "matrix.h"
#include "params.h"

namespace criquad {

// Capacitor voltages and the ring phase (cycles)
struct LoopState {
  double vc1 = 0;
  double vcp = 0;
  double vctrl = 0;
  double phi = 0;
};

// Constant-input interval: d[vc1 vcp vctrl]/dt = a * v + b, and the ring
// runs at f0 + kvco * (vctrl - v0)
struct Segment {
  Matrix<3> a;
  std::array<double, 3> b{};
  double f0 = 0;
  double kvco = 0;
  double v0 = 0;
};

// Third-order passive filter driven by icp at cp_out
Segment filter_segment(const FilterValues& filter, double icp, double f0, double kvco, double v0);

class Propagator {
 public:
  explicit Propagator(const Segment& segment);
  LoopState at(const LoopState& start, double dt) const;
  double frequency(const LoopState& state) const;

 private:
  Matrix<5> generator_;
  Segment segment_;
};

}  // namespace criquad
