//------------------------------------------------------------------------------
// params.cpp  Model parameter file reader and interpolation
//------------------------------------------------------------------------------
#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace criquad {

namespace {

struct Line {
  int number;
  std::string key;
  std::vector<std::string> words;
};

class Reader {
 public:
  Reader(const std::string& text, std::string source) : source_(std::move(source)) {
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
      ++number;
      const auto hash = raw.find('#');
      if (hash != std::string::npos) raw.erase(hash);
      std::istringstream words(raw);
      Line line{number, {}, {}};
      if (!(words >> line.key)) continue;
      std::string word;
      while (words >> word) line.words.push_back(word);
      lines_.push_back(line);
    }
  }

  [[noreturn]] void fail(const Line& line, const std::string& what) const {
    throw ParamError(source_ + ":" + std::to_string(line.number) + ": " + line.key + ": " + what);
  }

  [[noreturn]] void fail(const std::string& what) const { throw ParamError(source_ + ": " + what); }

  std::vector<const Line*> all(const std::string& key) {
    used_.insert(key);
    std::vector<const Line*> found;
    for (const Line& line : lines_)
      if (line.key == key) found.push_back(&line);
    if (found.empty()) fail("missing key '" + key + "'");
    return found;
  }

  bool has(const std::string& key) const {
    for (const Line& line : lines_)
      if (line.key == key) return true;
    return false;
  }

  const Line& one(const std::string& key) {
    const auto found = all(key);
    if (found.size() > 1) fail(*found[1], "given more than once");
    return *found[0];
  }

  double number(const Line& line, const std::string& word) const {
    const char* text = word.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      fail(line, "'" + word + "' is not a number");
    return value;
  }

  std::vector<double> numbers(const Line& line, std::size_t count) const {
    if (line.words.size() != count)
      fail(line, "expected " + std::to_string(count) + " numbers, found " +
                     std::to_string(line.words.size()));
    std::vector<double> values;
    for (const auto& word : line.words) values.push_back(number(line, word));
    return values;
  }

  std::vector<double> at_least(const Line& line, std::size_t count) const {
    if (line.words.size() < count)
      fail(line, "expected at least " + std::to_string(count) + " numbers, found " +
                     std::to_string(line.words.size()));
    return numbers(line, line.words.size());
  }

  double scalar(const std::string& key) { return numbers(one(key), 1)[0]; }

  int index(const Line& line, double value, int count) const {
    if (value != std::floor(value) || value < 0 || value >= count)
      fail(line, "index " + line.words[0] + " is not an integer in 0.." + std::to_string(count - 1));
    return static_cast<int>(value);
  }

  void check_unused() const {
    for (const Line& line : lines_)
      if (!used_.count(line.key)) fail(line, "unknown key");
  }

 private:
  std::string source_;
  std::vector<Line> lines_;
  std::set<std::string> used_;
};

void require_rising(const Reader& reader, const Line& line, const std::vector<double>& xs) {
  for (std::size_t i = 1; i < xs.size(); ++i)
    if (!(xs[i] > xs[i - 1])) reader.fail(line, "points must rise strictly");
}

void require_positive(const Reader& reader, const Line& line, const std::vector<double>& xs) {
  for (double x : xs)
    if (!(x > 0)) reader.fail(line, "values must be positive");
}

std::size_t segment_of(const std::vector<double>& xs, double x) {
  const auto upper = std::upper_bound(xs.begin(), xs.end(), x);
  std::size_t i = static_cast<std::size_t>(upper - xs.begin());
  if (i == 0) i = 1;
  if (i >= xs.size()) i = xs.size() - 1;
  return i - 1;
}

}  // namespace

//------------------------------------------------------------------------------
// Interpolation
//------------------------------------------------------------------------------

double segment_slope(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  const std::size_t i = segment_of(xs, x);
  return (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]);
}

double interpolate_extended(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  const std::size_t i = segment_of(xs, x);
  return ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]);
}

double interpolate_clamped(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  if (x <= xs.front()) return ys.front();
  if (x >= xs.back()) return ys.back();
  return interpolate_extended(xs, ys, x);
}

//------------------------------------------------------------------------------
// Reading
//------------------------------------------------------------------------------

