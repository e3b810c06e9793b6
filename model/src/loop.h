//------------------------------------------------------------------------------
// loop.h  Event-driven PLL loop around the Verilated controller
//------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "params.h"

class Vcriquad_ctrl;
class VerilatedContext;

namespace criquad {

// One ref-to-fb comparison of the PFD, fb late positive
struct PhaseSample {
  long ref_edge;
  double ref_time;
  double error_s;
};

class Loop {
 public:
  // The controller is reset and released at time 0, so the sequencer starts at once.
  explicit Loop(const Params& params);
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  //----------------------------------------------------------------------------
  // Controller access
  //----------------------------------------------------------------------------
  void set_reset(bool asserted);                 // rst_n low while asserted
  void write_register(int address, int value);   // one ref cycle with reg_we high
  int read_register(int address);                // reg_rdata, no clock needed

  //----------------------------------------------------------------------------
  // Time
  //----------------------------------------------------------------------------
  void run_cycles(int ref_cycles);   // whole reference periods from now
  void run_until(double seconds);
  double now() const;
  long ref_edges() const;            // rising ref edges so far
  long events() const;               // loop events handled so far

  //----------------------------------------------------------------------------
  // Controller outputs
  //----------------------------------------------------------------------------
  bool lock() const;
  bool hold() const;
  bool div_clr() const;
  bool en() const;
  int band() const;
  int trim() const;
  int ratio() const;                 // N = 4M + S from m_sel, s1, s0

  //----------------------------------------------------------------------------
  // Loop state
  //----------------------------------------------------------------------------
  double vctrl() const;
  double vc1() const;
  double vcp() const;                // cp_out, across C2
  double ring_hz() const;            // at the present vctrl and band
  double ring_phase() const;         // cycles since time 0
  double phase_error() const;        // last ref-to-fb error (s, fb late positive)
  long fb_edges() const;             // fb edges at the PFD so far
  double last_fb_edge() const;       // time of the latest one
  bool lock_clean() const;           // value last given to the controller
  const std::vector<PhaseSample>& phase_history() const;
  void keep_history(bool on);        // off by default

  //----------------------------------------------------------------------------
  // Stress for the logic bench
  //----------------------------------------------------------------------------
  void scale_ring(double factor);    // every band frequency times factor from now on
  void pin_ring(double hz);          // ring fixed at hz, vctrl has no effect; 0 unpins
  void kick_phase(double seconds);   // fb edges later by seconds from now on
  void scale_pump(double factor);
  void set_ring_phase(double cycles);  // fraction of a ring cycle, whole edges counted kept
  void stick_lock_clean(bool on);    // lock_clean high at every ref edge, as a failed sampler

  //----------------------------------------------------------------------------
  // Step start for the loop bench comparison
  //----------------------------------------------------------------------------
  // Runs to the next rising ref edge, then sets the filter (cp_out and vctrl at
  // vctrl_v, C1 at vc1_v) and places the divider so that the fb edge paired
  // with that ref edge lands phase_error_s after it. The controller is left as
  // it is, so call this after the loop release of a warm start.
  void start_step(double phase_error_s, double vctrl_v, double vc1_v);

 private:
  struct State;
  std::unique_ptr<State> state_;
};

// N = 4M + S with M = 3 + m_sel
int divide_ratio(int m_sel, int s1, int s0);

// Register addresses of criquad_ctrl
enum Register : int {
  kCtrl = 0,
  kDivide = 1,
  kBandSet = 2,
  kTrimSet = 3,
  kTrimBase = 4,
  kTrimSlope = 5,
  kOffset12 = 6,
  kStatus = 11,
  kBandInUse = 12,
  kTrimInUse = 13,
  kCount = 14,
  kId = 15,
};

}  // namespace criquad
