//------------------------------------------------------------------------------
// criquad_model.cpp  Loop model figures and step runs of one corner
//------------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "cold_start.h"
#include "jitter.h"
#include "loop.h"
#include "loop_points.h"
#include "params.h"
#include "step_run.h"

using namespace criquad;

namespace {

const char* kUsage =
    "usage: criquad_model PARAMS [--csv DIR]\n"
    "       criquad_model PARAMS --step --band B --trim T --ratio N --phase-error S --vctrl V [--vc1 V] --cycles K\n";

[[noreturn]] void usage_error(const std::string& what) {
  std::fprintf(stderr, "criquad_model: %s\n%s", what.c_str(), kUsage);
  std::exit(2);
}

struct Options {
  std::string params;
  std::string csv_dir;
  bool step = false;
  std::map<std::string, std::string> values;
};

double number(const Options& options, const std::string& name, bool required = true, double fallback = 0) {
  const auto found = options.values.find(name);
  if (found == options.values.end()) {
    if (required) usage_error("--" + name + " is required with --step");
    return fallback;
  }
  char* end = nullptr;
  const double value = std::strtod(found->second.c_str(), &end);
  if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
    usage_error("--" + name + " '" + found->second + "' is not a number");
  return value;
}

int integer(const Options& options, const std::string& name) {
  const double value = number(options, name);
  if (value != std::floor(value)) usage_error("--" + name + " must be an integer");
  return static_cast<int>(value);
}

Options parse_options(int argc, char** argv) {
  Options options;
  for (int i = 1; i < argc; ++i) {
    const std::string arg = argv[i];
    if (arg == "--step") {
      options.step = true;
    } else if (arg == "--csv") {
      if (++i >= argc) usage_error("--csv needs a folder");
      options.csv_dir = argv[i];
    } else if (arg.rfind("--", 0) == 0) {
      if (i + 1 >= argc) usage_error(arg + " needs a value");
      options.values[arg.substr(2)] = argv[++i];
    } else if (options.params.empty()) {
      options.params = arg;
    } else {
      usage_error("unexpected argument '" + arg + "'");
    }
  }
  if (options.params.empty()) usage_error("no parameter file");
  for (const auto& [name, value] : options.values) {
    static const char* known[] = {"band", "trim", "ratio", "phase-error", "vctrl", "vc1", "cycles"};
    bool ok = false;
    for (const char* k : known) ok = ok || name == k;
    if (!ok || !options.step) usage_error("unknown option --" + name);
  }
  return options;
}

void print(const char* name, double value) { std::printf("%-26s = %.6g\n", name, value); }

//------------------------------------------------------------------------------
// Step run
//------------------------------------------------------------------------------
int run_step(const Options& options) {
  const int band = integer(options, "band");
  const int trim = integer(options, "trim");
  const int ratio = integer(options, "ratio");
  const double phase_error = number(options, "phase-error");
  const double vctrl = number(options, "vctrl");
  const double vc1 = number(options, "vc1", false, vctrl);
  const int cycles = integer(options, "cycles");
  if (band < 0 || band >= kBands || trim < 0 || trim >= kPumpCodes || cycles < 1)
    usage_error("band, trim or cycles out of range");

  const Params params = Params::read(options.params, ParamUse::kStep);
  StepStart start;
  start.band = band;
  start.trim = trim;
  start.ratio = ratio;
  start.phase_error_s = phase_error;
  start.vctrl_v = vctrl;
  start.vc1_v = vc1;

  const std::vector<double> errors = step_response(params, start, cycles);
  for (int k = 0; k < cycles; ++k) std::printf("edge %d = %.6e\n", k, errors[k]);
  return 0;
}

//------------------------------------------------------------------------------
// Cold starts and loop points
//------------------------------------------------------------------------------
int run_figures(const Options& options) {
  const Params params = Params::read(options.params);

  // cold starts
  // A ratio that no pair of bands brackets at the hold level has no midway case,
  // and its cold starts on the measured ring show whether it locks at all.
  std::vector<ColdStart> starts;
  std::vector<int> unbracketed;
  for (int n = 12; n <= 16; ++n) {
    std::vector<double> scales{1.0};
    if (bands_bracket(params, n)) scales.push_back(midway_scale(params, n));
    else unbracketed.push_back(n);
    for (const double scale : scales) {
      for (const double phase : {0.0, 0.25, 0.5, 0.75}) starts.push_back(run_cold_start(params, n, scale, phase));
    }
  }

  const ColdStart* worst = &starts.front();
  int locked = 0;
  double cpu_s = 0;
  double events = 0;
  for (const ColdStart& start : starts) {
    if (start.locked) ++locked;
    cpu_s += start.cpu_s;
    events += static_cast<double>(start.events);
    if (start.lock_time_s > worst->lock_time_s) worst = &start;
  }

  // loop points
  Loop controller(params);
  controller.run_cycles(4);
  const TrimLaw law = read_trim_law(controller);

  // A ratio that no band reaches inside its window has no loop point; it is
  // printed, and its cold starts fail the lock time.
  std::vector<BandPoint> points;
  std::vector<int> unreached;
  for (int n = 12; n <= 16; ++n) {
    const std::vector<int> bands = window_bands(params, n);
    if (bands.empty()) unreached.push_back(n);
    for (const int band : bands) points.push_back(band_point(params, law, band, n));
  }
  if (points.empty()) throw std::runtime_error("no measured band reaches any ratio from 12 to 16");

  const BandPoint* bw_min = &points.front();
  const BandPoint* bw_max = &points.front();
  const BandPoint* pm_min = &points.front();
  const BandPoint* rj_max = &points.front();
  for (const BandPoint& point : points) {
    if (point.at_min.bandwidth_hz < bw_min->at_min.bandwidth_hz) bw_min = &point;
    if (point.at_max.bandwidth_hz > bw_max->at_max.bandwidth_hz) bw_max = &point;
    const double pm = std::min(point.at_min.phase_margin_deg, point.at_max.phase_margin_deg);
    if (pm < std::min(pm_min->at_min.phase_margin_deg, pm_min->at_max.phase_margin_deg)) pm_min = &point;
    if (point.jitter.rj_s > rj_max->jitter.rj_s) rj_max = &point;
  }

  // figures
  std::printf("corner                     = %s\n", params.corner.c_str());
  print("lock_time_us", worst->lock_time_s * 1e6);
  print("lock_time_worst_n", worst->n);
  print("lock_time_worst_phase", worst->start_phase);
  print("lock_time_worst_scale", worst->ring_scale);
  print("cold_starts_locked", locked);
  print("cold_starts", static_cast<double>(starts.size()));
  print("cold_start_cpu_ms", 1e3 * cpu_s / starts.size());
  print("cold_start_events", events / starts.size());
  print("ratios_unbracketed", static_cast<double>(unbracketed.size()));
  for (const int n : unbracketed) print(("unbracketed_n" + std::to_string(n)).c_str(), 1);
  print("ratios_unreached", static_cast<double>(unreached.size()));
  for (const int n : unreached) print(("unreached_n" + std::to_string(n)).c_str(), 1);
  print("bw_min_mhz", bw_min->at_min.bandwidth_hz * 1e-6);
  print("bw_min_band", bw_min->band);
  print("bw_min_n", bw_min->n);
  print("bw_max_mhz", bw_max->at_max.bandwidth_hz * 1e-6);
  print("bw_max_band", bw_max->band);
  print("bw_max_n", bw_max->n);
  print("pm_min_deg", std::min(pm_min->at_min.phase_margin_deg, pm_min->at_max.phase_margin_deg));
  print("pm_min_band", pm_min->band);
  print("pm_min_n", pm_min->n);
  print("rj_ps", rj_max->jitter.rj_s * 1e12);
  print("rj_band", rj_max->band);
  print("rj_n", rj_max->n);
  print("rj_share_ring_pct", 100 * rj_max->jitter.share_ring);
  print("rj_share_pump_pct", 100 * rj_max->jitter.share_pump);
  print("rj_share_filter_pct", 100 * rj_max->jitter.share_filter);
  print("rj_share_ref_pct", 100 * rj_max->jitter.share_ref);
  std::printf("rj_note                    = %s\n", kRjNote);
  for (int n = 12; n <= 16; ++n) {
    for (const ColdStart& start : starts) {
      if (start.n != n || start.ring_scale != 1.0 || start.start_phase != 0.0) continue;
      print(("vctrl_final_n" + std::to_string(n)).c_str(), start.vctrl);
      print(("band_final_n" + std::to_string(n)).c_str(), start.band);
    }
  }

  if (!options.csv_dir.empty()) {
    std::ofstream starts_csv(options.csv_dir + "/cold_starts.csv");
    starts_csv << "n,ring_scale,start_phase,locked,lock_time_us,band,trim,vctrl_v,events,cpu_ms\n";
    for (const ColdStart& s : starts)
      starts_csv << s.n << "," << s.ring_scale << "," << s.start_phase << "," << s.locked << ","
                 << s.lock_time_s * 1e6 << "," << s.band << "," << s.trim << "," << s.vctrl << "," << s.events
                 << "," << s.cpu_s * 1e3 << "\n";
    std::ofstream points_csv(options.csv_dir + "/loop_points.csv");
    points_csv << "n,band,trim,vctrl_v,icp_ua,kvco_min_ghz_per_v,kvco_max_ghz_per_v,bw_low_gain_mhz,"
                  "bw_high_gain_mhz,pm_low_gain_deg,pm_high_gain_deg,rj_ps\n";
    for (const BandPoint& p : points)
      points_csv << p.n << "," << p.band << "," << p.trim << "," << p.vctrl_v << "," << p.icp_a * 1e6 << ","
                 << p.kvco_min * 1e-9 << "," << p.kvco_max * 1e-9 << "," << p.at_min.bandwidth_hz * 1e-6 << ","
                 << p.at_max.bandwidth_hz * 1e-6 << "," << p.at_min.phase_margin_deg << ","
                 << p.at_max.phase_margin_deg << "," << p.jitter.rj_s * 1e12 << "\n";
    if (!starts_csv || !points_csv) throw std::runtime_error("cannot write the CSV files in " + options.csv_dir);

    // phase noise by source at the point of the worst jitter, with the gain that gave it
    LoopPoint loop{rj_max->icp_a, rj_max->kvco_min, rj_max->n, loop_delay_s(params), params.ref_hz,
                   loop_filter(params)};
    const NoiseSources sources = noise_sources(params, rj_max->target_hz);
    if (estimate_jitter(loop, sources).rj_s < rj_max->jitter.rj_s) loop.kvco_hz_per_v = rj_max->kvco_max;
    write_sphi_csv(options.csv_dir + "/phase_noise.csv", loop, sources, 1e4, 1e8);
  }

  // A start that never locks is a figure (lock_time_us at the limit), not a failed run.
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  const Options options = parse_options(argc, argv);
  try {
    return options.step ? run_step(options) : run_figures(options);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "criquad_model: %s\n", error.what());
    return 1;
  }
}
