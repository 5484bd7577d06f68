// Pulse response of a channel from its S21, for comparison with a transient.
#pragma once

#include <complex>
#include <string>
#include <vector>

using Complex = std::complex<double>;

// Fourier transform of a piecewise-linear waveform that is zero at both ends
// and zero outside them: P(f) = integral p(t) exp(-j 2 pi f t) dt.
Complex pwl_spectrum(const std::vector<double> &times, const std::vector<double> &values, double f);

// Response at the load of a channel between 50 ohm source and load to the source
// waveform p(t): V(t) = integral S21(f)/2 P(f) exp(j 2 pi f t) df over all f, from
// S21 on a uniform grid that starts at 0 Hz (trapezoid sum, period 1/df).
std::vector<double> pulse_from_s21(const std::vector<double> &freqs, const std::vector<Complex> &s21,
                                   const std::vector<double> &source_times,
                                   const std::vector<double> &source_values,
                                   const std::vector<double> &times);

struct PulseComparison {
    double peak;          // largest |transient| sample, V
    double peak_time;     // s
    double worst_error;   // largest |transient - from S21|, V
    double worst_time;    // s
    size_t samples;
};

// Reads AC_FILE (frequency, then re and im of each V(out) for a 1 V source;
// the output is pair `ac_pair`, from 0) and TRAN_FILE (time, v(source), then
// each v(out); the output is column `tran_column`, from 2). Throws ChannelError
// on a missing or garbled file or an unusable grid.
PulseComparison compare_pulse(const std::string &ac_file, size_t ac_columns, size_t ac_pair,
                              const std::string &tran_file, size_t tran_columns, size_t tran_column);
