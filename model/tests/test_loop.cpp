//------------------------------------------------------------------------------
// test_loop.cpp  Exact loop step, fb timing, closed loop and cold starts
//------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <string>

#include "check.h"
#include "cold_start.h"
#include "filter.h"
#include "loop.h"
#include "loop_gain.h"
#include "matrix.h"
#include "params.h"
#include "step_run.h"
#include "trim_law.h"

using namespace criquad;

namespace {

const char* kGoodFile = "tests/cases/model_params_good.txt";

Propagator free_segment(const Matrix<3>& a, std::array<double, 3> b, double f0, double kvco, double v0) {
  Segment s;
  s.a = a;
  s.b = b;
  s.f0 = f0;
  s.kvco = kvco;
  s.v0 = v0;
  return Propagator(s);
}

//------------------------------------------------------------------------------
// Matrix exponential
//------------------------------------------------------------------------------
void test_expm() {
  // rotation, 7.3 rad so that squaring is needed
  const double angle = 7.3;
  Matrix<2> rotation;
  rotation(0, 1) = angle;
  rotation(1, 0) = -angle;
  const Matrix<2> r = expm(rotation);
  check::near(r(0, 0), std::cos(angle), 1e-13, "rotation cos");
  check::near(r(0, 1), std::sin(angle), 1e-13, "rotation sin");
  check::near(r(1, 0), -std::sin(angle), 1e-13, "rotation -sin");

  // Jordan block: exp(-a t) [[1 t] [0 1]]
  const double a = 3.0, t = 4.0;
  Matrix<2> jordan;
  jordan(0, 0) = jordan(1, 1) = -a * t;
  jordan(0, 1) = t;
  const Matrix<2> j = expm(jordan);
  check::relative(j(0, 0), std::exp(-a * t), 1e-12, "Jordan diagonal");
  check::relative(j(0, 1), t * std::exp(-a * t), 1e-12, "Jordan corner");
  check::near(j(1, 0), 0.0, 1e-30, "Jordan lower corner");

  // stiff diagonal
  Matrix<3> diagonal;
  diagonal(0, 0) = -10.0;
  diagonal(1, 1) = -0.1;
  const Matrix<3> d = expm(diagonal);
  check::relative(d(0, 0), std::exp(-10.0), 1e-12, "stiff fast mode");
  check::relative(d(1, 1), std::exp(-0.1), 1e-14, "stiff slow mode");
  check::near(d(2, 2), 1.0, 1e-15, "zero mode");
}

//------------------------------------------------------------------------------
// Filter between events
//------------------------------------------------------------------------------
void test_filter() {
  const Params p = Params::read(kGoodFile);
  const FilterValues& f = p.filter;
  const double icp = 100e-6;
  const double c_total = f.c1 + f.c2 + f.c3;

  // charge is exactly I t whatever the split
  const Propagator pump(filter_segment(f, icp, 4e9, 1.2e9, 0.35));
  LoopState start;
  start.vc1 = 0.30;
  start.vcp = 0.34;
  start.vctrl = 0.32;
  const double t = 37e-9;
  const LoopState end = pump.at(start, t);
  const double charge = f.c1 * (end.vc1 - start.vc1) + f.c2 * (end.vcp - start.vcp) + f.c3 * (end.vctrl - start.vctrl);
  check::relative(charge, icp * t, 1e-10, "charge I t on the capacitors");

  // late in a constant current every node ramps at I / Ctot
  const LoopState late = pump.at(start, 400e-9);
  const double ramp = icp / c_total;
  check::relative(late.vcp - late.vc1, f.r1 * f.c1 * ramp, 1e-6, "R1 drop in the ramp");
  check::relative(late.vcp - late.vctrl, f.r3 * f.c3 * ramp, 1e-6, "R3 drop in the ramp");

  // no current: charge shares to one level
  const Propagator idle(filter_segment(f, 0.0, 4e9, 1.2e9, 0.35));
  LoopState kick;
  kick.vcp = kick.vctrl = 1.0;
  const LoopState shared = idle.at(kick, 2e-6);
  const double level = (f.c2 + f.c3) / c_total;
  check::relative(shared.vc1, level, 1e-9, "shared level on C1");
  check::relative(shared.vctrl, level, 1e-9, "shared level on C3");

  // R1 C1 transient of C1 and C2 alone: vcp - vc1 = I R1 C1 / (C1 + C2) (1 - exp(-t / tau))
  Segment two = filter_segment(f, icp, 4e9, 0.0, 0.35);
  two.a(1, 1) = -1.0 / (f.r1 * f.c2);
  two.a(1, 2) = 0.0;
  two.a(2, 1) = two.a(2, 2) = 0.0;
  const Propagator pair(two);
  const double tau = f.r1 * f.c1 * f.c2 / (f.c1 + f.c2);
  const double final_drop = icp * f.r1 * f.c1 / (f.c1 + f.c2);
  for (const double k : {0.5, 1.0, 3.0}) {
    const LoopState s = pair.at(LoopState{}, k * tau);
    check::relative(s.vcp - s.vc1, final_drop * (1.0 - std::exp(-k)), 1e-10,
                    "R1C1 transient at " + std::to_string(k) + " tau");
  }
}

//------------------------------------------------------------------------------
// Ring phase over a linear vctrl ramp: phi = (f0 + kvco (v - v0)) t + kvco s t^2 / 2
//------------------------------------------------------------------------------
void test_ramp_phase() {
  const double f0 = 4.0e9, kvco = 1.3e9, v0 = 0.35, slope = 2.0e6;   // V/s
  const Propagator ramp = free_segment(Matrix<3>(), {0.0, 0.0, slope}, f0, kvco, v0);
  for (const double offset : {0.0, 0.012}) {
    LoopState start;
    start.vctrl = v0 + offset;
    start.phi = 1234.25;
    const double t = 1e-9;
    const LoopState end = ramp.at(start, t);
    check::relative(end.vctrl - start.vctrl, slope * t, 1e-12, "vctrl ramp");
    const double expected = (f0 + kvco * offset) * t + 0.5 * kvco * slope * t * t;
    check::near(end.phi - start.phi, expected, 1e-11, "ramp phase, offset " + std::to_string(offset));
    check::near(ramp.frequency(end), f0 + kvco * (offset + slope * t), 1e-3, "ramp frequency");
  }
}

//------------------------------------------------------------------------------
// fb edges on a pinned ring: N cycles at f take N / f
//------------------------------------------------------------------------------
void test_fb_timing() {
  const Params p = Params::read(kGoodFile);
  const double period = 1.0 / p.ref_hz;
  const int n = 16;
  const double f = n / (period + 10e-12);

  Loop loop(p);
  loop.pin_ring(f);
  for (int cycle = 0; cycle < 40 && loop.div_clr(); ++cycle) loop.run_cycles(1);
  check::expect(!loop.div_clr(), "divider released for the search");
  const double release = loop.now();
  check::near(std::remainder(release, period), 0.0, 1e-18, "release on a ref edge");

  // counting starts at the first ring edge after release_delay_s, fb N cycles later
  const double start_edge = std::floor(f * (release + p.release_delay_s)) + 1.0;
  const double first_fb = (start_edge + n) / f + p.divider_delay_s;
  while (loop.fb_edges() == 0 && loop.now() < release + 3 * period) loop.run_cycles(1);
  check::expect(loop.fb_edges() == 1, "one fb edge after release");
  check::near(loop.last_fb_edge(), first_fb, 1e-15, "first fb edge after release");

  double previous = loop.last_fb_edge();
  for (int k = 0; k < 10; ++k) {
    const long count = loop.fb_edges();
    while (loop.fb_edges() == count) loop.run_cycles(1);
    check::near(loop.last_fb_edge() - previous, n / f, 1e-15, "fb period N / f");
    previous = loop.last_fb_edge();
  }
}

//------------------------------------------------------------------------------
// Closed loop from a phase step
//------------------------------------------------------------------------------
// Edge index where |error| first falls below a fraction of the first one
int decay_edge(const std::vector<double>& errors, double fraction) {
  for (std::size_t k = 0; k < errors.size(); ++k)
    if (std::fabs(errors[k]) < fraction * std::fabs(errors[0])) return static_cast<int>(k);
  return -1;
}

void test_closed_loop() {
  const Params p = Params::read(kGoodFile);
  StepStart start;
  start.band = 21;
  start.trim = 8;
  start.ratio = 16;
  start.vctrl_v = start.vc1_v = p.ring_vctrl_at(21, 16 * p.ref_hz);
  start.phase_error_s = 100e-12;

  const std::vector<double> late = step_response(p, start, 80);
  check::near(late[0], 100e-12, 0.1e-12, "first edge carries the step");
  check::expect(std::fabs(late[79]) < 3e-12, "step settles within 80 cycles");

  start.phase_error_s = -100e-12;
  const std::vector<double> early = step_response(p, start, 80);
  check::near(early[0], -100e-12, 0.1e-12, "negative step");
  // the given vctrl already holds the dn charge taken before the start edge, so the two are not mirrored
  check::expect(early[2] < 0 && early[2] > 0.9 * early[0], "negative step corrected by the second edge");
  check::expect(std::fabs(early[79]) < 3e-12, "negative step settles within 80 cycles");

  // decay time against 1 / (2 pi fc) of the linear loop
  const double icp = 0.5 * (p.icp_up(8, start.vctrl_v) + p.icp_dn(8, start.vctrl_v));
  const LoopPoint point{icp, p.ring_gain(21, start.vctrl_v), 16, loop_delay_s(p), p.ref_hz, loop_filter(p)};
  const double tau_c = 1.0 / (2.0 * M_PI * open_loop_margin(point).bandwidth_hz);
  const double t_decay = decay_edge(late, std::exp(-1.0)) / p.ref_hz;
  check::expect(t_decay > 0.3 * tau_c && t_decay < 3.0 * tau_c,
                "1/e decay " + std::to_string(t_decay * 1e9) + " ns against 1/(2 pi fc) " +
                    std::to_string(tau_c * 1e9) + " ns");

  start.phase_error_s = 100e-12;
  start.pump_scale = 0.25;
  const std::vector<double> slow = step_response(p, start, 80);
  check::expect(decay_edge(slow, std::exp(-1.0)) > decay_edge(late, std::exp(-1.0)), "a quarter pump decays slower");
}

//------------------------------------------------------------------------------
// Dead zone and pump headroom
//------------------------------------------------------------------------------
void test_pump_limits() {
  Params p = Params::read(kGoodFile);
  StepStart start;
  start.band = 21;
  start.trim = 8;
  start.ratio = 16;
  start.vctrl_v = start.vc1_v = p.ring_vctrl_at(21, 16 * p.ref_hz);
  start.phase_error_s = 20e-12;

  const std::vector<double> open = step_response(p, start, 6);
  p.pfd_dead_zone_s = 50e-12;
  const std::vector<double> dead = step_response(p, start, 6);
  check::expect(open[5] < 0.5 * open[0], "20 ps corrected without a dead zone");
  check::near(dead[5], dead[0], 2e-12, "20 ps left alone inside a 50 ps dead zone");

  // ring pinned 10% slow, so up widens until it is high for whole periods: cp_out stops short of vdd
  Params q = Params::read(kGoodFile);
  Loop loop(q);
  loop.pin_ring(0.9 * 16 * q.ref_hz);
  loop.run_cycles(4);
  loop.write_register(kBandSet, 21);
  loop.write_register(kTrimSet, 15);
  loop.write_register(kCtrl, 0x07);
  double highest = 0;
  for (int cycle = 0; cycle < 40; ++cycle) {
    loop.run_cycles(1);
    highest = std::max(highest, loop.vcp());
  }
  check::expect(highest > q.pump_v.back() && highest < q.vdd, "cp_out peak " + std::to_string(highest) + " V below vdd");
}

//------------------------------------------------------------------------------
// Cold starts
//------------------------------------------------------------------------------
void test_cold_start() {
  const Params p = Params::read(kGoodFile);

  const ColdStart normal = run_cold_start(p, 16, 1.0, 0.0);
  check::expect(normal.locked, "N = 16 locks");
  check::expect(normal.lock_time_s > 1.5e-6 && normal.lock_time_s < 2.5e-6,
                "lock time " + std::to_string(normal.lock_time_s * 1e6) + " us within 1.5 to 2.5 us");
  check::expect(normal.band == 21, "band 21 for 4 GHz");
  check::expect(normal.events > 1000, "events counted");

  // a ring no band can pull to the target never locks and reports the limit
  LockRule short_rule;
  short_rule.limit_s = 3e-6;
  const ColdStart slow_ring = run_cold_start(p, 16, 0.6, 0.0, short_rule);
  check::expect(!slow_ring.locked, "ring at 0.6 does not lock");
  check::near(slow_ring.lock_time_s, 3e-6, 0, "not locked reads the limit");

  // lock needs the phase error bound as well as the controller's lock
  LockRule tight = short_rule;
  tight.error_s = 0.05e-12;
  check::expect(!run_cold_start(p, 16, 1.0, 0.0, tight).locked, "lock refused with a 0.05 ps bound");

  // midway scale: the target sits halfway between the scaled bands at hold_v
  for (int n = 12; n <= 16; ++n) {
    const double s = midway_scale(p, n);
    const double target = n * p.ref_hz;
    int below = 0;
    while (below + 1 < kBands && p.ring_hz(below + 1, p.hold_v) * s <= target) ++below;
    const double f_below = p.ring_hz(below, p.hold_v) * s;
    const double f_above = p.ring_hz(below + 1, p.hold_v) * s;
    check::relative(target - f_below, f_above - target, 1e-9, "midway for N = " + std::to_string(n));
  }

  check::expect(divide_register(16) == 0x20 && divide_register(12) == 0x18 && divide_register(15) == 0x1b,
                "DIVIDE values");
}

}  // namespace

int main() {
  check::run("matrix exponential", test_expm);
  check::run("filter", test_filter);
  check::run("ramp phase", test_ramp_phase);
  check::run("fb timing", test_fb_timing);
  check::run("closed loop", test_closed_loop);
  check::run("pump limits", test_pump_limits);
  check::run("cold start", test_cold_start);
  return check::finish();
}
