//------------------------------------------------------------------------------
// loop.cpp  Event-driven PLL loop around the Verilated controller
//------------------------------------------------------------------------------
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <stdexcept>
#include <string>

#include "Vcriquad_ctrl.h"
#include "filter.h"
#include "verilated.h"

namespace criquad {

namespace {
constexpr double kNever = std::numeric_limits<double>::infinity();

// Lowest ring frequency as a fraction of the band's hold frequency, so that an
// extrapolated law far below the window never runs the phase backwards
constexpr double kRingFloor = 0.05;
}  // namespace

int divide_ratio(int m_sel, int s1, int s0) { return 4 * (3 + (m_sel & 1)) + 2 * (s1 & 1) + (s0 & 1); }

struct Loop::State {
  explicit State(const Params& p) : params(p), period(1.0 / p.ref_hz) {}

  Params params;
  double period;
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vcriquad_ctrl> ctrl;

  double t = 0;
  LoopState x;
  long events = 0;

  // reference
  long ref_index = 0;
  double next_rise = 0;
  double next_fall = 0;

  // controller outputs
  bool hold = false;
  bool div_clr = true;
  bool en = false;
  bool lock = false;
  int band = 0;
  int trim = 0;
  int ratio = 16;

  // divider
  bool counting = false;
  double count_start = kNever;
  double target_phase = 0;
  std::deque<double> fb_pending;
  bool fb_level = false;
  double fb_fall = kNever;
  long fb_count = 0;
  double fb_last = 0;

  // PFD
  bool up = false;
  bool dn = false;
  double up_since = 0;
  double dn_since = 0;
  long up_ref = -1;
  double reset_end = kNever;
  double phase_error = 0;

  // lock sampler
  long clean_ref = -1;
  bool clean_value = false;
  bool lock_clean_in = false;

  // stress
  double ring_scale = 1.0;
  double ring_pin = 0.0;
  double pump_scale = 1.0;
  bool clean_stuck = false;

  bool keep_history = false;
  std::vector<PhaseSample> history;

  //----------------------------------------------------------------------------
  // Loop laws
  //----------------------------------------------------------------------------
  void ring_law(double vctrl, double& f0, double& kvco) const {
    if (ring_pin > 0) {
      f0 = ring_pin;
      kvco = 0;
      return;
    }
    f0 = params.ring_hz(band, vctrl) * ring_scale;
    kvco = params.ring_gain(band, vctrl) * ring_scale;
    const double floor_hz = kRingFloor * params.ring_hz(band, params.hold_v) * ring_scale;
    if (f0 < floor_hz) {
      f0 = floor_hz;
      kvco = 0;
    }
  }

  bool pump_up_on() const { return up && (dn || t >= up_since + params.pfd_dead_zone_s); }
  bool pump_dn_on() const { return dn && (up || t >= dn_since + params.pfd_dead_zone_s); }

  // Pump current at cp_out. Past the last table point each side tapers to zero
  // at its rail, because the clamped table would otherwise drive cp_out beyond
  // the supply while a flag stays high for a whole period.
  double icp() const {
    if (hold || !en) return 0.0;
    const double v = x.vcp;
    const double v_low = params.pump_v.front();
    const double v_high = params.pump_v.back();
    double i = 0.0;
    if (pump_up_on()) {
      const double headroom = v > v_high ? std::clamp((params.vdd - v) / (params.vdd - v_high), 0.0, 1.0) : 1.0;
      i += params.icp_up(trim, v) * headroom;
    }
    if (pump_dn_on()) {
      const double headroom = v < v_low ? std::clamp(v / v_low, 0.0, 1.0) : 1.0;
      i -= params.icp_dn(trim, v) * headroom;
    }
    return i * pump_scale;
  }

  bool pumping() const { return !hold && en && (up || dn); }

  Propagator propagator() const {
    double f0 = 0, kvco = 0;
    ring_law(x.vctrl, f0, kvco);
    return Propagator(filter_segment(params.filter, icp(), f0, kvco, x.vctrl));
  }

