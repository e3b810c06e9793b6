//------------------------------------------------------------------------------
// matrix.h  Small dense matrices and the matrix exponential
//------------------------------------------------------------------------------
#pragma once

#include <array>
#include <cmath>
#include <cstddef>

namespace criquad {

template <std::size_t N>
struct Matrix {
  std::array<double, N * N> v{};

  double& operator()(std::size_t row, std::size_t col) { return v[row * N + col]; }
  double operator()(std::size_t row, std::size_t col) const { return v[row * N + col]; }

  static Matrix identity() {
    Matrix m;
    for (std::size_t i = 0; i < N; ++i) m(i, i) = 1.0;
    return m;
  }
};

template <std::size_t N>
Matrix<N> operator*(const Matrix<N>& a, const Matrix<N>& b) {
  Matrix<N> c;
  for (std::size_t i = 0; i < N; ++i)
    for (std::size_t k = 0; k < N; ++k) {
      const double aik = a(i, k);
      if (aik == 0.0) continue;
      for (std::size_t j = 0; j < N; ++j) c(i, j) += aik * b(k, j);
    }
  return c;
}

template <std::size_t N>
Matrix<N> operator*(double s, const Matrix<N>& a) {
  Matrix<N> c = a;
  for (double& x : c.v) x *= s;
  return c;
}

template <std::size_t N>
Matrix<N> operator+(const Matrix<N>& a, const Matrix<N>& b) {
  Matrix<N> c = a;
  for (std::size_t i = 0; i < N * N; ++i) c.v[i] += b.v[i];
  return c;
}

template <std::size_t N>
std::array<double, N> operator*(const Matrix<N>& a, const std::array<double, N>& x) {
  std::array<double, N> y{};
  for (std::size_t i = 0; i < N; ++i)
    for (std::size_t j = 0; j < N; ++j) y[i] += a(i, j) * x[j];
  return y;
}

// Largest absolute row sum
template <std::size_t N>
double norm_inf(const Matrix<N>& a) {
  double worst = 0.0;
  for (std::size_t i = 0; i < N; ++i) {
    double sum = 0.0;
    for (std::size_t j = 0; j < N; ++j) sum += std::fabs(a(i, j));
    if (sum > worst) worst = sum;
  }
  return worst;
}

// Scaling and squaring with a Taylor series. The scaled norm is kept at or
// below 1/2, where 14 terms leave a truncation error under 1e-19.
template <std::size_t N>
Matrix<N> expm(const Matrix<N>& a) {
  const double norm = norm_inf(a);
  int squarings = 0;
  if (norm > 0.5) squarings = static_cast<int>(std::ceil(std::log2(norm / 0.5)));
  const Matrix<N> scaled = std::ldexp(1.0, -squarings) * a;

  Matrix<N> sum = Matrix<N>::identity();
  Matrix<N> term = Matrix<N>::identity();
  for (int k = 1; k <= 14; ++k) {
    term = (1.0 / k) * (term * scaled);
    sum = sum + term;
  }

  for (int i = 0; i < squarings; ++i) sum = sum * sum;
  return sum;
}

}  // namespace criquad
