//------------------------------------------------------------------------------
// check.h  Assertion counters for the model unit tests
//------------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace check {

inline int& passed() { static int count = 0; return count; }
inline int& failed() { static int count = 0; return count; }

inline void expect(bool condition, const std::string& what) {
  if (condition) {
    ++passed();
  } else {
    ++failed();
    std::printf("FAIL %s\n", what.c_str());
  }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
  const bool ok = std::fabs(value - expected) <= tolerance;
  if (!ok) std::printf("     %s: got %.12g, expected %.12g within %.3g\n", what.c_str(), value, expected, tolerance);
  expect(ok, what);
}

inline void relative(double value, double expected, double tolerance, const std::string& what) {
  near(value, expected, std::fabs(expected) * tolerance, what);
}

inline void equal(int value, int expected, const std::string& what) {
  const bool ok = value == expected;
  if (!ok) std::printf("     %s: got %d, expected %d\n", what.c_str(), value, expected);
  expect(ok, what);
}

// Passes when body throws an exception whose message contains text
template <typename Exception>
void throws(const std::function<void()>& body, const std::string& text, const std::string& what) {
  try {
    body();
  } catch (const Exception& error) {
    const bool ok = std::string(error.what()).find(text) != std::string::npos;
    if (!ok) std::printf("     %s: message '%s' lacks '%s'\n", what.c_str(), error.what(), text.c_str());
    expect(ok, what);
    return;
  } catch (const std::exception& error) {
    std::printf("     %s: wrong exception '%s'\n", what.c_str(), error.what());
    expect(false, what);
    return;
  }
  expect(false, what + " (nothing thrown)");
}

// Any message passes
template <typename Exception>
void throws(const std::function<void()>& body, const std::string& what) {
  throws<Exception>(body, "", what);
}

// Runs a test body, counting an escaped exception as a failure
inline void run(const char* name, const std::function<void()>& body) {
  try {
    body();
  } catch (const std::exception& error) {
    std::printf("FAIL %s threw: %s\n", name, error.what());
    ++failed();
  }
}

inline int finish() {
  std::printf("%d passed, %d failed\n", passed(), failed());
  return failed() == 0 ? 0 : 1;
}

}  // namespace check