  void pin_to_hold() {
    x.vc1 = x.vcp = x.vctrl = params.hold_v;
  }

  //----------------------------------------------------------------------------
  // Time between events
  //----------------------------------------------------------------------------
  double dead_zone_end() const {
    const double dz = params.pfd_dead_zone_s;
    if (dz <= 0) return kNever;
    if (up && !dn && up_since + dz > t) return up_since + dz;
    if (dn && !up && dn_since + dz > t) return dn_since + dz;
    return kNever;
  }

  double next_event() const {
    double te = std::min({next_rise, next_fall, reset_end, fb_fall, count_start, dead_zone_end()});
    if (!fb_pending.empty()) te = std::min(te, fb_pending.front());
    return te;
  }

  // Time within (0, h] where the phase reaches target, the phase known to cross
  // it; Newton on the exact phase, kept inside a bisection bracket
  static double crossing(const Propagator& prop, const LoopState& start, double target, double h) {
    double lo = 0, hi = h;
    const double f_start = prop.frequency(start);
    double tau = f_start > 0 ? (target - start.phi) / f_start : 0.5 * h;
    for (int iteration = 0; iteration < 100; ++iteration) {
      if (!(tau > lo && tau < hi)) tau = 0.5 * (lo + hi);
      const LoopState s = prop.at(start, tau);
      const double g = s.phi - target;
      if (g >= 0) hi = tau; else lo = tau;
      const double f = prop.frequency(s);
      const double next = f > 0 ? tau - g / f : 0.5 * (lo + hi);
      if (std::fabs(next - tau) < 1e-18 || hi - lo < 1e-18) return std::clamp(next, lo, hi);
      tau = next;
    }
    throw std::runtime_error("ring edge search did not converge");
  }

  // One exact step toward t_end, at most a quarter period, stopping at a ring edge that completes N
  void step(double t_end) {
    if (t_end <= t) return;
    // Shorter steps while the pump runs keep its current, taken at the step's start, close to cp_out.
    const double longest = pumping() ? period / 32 : period / 4;
    const bool last = t_end - t <= longest;
    const double h = last ? t_end - t : longest;
    const Propagator prop = propagator();

    if (counting && x.phi >= target_phase) {
      complete_count();
      return;
    }

    const LoopState y = prop.at(x, h);
    if (counting && y.phi >= target_phase) {
      const double tau = crossing(prop, x, target_phase, h);
      x = prop.at(x, tau);
      t += tau;
      if (hold) pin_to_hold();
      complete_count();
      return;
    }

    x = y;
    t = last ? t_end : t + h;
    if (hold) pin_to_hold();
  }

  void complete_count() {
    ++events;
    fb_pending.push_back(t + params.divider_delay_s);
    target_phase += ratio;
  }

  //----------------------------------------------------------------------------
  // Events
  //----------------------------------------------------------------------------
  void eval() {
    ctrl->eval();
    read_outputs();
  }

  void read_outputs() {
    const bool new_hold = ctrl->hold;
    const bool new_div_clr = ctrl->div_clr;

    if (new_hold && !hold) pin_to_hold();
    hold = new_hold;

    if (new_div_clr && !div_clr) {
      counting = false;
      count_start = kNever;
      fb_pending.clear();
    }
    if (!new_div_clr && div_clr) count_start = t + params.release_delay_s;
    div_clr = new_div_clr;

    en = ctrl->en;
    lock = ctrl->lock;
    band = ctrl->band & 31;
    trim = ctrl->trim & 15;
    ratio = divide_ratio(ctrl->m_sel, ctrl->s1, ctrl->s0);
  }

  void both_high() {
    if (reset_end == kNever) reset_end = t + params.pfd_reset_s;
  }

  void ref_rise() {
    ++ref_index;
    next_rise = static_cast<double>(ref_index + 1) * period;

    lock_clean_in = clean_stuck || (clean_ref == ref_index - 1 && clean_value);
    ctrl->lock_clean = lock_clean_in;
    ctrl->ref_clk = 1;
    eval();

    if (!up) {
      up = true;
      up_since = t;
      up_ref = ref_index;
      if (dn) both_high();
    }
  }

