//------------------------------------------------------------------------------
// filter.cpp  Exact filter and ring phase between loop events
//------------------------------------------------------------------------------
#include "filter.h"

namespace criquad {

Segment filter_segment(const FilterValues& filter, double icp, double f0, double kvco, double v0) {
  const double g1 = 1.0 / filter.r1;
  const double g3 = 1.0 / filter.r3;

  Segment s;
  s.a(0, 0) = -g1 / filter.c1;
  s.a(0, 1) = g1 / filter.c1;

  s.a(1, 0) = g1 / filter.c2;
  s.a(1, 1) = -(g1 + g3) / filter.c2;
  s.a(1, 2) = g3 / filter.c2;

  s.a(2, 1) = g3 / filter.c3;
  s.a(2, 2) = -g3 / filter.c3;

  s.b = {0.0, icp / filter.c2, 0.0};
  s.f0 = f0;
  s.kvco = kvco;
  s.v0 = v0;
  return s;
}

// Augmented state [vc1 vcp vctrl phi 1]
Propagator::Propagator(const Segment& segment) : segment_(segment) {
  for (int i = 0; i < 3; ++i) {
    for (int j = 0; j < 3; ++j) generator_(i, j) = segment.a(i, j);
    generator_(i, 4) = segment.b[i];
  }
  generator_(3, 2) = segment.kvco;
  generator_(3, 4) = segment.f0 - segment.kvco * segment.v0;
}

LoopState Propagator::at(const LoopState& start, double dt) const {
  if (dt <= 0.0) return start;
  const Matrix<5> step = expm(dt * generator_);
  const std::array<double, 5> x{start.vc1, start.vcp, start.vctrl, 0.0, 1.0};
  const std::array<double, 5> y = step * x;

  LoopState end;
  end.vc1 = y[0];
  end.vcp = y[1];
  end.vctrl = y[2];
  end.phi = start.phi + y[3];
  return end;
}

double Propagator::frequency(const LoopState& state) const {
  return segment_.f0 + segment_.kvco * (state.vctrl - segment_.v0);
}

}  // namespace criquad