Params Params::read(const std::string& path, ParamUse use) {
  std::ifstream in(path);
  if (!in) throw ParamError(path + ": cannot open the parameter file");
  std::stringstream text;
  text << in.rdbuf();
  return parse(text.str(), path, use);
}

Params Params::parse(const std::string& text, const std::string& source, ParamUse use) {
  Reader reader(text, source);
  Params p;
  const bool cold = use == ParamUse::kColdStart;
  const auto wanted = [&](const char* key) { return cold || reader.has(key); };

  const Line& corner = reader.one("corner");
  if (corner.words.size() != 1) reader.fail(corner, "expected one name");
  p.corner = corner.words[0];

  // scalars
  p.vdd = reader.scalar("vdd");
  p.temp_c = reader.scalar("temp_c");
  p.ref_hz = reader.scalar("ref_hz");
  p.hold_v = reader.scalar("hold_v");
  p.pfd_reset_s = reader.scalar("pfd_reset_s");
  p.pfd_dead_zone_s = reader.scalar("pfd_dead_zone_s");
  p.lock_window_s = reader.scalar("lock_window_s");
  p.divider_delay_s = reader.scalar("divider_delay_s");
  p.release_delay_s = reader.scalar("release_delay_s");
  if (wanted("icp_r_v")) p.icp_r_v = reader.scalar("icp_r_v");
  if (wanted("ref_sphi")) p.ref_sphi = reader.scalar("ref_sphi");
  if (!(p.ref_hz > 0)) reader.fail(reader.one("ref_hz"), "must be positive");

  const Line& window = reader.one("window_v");
  const auto window_v = reader.numbers(window, 2);
  if (!(window_v[1] > window_v[0])) reader.fail(window, "window must rise");
  p.window_lo = window_v[0];
  p.window_hi = window_v[1];

  const Line& filter_line = reader.one("filter");
  const auto filter = reader.numbers(filter_line, 5);
  require_positive(reader, filter_line, filter);
  p.filter = {filter[0], filter[1], filter[2], filter[3], filter[4]};

  // pump tables
  const Line& pump_v_line = reader.one("pump_v");
  p.pump_v = reader.at_least(pump_v_line, 2);
  require_rising(reader, pump_v_line, p.pump_v);
  for (const char* key : {"pump_up", "pump_dn"}) {
    auto& table = std::string(key) == "pump_up" ? p.pump_up : p.pump_dn;
    table.assign(kPumpCodes, {});
    for (const Line* line : reader.all(key)) {
      const auto values = reader.numbers(*line, p.pump_v.size() + 1);
      const int code = reader.index(*line, values[0], kPumpCodes);
      if (!table[code].empty()) reader.fail(*line, "code given more than once");
      table[code].assign(values.begin() + 1, values.end());
      // Beyond the window a current keeps its sign: below it at ff and 105 C
      // the pump sources current with dn asserted.
      for (std::size_t i = 0; i < p.pump_v.size(); ++i)
        if (table[code][i] < 0 && p.pump_v[i] >= p.window_lo && p.pump_v[i] <= p.window_hi)
          reader.fail(*line, "currents inside the window must not be negative");
    }
    for (int code = 0; code < kPumpCodes; ++code)
      if (table[code].empty()) reader.fail(std::string(key) + " has no line for code " + std::to_string(code));
  }

  // ring
  if (wanted("ring_hold")) {
    p.ring_hold.assign(kBands, 0.0);
    for (const Line* line : reader.all("ring_hold")) {
      const auto values = reader.numbers(*line, 2);
      const int band = reader.index(*line, values[0], kBands);
      if (p.ring_hold[band] != 0.0) reader.fail(*line, "band given more than once");
      if (!(values[1] > 0)) reader.fail(*line, "frequency must be positive");
      p.ring_hold[band] = values[1];
    }
    for (int band = 0; band < kBands; ++band)
      if (p.ring_hold[band] == 0.0) reader.fail("ring_hold has no line for band " + std::to_string(band));
  }

  const Line& ring_v_line = reader.one("ring_v");
  p.ring_v = reader.at_least(ring_v_line, 2);
  require_rising(reader, ring_v_line, p.ring_v);
  for (const Line* line : reader.all("ring_curve")) {
    const auto values = reader.numbers(*line, p.ring_v.size() + 1);
    const int band = reader.index(*line, values[0], kBands);
    if (p.ring_curve.count(band)) reader.fail(*line, "band given more than once");
    std::vector<double> curve(values.begin() + 1, values.end());
    require_positive(reader, *line, curve);
    p.ring_curve[band] = curve;
  }

  // noise
  if (wanted("ring_sphi")) {
    const auto sphi = reader.numbers(reader.one("ring_sphi"), 2);
    p.ring_sphi_a = sphi[0];
    p.ring_sphi_b = sphi[1];
  }
  if (wanted("ring_noise_band")) {
    const Line& noise_band = reader.one("ring_noise_band");
    p.ring_noise_band = reader.index(noise_band, reader.numbers(noise_band, 1)[0], kBands);
  }
  if (wanted("pump_noise")) {
    const auto pump_noise = reader.numbers(reader.one("pump_noise"), 2);
    p.pump_noise_white = pump_noise[0];
    p.pump_noise_corner_hz = pump_noise[1];
  }

  reader.check_unused();
  p.shape_ = p.mean_shape();
  return p;
}