  void ref_fall() {
    next_fall += period;
    ctrl->ref_clk = 0;
    eval();
  }

  void fb_rise() {
    fb_pending.pop_front();
    ++fb_count;
    fb_last = t;
    if (fb_level) {
      ctrl->fb_clk = 0;
      eval();
    }
    fb_level = true;
    ctrl->fb_clk = 1;
    eval();
    fb_fall = t + 0.25 * period;

    if (!dn) {
      dn = true;
      dn_since = t;
      if (up) both_high();
    }
  }

  void fb_drop() {
    fb_fall = kNever;
    fb_level = false;
    ctrl->fb_clk = 0;
    eval();
  }

  void pfd_reset() {
    reset_end = kNever;
    phase_error = dn_since - up_since;
    clean_ref = up_ref;
    clean_value = std::fabs(phase_error) < params.lock_window_s;
    if (keep_history) history.push_back({up_ref, up_since, phase_error});
    up = dn = false;
  }

  // The first ring edge after the release delay is count zero, so the first
  // fb edge follows N ring cycles after it.
  void start_count() {
    count_start = kNever;
    counting = true;
    target_phase = std::floor(x.phi) + 1.0 + ratio;
  }

  // Earliest due event; fb clock low before a new fb edge, fb before ref at a tie
  void process_event() {
    ++events;
    if (fb_fall <= t) return fb_drop();
    if (count_start <= t) return start_count();
    if (!fb_pending.empty() && fb_pending.front() <= t) return fb_rise();
    if (next_fall <= t) return ref_fall();
    if (next_rise <= t) return ref_rise();
    if (reset_end <= t) return pfd_reset();
    throw std::logic_error("loop event at " + std::to_string(t) + " s has no handler");
  }

