//------------------------------------------------------------------------------
// logic_bench.cpp  Self-checking bench of criquad_ctrl around the loop model
//------------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <exception>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"

using namespace criquad;

namespace {

//------------------------------------------------------------------------------
// Controller facts
//------------------------------------------------------------------------------
constexpr int kTargetCount = 64;
constexpr int kCountSpread = 2;
constexpr int kEndSpread = 5;                      // band 0 fast or band 31 slow
constexpr long kStartCycles = 2 + 1 + 16;          // reset release, RESET, BIAS
constexpr long kSearchCycles = 6 * 68;
constexpr long kReleaseCycles = 2;                 // TRIM, RELEASE
constexpr long kLockWaitCycles = 256;
constexpr long kFirstTry = kStartCycles + kSearchCycles + kReleaseCycles + kLockWaitCycles;
constexpr long kWindow = 256;
constexpr long kCleanCycles = 32;
constexpr long kCountLoss = kWindow + 1;           // ref edges from lock to its fall by count

// STATUS bits above lock, and states
constexpr int kLostBit = 1 << 1;
constexpr int kCalFailBit = 1 << 2;
constexpr int kLockFailBit = 1 << 3;
constexpr int kRegErrorBit = 1 << 4;

enum SequencerState { kReset, kBias, kSearch, kTrim, kRelease, kLockWait, kLocked, kFail };

int divide_code(int n) { return n == 16 ? (4 << 3) : ((3 << 3) | (n - 12)); }

int status(Loop& loop) { return loop.read_register(kStatus); }
int state_of(Loop& loop) { return status(loop) >> 5; }

// Cycles until done() holds, tested after every ref cycle; -1 past the limit
long wait_for(Loop& loop, long limit, const std::function<bool()>& done) {
  for (long cycle = 1; cycle <= limit; ++cycle) {
    loop.run_cycles(1);
    if (done()) return cycle;
  }
  return -1;
}

// Cycles that lock stays high, up to the limit
long lock_held(Loop& loop, long limit) {
  for (long cycle = 0; cycle < limit; ++cycle) {
    loop.run_cycles(1);
    if (!loop.lock()) return cycle;
  }
  return limit;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

//------------------------------------------------------------------------------
// Bench
//------------------------------------------------------------------------------
class Bench {
 public:
  Bench(const Params& params, std::string label) : params_(params), label_(std::move(label)) {}

  int failures() const { return failures_; }
  int cases() const { return cases_; }

  void run() {
    lock_from_reset();
    midway_bands();
    band_edges();
    unreachable_ring();
    end_bands();
    pinned_off();
    drift_after_lock();
    loss_by_count();
    write_mid_search();
    frequency_step();
    phase_kicks();
    lock_wait_timeout();
    invalid_divide();
    reset_mid_search();
    warm_start();
    trim_law();
  }

 private:
  Params params_;
  std::string label_;
  int failures_ = 0;
  int cases_ = 0;
  int reference_band_ = -1;
  int reference_trim_ = -1;
  long reference_lock_ = -1;

  void record(const std::string& name, bool pass, const std::string& detail) {
    ++cases_;
    if (!pass) ++failures_;
    std::printf("case %s/%s: %s %s\n", label_.c_str(), name.c_str(), pass ? "pass" : "FAIL",
                detail.c_str());
    std::fflush(stdout);
  }

  long cycle_now(const Loop& loop) const { return std::lround(loop.now() * params_.ref_hz); }
  double target_hz(int n) const { return n * params_.ref_hz; }
  double band_hz(int band, double scale) const { return scale * params_.ring_hz(band, params_.hold_v); }

  // Slower band of the pair that brackets the target at the hold level, or -1
  int bracket(int n, double scale) const {
    for (int band = 0; band + 1 < kBands; ++band)
      if (band_hz(band, scale) <= target_hz(n) && target_hz(n) < band_hz(band + 1, scale)) return band;
    return -1;
  }

  // Ring scale that puts the target midway (in ratio) between a band pair
  double midway_scale(int n) const {
    const int band = std::max(0, bracket(n, 1.0));
    return target_hz(n) / std::sqrt(band_hz(band, 1.0) * band_hz(band + 1, 1.0));
  }

  // A loop just out of reset at N = 16, or restarted at ratio n by the DIVIDE
  // write once the register port is out of reset
  std::unique_ptr<Loop> start(const Params& params, int n) {
    auto loop = std::make_unique<Loop>(params);
    if (n != 16) {
      loop->run_cycles(4);
      loop->write_register(kDivide, divide_code(n));
    }
    return loop;
  }

  struct LockRun {
    long cycles = -1;      // from the start to lock, -1 for none
    long released = -1;    // from the start to hold falling
    int band = -1;
    int trim = -1;
    int count = -1;
    int status = 0;
  };

  LockRun run_to_lock(Loop& loop, long limit) {
    LockRun run;
    long cycle = 0;
    run.cycles = wait_for(loop, limit, [&] {
      ++cycle;
      if (run.released < 0 && !loop.hold()) run.released = cycle;
      return loop.lock();
    });
    run.band = loop.band();
    run.trim = loop.trim();
    run.count = loop.read_register(kCount);
    run.status = status(loop);
    return run;
  }

  bool count_ok(int count) const { return std::abs(count - kTargetCount) <= kCountSpread; }

  // Lock needs 32 clean cycles after the release
  static bool clean_run_ok(const LockRun& run) {
    return run.released > 0 && run.cycles - run.released >= kCleanCycles;
  }

  //----------------------------------------------------------------------------
  // Lock from reset for N = 12 to 16
  //----------------------------------------------------------------------------
  void lock_from_reset() {
    for (int n = 12; n <= 16; ++n) {
      auto loop = start(params_, n);
      const LockRun run = run_to_lock(*loop, kFirstTry);
      const long lock_cycle = cycle_now(*loop);
      const long held = run.cycles > 0 ? lock_held(*loop, 4 * kWindow) : 0;
      const int low = bracket(n, 1.0);
      const bool band_ok = run.band == low || run.band == low + 1;
      const bool pass = run.cycles > 0 && clean_run_ok(run) && band_ok && count_ok(run.count) &&
                        held == 4 * kWindow && !(status(*loop) & (kLostBit | kCalFailBit | kLockFailBit));
      record(format("lock_n%d", n), pass,
             format("lock %.3f us (%ld cycles after release), band %d (bracket %d/%d), count %d, trim %d, "
                    "held %ld cycles",
                    run.cycles * 1e6 / params_.ref_hz, run.cycles - run.released, run.band, low, low + 1,
                    run.count, run.trim, held));
      if (n == 16) {
        reference_band_ = run.band;
        reference_trim_ = run.trim;
        reference_lock_ = run.cycles > 0 ? lock_cycle : -1;
      }
    }
  }

  //----------------------------------------------------------------------------
  // Target midway between bands, fb start phase swept
  //----------------------------------------------------------------------------
  // The release delay moves the first fb edge through a whole ref period and
  // the ring phase through a ring cycle, so every window sees a new fb phase.
  // With exact set, the band that meets the target must be kept.
  void phase_sweep(const std::string& name, int n, double scale, int phases, int exact = -1) {
    for (int k = 0; k < phases; ++k) {
      Params params = params_;
      params.release_delay_s = params_.release_delay_s + k / (phases * params_.ref_hz);
      auto loop = std::make_unique<Loop>(params);
      loop->scale_ring(scale);
      loop->set_ring_phase(static_cast<double>(k) / phases);
      loop->run_cycles(4);
      if (n != 16) loop->write_register(kDivide, divide_code(n));
      const LockRun run = run_to_lock(*loop, 3 * kFirstTry);
      const int low = bracket(n, scale);
      const bool band_ok = exact >= 0 ? run.band == exact : run.band == low || run.band == low + 1;
      const bool pass = run.cycles > 0 && clean_run_ok(run) && band_ok &&
                        !(run.status & (kCalFailBit | kLockFailBit));
      record(format("%s_n%d_phase%d", name.c_str(), n, k), pass,
             format("lock %.3f us (%ld cycles after release), band %d (bracket %d/%d), count %d, cal_fail %d",
                    run.cycles * 1e6 / params_.ref_hz, run.cycles - run.released, run.band, low, low + 1,
                    run.count, (run.status & kCalFailBit) ? 1 : 0));
    }
  }

  void midway_bands() {
    for (int n : {16, 12}) phase_sweep("midway", n, midway_scale(n), 8);
  }

  // Target 1.5% inside each band of the pair, then on a band itself, where
  // either neighbour reads about two counts off
  void band_edges() {
    const int n = 14;
    const int low = bracket(n, 1.0);
    phase_sweep("near_upper", n, target_hz(n) / (0.985 * band_hz(low + 1, 1.0)), 4);
    phase_sweep("near_lower", n, target_hz(n) / (1.015 * band_hz(low, 1.0)), 4);
    for (int ratio : {13, 16}) {
      const int band = bracket(ratio, 1.0);
      phase_sweep("on_band", ratio, target_hz(ratio) / band_hz(band, 1.0), 4, band);
    }
  }

  //----------------------------------------------------------------------------
  // Calibration that cannot succeed
  //----------------------------------------------------------------------------
  void unreachable(const std::string& name, const std::function<void(Loop&)>& stress) {
    auto loop = std::make_unique<Loop>(params_);
    stress(*loop);
    const long bound = kStartCycles + kSearchCycles + 8;
    const long failed = wait_for(*loop, bound, [&] { return (status(*loop) & kCalFailBit) != 0; });
    const long after = wait_for(*loop, 4 * kWindow, [&] { return loop->lock() || !loop->hold(); });
    const int state = state_of(*loop);
    const bool pass = failed > 0 && after < 0 && state == kFail && loop->hold() && !loop->lock() &&
                      !loop->div_clr();
    record(name, pass,
           format("cal_fail after %ld cycles (bound %ld), state %d, hold %d, lock %d, band %d, count %d",
                  failed, bound, state, loop->hold() ? 1 : 0, loop->lock() ? 1 : 0, loop->band(),
                  loop->read_register(kCount)));
  }

  void unreachable_ring() {
    unreachable("ring_too_slow", [](Loop& loop) { loop.scale_ring(0.5); });
    unreachable("ring_too_fast", [](Loop& loop) { loop.scale_ring(2.5); });
    unreachable("fb_stopped", [](Loop& loop) { loop.pin_ring(1e6); });
  }

  //----------------------------------------------------------------------------
  // Target beyond an end band at the hold level
  //----------------------------------------------------------------------------
  // Band 0 counts 3.5 fast at N = 12, and band 31 3.5 slow at N = 16, which
  // only the end spread accepts; each window still holds the target, so the
  // loop must lock on that band. Two counts beyond the end spread must still
  // fail the calibration.
  double end_scale(int n, int band, double count) const {
    return count / kTargetCount * target_hz(n) / band_hz(band, 1.0);
  }

  void end_bands() {
    phase_sweep("end_band0_fast", 12, end_scale(12, 0, kTargetCount + 3.5), 4, 0);
    phase_sweep("end_band31_slow", 16, end_scale(16, kBands - 1, kTargetCount - 3.5), 4, kBands - 1);
    unreachable("end_band0_beyond", [this](Loop& loop) {
      loop.scale_ring(end_scale(12, 0, kTargetCount + kEndSpread + 2));
      loop.run_cycles(4);
      loop.write_register(kDivide, divide_code(12));
    });
  }

  //----------------------------------------------------------------------------
  // Ring pinned 0.8% off: lock must never be asserted
  //----------------------------------------------------------------------------
  void pinned_off() {
    const int n = 16;
    auto loop = std::make_unique<Loop>(params_);
    loop->pin_ring(1.008 * target_hz(n));
    const long bound = 2 * kFirstTry + 64;
    const long locked = wait_for(*loop, bound, [&] { return loop->lock(); });
    const int state = state_of(*loop);
    const bool pass = locked < 0 && (status(*loop) & kLockFailBit) && loop->hold();
    record("pinned_0p8pct", pass,
           format("lock seen at cycle %ld (none is -1), state %d after %ld cycles, lock_fail %d",
                  locked, state, bound, (status(*loop) & kLockFailBit) ? 1 : 0));
  }

  //----------------------------------------------------------------------------
  // 0.8% drift after lock, stepped and pinned
  //----------------------------------------------------------------------------
  void drift_after_lock() {
    for (bool pinned : {false, true}) {
      auto loop = start(params_, 16);
      const LockRun run = run_to_lock(*loop, kFirstTry);
      loop->run_cycles(kWindow);
      const bool steady = loop->lock();
      if (pinned) loop->pin_ring(1.008 * loop->ring_hz());
      else        loop->scale_ring(1.008);
      const long lost = wait_for(*loop, kWindow, [&] { return !loop->lock(); });
      const bool sticky = status(*loop) & kLostBit;
      const bool pass = run.cycles > 0 && steady && lost > 0 && sticky;
      record(pinned ? "drift_pinned_0p8pct" : "drift_step_0p8pct", pass,
             format("locked %d, lock lost after %ld cycles (window %ld), lost bit %d",
                    steady ? 1 : 0, lost, kWindow, sticky ? 1 : 0));
    }
  }

  //----------------------------------------------------------------------------
  // Loss of lock by the fb count alone
  //----------------------------------------------------------------------------
  // lock_clean is held high from the lock edge on, as a failed sampler would
  // hold it, so only the fb count can see the pinned ring. Its first window
  // spans the 256 cycles after the lock edge, and the sequencer drops lock at
  // the edge that follows. Edges are counted rather than run_cycles calls,
  // whose accumulated time can stop just short of an edge.
  void loss_by_count() {
    const int n = 16;
    struct Offset {
      const char* name;
      double factor;
    };
    const Offset offsets[] = {
        {"count_loss_slow_1p5pct", 0.985},
        {"count_loss_fast_1p5pct", 1.015},
        {"count_held_on_target", 1.0},
    };
    for (const Offset& offset : offsets) {
      auto loop = start(params_, n);
      const LockRun run = run_to_lock(*loop, kFirstTry);
      const long lock_edge = loop->ref_edges();
      const long fb_start = loop->fb_edges();
      loop->stick_lock_clean(true);
      loop->pin_ring(offset.factor * target_hz(n));
      const bool dropped = wait_for(*loop, 4 * kWindow, [&] { return !loop->lock(); }) > 0;
      const long edges = loop->ref_edges() - lock_edge;
      const long fb_counted = loop->fb_edges() - fb_start;
      const bool sticky = status(*loop) & kLostBit;
      const bool expected = offset.factor != 1.0 ? dropped && edges > kWindow && edges <= kCountLoss && sticky
                                                 : !dropped && !sticky;
      record(offset.name, run.cycles > 0 && expected,
             format("lock %s %ld ref edges after lock (bound %ld), fb edges %ld, lost bit %d",
                    dropped ? "fell" : "held", edges, kCountLoss, fb_counted, sticky ? 1 : 0));
    }
  }

  //----------------------------------------------------------------------------
  // Register writes in mid-search
  //----------------------------------------------------------------------------
  void write_mid_search() {
    struct Write {
      const char* name;
      std::vector<std::pair<int, int>> writes;   // address, value, 100 cycles apart
      bool restarts;
    };
    const std::vector<Write> writes = {
        {"write_divide_same", {{kDivide, divide_code(16)}}, true},
        {"write_divide_other", {{kDivide, divide_code(12)}, {kDivide, divide_code(16)}}, true},
        {"write_trim_base", {{kTrimBase, 0}}, false},
    };
    for (const Write& write : writes) {
      auto loop = std::make_unique<Loop>(params_);
      loop->run_cycles(4);
      const int base = loop->read_register(kTrimBase);
      wait_for(*loop, kFirstTry, [&] { return state_of(*loop) == kSearch; });
      loop->run_cycles(200);
      const long searched = cycle_now(*loop);
      for (std::size_t i = 0; i < write.writes.size(); ++i) {
        if (i) loop->run_cycles(100);
        const int value = write.writes[i].first == kTrimBase ? base : write.writes[i].second;
        loop->write_register(write.writes[i].first, value);
      }
      const LockRun run = run_to_lock(*loop, 2 * kFirstTry);
      const long lock_at = run.cycles > 0 ? cycle_now(*loop) : -1;
      bool pass = run.cycles > 0 && run.band == reference_band_ && count_ok(run.count);
      if (!write.restarts) pass = pass && lock_at == reference_lock_;
      record(write.name, pass,
             format("written at cycle %ld, lock at cycle %ld (clean %ld), band %d (clean %d), count %d",
                    searched, lock_at, reference_lock_, run.band, reference_band_, run.count));
    }
  }

  //----------------------------------------------------------------------------
  // Loss of lock and relock
  //----------------------------------------------------------------------------
  struct Relock {
    bool locked = false;
    long lost = -1;
    long relocked = -1;
    int band_before = -1;
    int band_after = -1;
    bool sticky = false;
  };

  Relock lose_and_relock(const std::function<void(Loop&)>& disturb, long loss_limit) {
    Relock result;
    auto loop = start(params_, 16);
    result.locked = run_to_lock(*loop, kFirstTry).cycles > 0;
    loop->run_cycles(kWindow);
    result.locked = result.locked && loop->lock();
    result.band_before = loop->band();
    disturb(*loop);
    result.lost = wait_for(*loop, loss_limit, [&] { return !loop->lock(); });
    result.sticky = status(*loop) & kLostBit;
    if (result.lost > 0) result.relocked = run_to_lock(*loop, 2 * kFirstTry).cycles;
    result.band_after = loop->band();
    if (result.relocked > 0) {
      loop->write_register(kStatus, kLostBit);
      result.sticky = result.sticky && !(status(*loop) & kLostBit);
    }
    return result;
  }

  void frequency_step() {
    const Relock r = lose_and_relock([](Loop& loop) { loop.scale_ring(1.10); }, kWindow);
    const bool pass = r.locked && r.lost > 0 && r.sticky && r.relocked > 0 && r.band_after < r.band_before;
    record("frequency_step_10pct", pass,
           format("lost after %ld cycles, relock after %ld cycles, band %d to %d, lost bit set and cleared %d",
                  r.lost, r.relocked, r.band_before, r.band_after, r.sticky ? 1 : 0));
  }

  void phase_kicks() {
    const Relock r = lose_and_relock([](Loop& loop) { loop.kick_phase(400e-12); }, 64);
    const bool pass = r.locked && r.lost > 0 && r.sticky && r.relocked > 0;
    record("kick_400ps", pass,
           format("lost after %ld cycles, relock after %ld cycles, band %d to %d, lost bit set and cleared %d",
                  r.lost, r.relocked, r.band_before, r.band_after, r.sticky ? 1 : 0));

    // A kick inside the lock window must not drop lock
    auto loop = start(params_, 16);
    const bool locked = run_to_lock(*loop, kFirstTry).cycles > 0;
    loop->run_cycles(kWindow);
    loop->kick_phase(15e-12);
    const long held = lock_held(*loop, 4 * kWindow);
    record("kick_15ps_held", locked && held == 4 * kWindow,
           format("locked %d, lock held %ld of %ld cycles", locked ? 1 : 0, held, 4 * kWindow));
  }

  //----------------------------------------------------------------------------
  // Lock-wait time-out with the pump off
  //----------------------------------------------------------------------------
  void lock_wait_timeout() {
    const int n = 16;
    auto loop = std::make_unique<Loop>(params_);
    loop->scale_ring(midway_scale(n));
    loop->scale_pump(0.0);
    const long bound = 2 * kFirstTry + 16;
    const long failed = wait_for(*loop, bound, [&] { return (status(*loop) & kLockFailBit) != 0; });
    const bool quiet = wait_for(*loop, 4 * kWindow, [&] { return loop->lock() || !loop->hold(); }) < 0;
    const bool held_fail = state_of(*loop) == kFail && loop->hold() && !loop->lock();
    record("lock_wait_timeout", failed > 0 && quiet && held_fail,
           format("lock_fail after %ld cycles (bound %ld), state %d, hold %d, lock %d", failed, bound,
                  state_of(*loop), loop->hold() ? 1 : 0, loop->lock() ? 1 : 0));

    // A restart write with the pump back clears lock_fail and locks
    loop->scale_pump(1.0);
    loop->write_register(kCtrl, 1);
    const LockRun run = run_to_lock(*loop, 2 * kFirstTry);
    record("restart_after_lock_fail", run.cycles > 0 && !(run.status & (kLockFailBit | kCalFailBit)),
           format("lock after %ld cycles, status 0x%02x", run.cycles, run.status));
  }

  //----------------------------------------------------------------------------
  // Refused DIVIDE writes
  //----------------------------------------------------------------------------
  void invalid_divide() {
    struct Refused {
      const char* name;
      int code;
    };
    const Refused refused[] = {
        {"divide_n17", (4 << 3) | 1},
        {"divide_n11", (2 << 3) | 3},
        {"divide_s_over_m", (3 << 3) | 4},
    };
    auto loop = start(params_, 16);
    const bool locked = run_to_lock(*loop, kFirstTry).cycles > 0;
    for (const Refused& write : refused) {
      loop->write_register(kDivide, write.code);
      const bool error = status(*loop) & kRegErrorBit;
      const long held = lock_held(*loop, 2 * kWindow);
      const int divide = loop->read_register(kDivide);
      const int state = state_of(*loop);
      loop->write_register(kStatus, kRegErrorBit);
      const bool cleared = !(status(*loop) & kRegErrorBit);
      const bool pass = locked && error && cleared && loop->ratio() == 16 && divide == divide_code(16) &&
                        held == 2 * kWindow && state == kLocked;
      record(write.name, pass,
             format("reg_error %d then cleared %d, ratio %d, DIVIDE 0x%02x, lock held %ld of %ld cycles, state %d",
                    error ? 1 : 0, cleared ? 1 : 0, loop->ratio(), divide, held, 2 * kWindow, state));
    }
  }

  //----------------------------------------------------------------------------
  // Reset in mid-search
  //----------------------------------------------------------------------------
  void reset_mid_search() {
    auto loop = std::make_unique<Loop>(params_);
    loop->write_register(kBandSet, 3);
    wait_for(*loop, kFirstTry, [&] { return state_of(*loop) == kSearch; });
    loop->run_cycles(150);
    loop->set_reset(true);
    loop->run_cycles(5);
    const bool reset_values = !loop->lock() && !loop->en() && loop->div_clr() && loop->hold() &&
                              loop->band() == 16 && loop->trim() == 8 && loop->ratio() == 16 &&
                              loop->read_register(kStatus) == 0 && loop->read_register(kBandSet) == 16;
    loop->set_reset(false);
    const LockRun run = run_to_lock(*loop, kFirstTry);
    const bool pass = reset_values && run.cycles > 0 && run.band == reference_band_;
    record("reset_mid_search", pass,
           format("reset values %d, lock %ld cycles after release (clean start %ld), band %d (clean %d)",
                  reset_values ? 1 : 0, run.cycles, reference_lock_, run.band, reference_band_));
  }

  //----------------------------------------------------------------------------
  // Warm start and trim law
  //----------------------------------------------------------------------------
  void warm_start() {
    auto loop = std::make_unique<Loop>(params_);
    loop->run_cycles(4);
    loop->write_register(kBandSet, reference_band_);
    loop->write_register(kTrimSet, reference_trim_);
    loop->write_register(kCtrl, 0x07);
    const long bound = kStartCycles + kReleaseCycles + kLockWaitCycles;
    const LockRun run = run_to_lock(*loop, bound);
    const bool pass = run.cycles > 0 && run.band == reference_band_ && run.trim == reference_trim_;
    record("warm_start", pass,
           format("lock after %ld cycles (bound %ld), band %d trim %d (set %d and %d)", run.cycles, bound,
                  run.band, run.trim, reference_band_, reference_trim_));
  }

  void trim_law() {
    const int base = 5, slope = -16, offset = 18;
    auto loop = std::make_unique<Loop>(params_);
    loop->run_cycles(4);
    loop->write_register(kTrimBase, base);
    loop->write_register(kTrimSlope, slope & 0xff);
    loop->write_register(kOffset12 + 4, offset);
    loop->write_register(kCtrl, 1);
    wait_for(*loop, kFirstTry, [&] { return !loop->hold(); });
    const int band = loop->band();
    const int expected = std::clamp(base + static_cast<int>(std::floor(slope * (band - offset) / 8.0)), 0, 15);
    record("trim_law", loop->trim() == expected && loop->read_register(kTrimInUse) == expected,
           format("band %d, trim %d, law gives %d", band, loop->trim(), expected));
  }
};

}  // namespace

//------------------------------------------------------------------------------
// Main
//------------------------------------------------------------------------------
int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: logic_bench PARAMS [PARAMS ...]\n");
    return 2;
  }

  int failures = 0;
  int cases = 0;
  try {
    std::vector<std::pair<Params, std::string>> sets;
    for (int i = 1; i < argc; ++i) {
      std::string label = argv[i];
      label = label.substr(label.find_last_of('/') + 1);
      label = label.substr(0, label.find_last_of('.'));
      sets.emplace_back(Params::read(argv[i]), label);
    }
    for (auto& [params, label] : sets) {
      Bench bench(params, label);
      bench.run();
      failures += bench.failures();
      cases += bench.cases();
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 1;
  }

  std::printf("cpu_minutes = %.3f\n", std::clock() / static_cast<double>(CLOCKS_PER_SEC) / 60.0);
  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
