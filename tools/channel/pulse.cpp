#include "pulse.hpp"
#include "table.hpp"

#include <cmath>

namespace {

constexpr double pi = 3.14159265358979323846;

// Check the grid is uniform from 0 Hz and return its step
double grid_step(const std::vector<double> &freqs)
{
    if (freqs.size() < 3)
        throw ChannelError("frequency grid has fewer than 3 points");
    if (freqs[0] != 0.0)
        throw ChannelError("frequency grid must start at 0 Hz");
    double df = freqs[1] - freqs[0];
    if (!(df > 0))
        throw ChannelError("frequency grid does not rise");
    for (size_t k = 1; k < freqs.size(); ++k)
        if (std::fabs(freqs[k] - k * df) > 1e-6 * df)
            throw ChannelError("frequency grid is not uniform at point " + std::to_string(k));
    return df;
}

}

Complex pwl_spectrum(const std::vector<double> &times, const std::vector<double> &values, double f)
{
    const size_t n = times.size();
    if (n < 2 || values.size() != n)
        throw ChannelError("waveform needs at least 2 points of time and value");
    for (size_t i = 1; i < n; ++i)
        if (!(times[i] > times[i - 1]))
            throw ChannelError("waveform times do not rise");

    if (f == 0.0) {
        double area = 0;
        for (size_t i = 1; i < n; ++i)
            area += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1]);
        return area;
    }

    // p'' is a train of slope steps, and FT(p'') = (j w)^2 P
    const double w = 2 * pi * f;
    Complex sum = 0;
    double before = 0;
    for (size_t i = 0; i < n; ++i) {
        double after = i + 1 < n ? (values[i + 1] - values[i]) / (times[i + 1] - times[i]) : 0.0;
        double step = after - before;
        if (step != 0.0)
            sum += step * std::polar(1.0, -w * times[i]);
        before = after;
    }
    return -sum / (w * w);
}

std::vector<double> pulse_from_s21(const std::vector<double> &freqs, const std::vector<Complex> &s21,
                                   const std::vector<double> &source_times,
                                   const std::vector<double> &source_values,
                                   const std::vector<double> &times)
{
    if (s21.size() != freqs.size())
        throw ChannelError("S21 and frequency grid differ in length");
    const double df = grid_step(freqs);
    double peak = 0;
    for (double v : source_values)
        peak = std::max(peak, std::fabs(v));
    if (!(peak > 0))
        throw ChannelError("source waveform is zero");
    if (std::fabs(source_values.front()) > 1e-6 * peak || std::fabs(source_values.back()) > 1e-6 * peak)
        throw ChannelError("source waveform must start and end at zero");

    // Load voltage spectrum: half of S21 between 50 ohm ports, times the source's
    const size_t n = freqs.size();
    std::vector<Complex> spectrum(n);
    for (size_t k = 0; k < n; ++k) {
        double weight = (k == 0 || k == n - 1) ? 0.5 : 1.0;
        spectrum[k] = weight * 0.5 * s21[k] * pwl_spectrum(source_times, source_values, freqs[k]);
    }

    std::vector<double> out;
    out.reserve(times.size());
    for (double t : times) {
        // exp(j 2 pi k df t) by recurrence, renormalised
        const Complex turn = std::polar(1.0, 2 * pi * df * t);
        Complex phase = 1.0;
        double sum = 0;
        for (size_t k = 0; k < n; ++k) {
            sum += (spectrum[k] * phase).real();
            phase *= turn;
            if ((k & 255) == 255)
                phase /= std::abs(phase);
        }
        out.push_back(2 * df * sum);
    }
    return out;
}

PulseComparison compare_pulse(const std::string &ac_file, size_t ac_columns, size_t ac_pair,
                              const std::string &tran_file, size_t tran_columns, size_t tran_column)
{
    if (2 * ac_pair + 2 >= ac_columns)
        throw ChannelError("column pair " + std::to_string(ac_pair) + " is outside the AC table");
    if (tran_column < 2 || tran_column >= tran_columns)
        throw ChannelError("column " + std::to_string(tran_column) + " is outside the transient table");
    Table ac = read_table(ac_file, ac_columns, 3);
    Table tran = read_table(tran_file, tran_columns, 3);

    // A 1 V source behind 50 ohm into a 50 ohm load: S21 = 2 V(out)
    std::vector<Complex> s21;
    for (size_t k = 0; k < ac.rows(); ++k)
        s21.push_back(2.0 * Complex(ac.columns[2 * ac_pair + 1][k], ac.columns[2 * ac_pair + 2][k]));

    const auto &times = tran.columns[0];
    std::vector<double> expected =
        pulse_from_s21(ac.columns[0], s21, times, tran.columns[1], times);

    PulseComparison result{0, 0, 0, 0, times.size()};
    for (size_t i = 0; i < times.size(); ++i) {
        double v = tran.columns[tran_column][i];
        if (std::fabs(v) > result.peak) {
            result.peak = std::fabs(v);
            result.peak_time = times[i];
        }
        double error = std::fabs(v - expected[i]);
        if (error > result.worst_error) {
            result.worst_error = error;
            result.worst_time = times[i];
        }
    }
    if (!(result.peak > 0))
        throw ChannelError(tran_file + ": the channel's output is zero");
    return result;
}