  void run_until(double t_end) {
    for (;;) {
      const double te = next_event();
      if (te <= t) {
        process_event();
        continue;
      }
      if (t >= t_end) break;
      step(std::min(te, t_end));
    }
  }
};

//------------------------------------------------------------------------------
// Construction and controller access
//------------------------------------------------------------------------------

Loop::Loop(const Params& params) : state_(std::make_unique<State>(params)) {
  State& s = *state_;
  s.context = std::make_unique<VerilatedContext>();
  s.ctrl = std::make_unique<Vcriquad_ctrl>(s.context.get(), "criquad_ctrl");
  s.next_rise = s.period;
  s.next_fall = 1.5 * s.period;
  s.pin_to_hold();

  s.ctrl->ref_clk = 0;
  s.ctrl->fb_clk = 0;
  s.ctrl->lock_clean = 0;
  s.ctrl->reg_we = 0;
  s.ctrl->reg_addr = 0;
  s.ctrl->reg_wdata = 0;
  // Verilator starts every flop at zero with no reset edge, so rst_n is
  // pulsed to give the asynchronous reset a falling edge.
  s.ctrl->rst_n = 1;
  s.eval();
  s.ctrl->rst_n = 0;
  s.eval();
  s.ctrl->rst_n = 1;
  s.eval();
  s.div_clr = true;
  s.counting = false;
  s.count_start = kNever;
}

Loop::~Loop() {
  if (state_ && state_->ctrl) state_->ctrl->final();
}

void Loop::set_reset(bool asserted) {
  state_->ctrl->rst_n = asserted ? 0 : 1;
  state_->eval();
}

void Loop::write_register(int address, int value) {
  State& s = *state_;
  s.ctrl->reg_addr = address & 15;
  s.ctrl->reg_wdata = value & 255;
  s.ctrl->reg_we = 1;
  s.eval();
  s.run_until(s.next_rise);
  s.ctrl->reg_we = 0;
  s.eval();
}

int Loop::read_register(int address) {
  State& s = *state_;
  s.ctrl->reg_addr = address & 15;
  s.eval();
  return s.ctrl->reg_rdata;
}

//------------------------------------------------------------------------------
// Time
//------------------------------------------------------------------------------

void Loop::run_cycles(int ref_cycles) { state_->run_until(state_->t + ref_cycles * state_->period); }
void Loop::run_until(double seconds) { state_->run_until(seconds); }
double Loop::now() const { return state_->t; }
long Loop::ref_edges() const { return state_->ref_index; }
long Loop::events() const { return state_->events; }

//------------------------------------------------------------------------------
// Outputs and state
//------------------------------------------------------------------------------

bool Loop::lock() const { return state_->lock; }
bool Loop::hold() const { return state_->hold; }
bool Loop::div_clr() const { return state_->div_clr; }
bool Loop::en() const { return state_->en; }
int Loop::band() const { return state_->band; }
int Loop::trim() const { return state_->trim; }
int Loop::ratio() const { return state_->ratio; }

double Loop::vctrl() const { return state_->x.vctrl; }
double Loop::vc1() const { return state_->x.vc1; }
double Loop::vcp() const { return state_->x.vcp; }
double Loop::ring_phase() const { return state_->x.phi; }
double Loop::phase_error() const { return state_->phase_error; }
long Loop::fb_edges() const { return state_->fb_count; }
double Loop::last_fb_edge() const { return state_->fb_last; }
bool Loop::lock_clean() const { return state_->lock_clean_in; }
const std::vector<PhaseSample>& Loop::phase_history() const { return state_->history; }
void Loop::keep_history(bool on) { state_->keep_history = on; }

double Loop::ring_hz() const {
  double f0 = 0, kvco = 0;
  state_->ring_law(state_->x.vctrl, f0, kvco);
  return f0;
}

//------------------------------------------------------------------------------
// Stress
//------------------------------------------------------------------------------

void Loop::scale_ring(double factor) { state_->ring_scale = factor; }
void Loop::pin_ring(double hz) { state_->ring_pin = hz; }
void Loop::scale_pump(double factor) { state_->pump_scale = factor; }
void Loop::kick_phase(double seconds) { state_->x.phi -= seconds * ring_hz(); }
void Loop::stick_lock_clean(bool on) { state_->clean_stuck = on; }

void Loop::set_ring_phase(double cycles) {
  LoopState& x = state_->x;
  x.phi = std::floor(x.phi) + (cycles - std::floor(cycles));
}

//------------------------------------------------------------------------------
// Step start
//------------------------------------------------------------------------------

void Loop::start_step(double phase_error_s, double vctrl_v, double vc1_v) {
  State& s = *state_;
  if (s.hold || s.div_clr) throw std::logic_error("start_step needs the loop released (hold and div_clr low)");

  s.run_until(s.next_rise);
  const double t_ref = s.t;

  s.x.vc1 = vc1_v;
  s.x.vcp = vctrl_v;
  s.x.vctrl = vctrl_v;

  s.fb_pending.clear();
  s.count_start = kNever;
  s.counting = true;
  s.reset_end = kNever;
  s.up = true;
  s.up_since = t_ref;
  s.up_ref = s.ref_index;
  s.dn = false;

  // Place the ring edge that completes N so that its fb edge lands at the error.
  double f0 = 0, kvco = 0;
  s.ring_law(vctrl_v, f0, kvco);
  const double edge = t_ref + phase_error_s - s.params.divider_delay_s;
  const double base = std::floor(s.x.phi) + 8.0;
  if (edge >= t_ref) {
    s.x.phi = base - f0 * (edge - t_ref);
    s.target_phase = base;
  } else {
    s.x.phi = base + f0 * (t_ref - edge);
    s.target_phase = base + s.ratio;
    if (phase_error_s > 0) {
      s.fb_pending.push_back(t_ref + phase_error_s);
    } else {
      s.dn = true;
      s.dn_since = t_ref + phase_error_s;
      s.both_high();
    }
  }
}

}  // namespace criquad