//------------------------------------------------------------------------------
// Pump and ring laws
//------------------------------------------------------------------------------

namespace {

int checked_code(int code) {
  if (code < 0 || code >= kPumpCodes) throw ParamError("pump code " + std::to_string(code) + " out of range");
  return code;
}

int checked_band(int band) {
  if (band < 0 || band >= kBands) throw ParamError("band " + std::to_string(band) + " out of range");
  return band;
}

}  // namespace

double Params::icp_up(int code, double vctrl) const {
  return interpolate_clamped(pump_v, pump_up[checked_code(code)], vctrl);
}

double Params::icp_dn(int code, double vctrl) const {
  return interpolate_clamped(pump_v, pump_dn[checked_code(code)], vctrl);
}

std::vector<double> Params::mean_shape() const {
  std::vector<double> shape(ring_v.size(), 0.0);
  for (const auto& [band, curve] : ring_curve) {
    const double at_hold = interpolate_extended(ring_v, curve, hold_v);
    for (std::size_t i = 0; i < ring_v.size(); ++i) shape[i] += curve[i] / at_hold;
  }
  for (double& x : shape) x /= static_cast<double>(ring_curve.size());
  return shape;
}

double Params::ring_hz(int band, double vctrl) const {
  const auto curve = ring_curve.find(checked_band(band));
  if (curve != ring_curve.end()) return interpolate_extended(ring_v, curve->second, vctrl);
  return hold_hz(band) * interpolate_extended(ring_v, shape_, vctrl);
}

double Params::ring_gain(int band, double vctrl) const {
  const auto curve = ring_curve.find(checked_band(band));
  if (curve != ring_curve.end()) return segment_slope(ring_v, curve->second, vctrl);
  return hold_hz(band) * segment_slope(ring_v, shape_, vctrl);
}

double Params::hold_hz(int band) const {
  if (ring_hold.empty())
    throw ParamError("band " + std::to_string(band) + " has no ring curve and the file has no ring_hold");
  return ring_hold[band];
}

double Params::ring_gain_min(int band) const {
  double lowest = INFINITY;
  for (std::size_t i = 0; i + 1 < ring_v.size(); ++i)
    lowest = std::min(lowest, ring_gain(band, 0.5 * (ring_v[i] + ring_v[i + 1])));
  return lowest;
}

double Params::ring_gain_max(int band) const {
  double highest = -INFINITY;
  for (std::size_t i = 0; i + 1 < ring_v.size(); ++i)
    highest = std::max(highest, ring_gain(band, 0.5 * (ring_v[i] + ring_v[i + 1])));
  return highest;
}

double Params::ring_vctrl_at(int band, double hz) const {
  for (std::size_t i = 0; i + 1 < ring_v.size(); ++i) {
    const double f_lo = ring_hz(band, ring_v[i]);
    const double f_hi = ring_hz(band, ring_v[i + 1]);
    if ((hz - f_lo) * (hz - f_hi) <= 0 && f_hi != f_lo)
      return ring_v[i] + (hz - f_lo) / (f_hi - f_lo) * (ring_v[i + 1] - ring_v[i]);
  }
  throw ParamError("band " + std::to_string(band) + " does not reach " + std::to_string(hz) +
                   " Hz inside the vctrl window");
}

}  // namespace criquad
