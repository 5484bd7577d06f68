// Tests of the channel's pulse comparison and table reading.
#include "pulse.hpp"
#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <sys/stat.h>
#include <unistd.h>

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0;

void expect(bool ok, const std::string &what)
{
    std::cout << (ok ? "pass: " : "fail: ") << what << "\n";
    if (!ok)
        ++failures;
}

void expect_error(std::function<void()> action, const std::string &what)
{
    try {
        action();
    } catch (const ChannelError &e) {
        expect(true, what + " (" + e.what() + ")");
        return;
    }
    expect(false, what + ": no error raised");
}

// Trapezoid pulse: 0 until start, edges of rise, flat top; 50% width `width`
struct Trapezoid {
    double start = 20e-12, rise = 20e-12, width = 62.5e-12, height = 1.0;
    std::vector<double> times() const
    {
        return {0, start, start + rise, start + width, start + width + rise, 1.5e-9};
    }
    std::vector<double> values() const { return {0, 0, height, height, 0, 0}; }
    double at(double t) const
    {
        if (t < start || t > start + width + rise)
            return 0;
        if (t < start + rise)
            return height * (t - start) / rise;
        if (t < start + width)
            return height;
        return height * (start + width + rise - t) / rise;
    }
};

double sinc(double x) { return x == 0 ? 1 : std::sin(pi * x) / (pi * x); }

std::string scratch_dir()
{
    char name[] = "/tmp/test_channel.XXXXXX";
    if (!mkdtemp(name))
        throw ChannelError("cannot make a scratch folder");
    return name;
}

// Writes an AC table of the channel H = S21/2 (1 V source) and a transient of
// the trapezoid through the ideal answer `load(t)`
void write_case(const std::string &dir, std::function<Complex(double)> s21,
                std::function<double(double)> load, const Trapezoid &pulse)
{
    std::ofstream ac(dir + "/ac.txt");
    ac.precision(12);
    ac << "frequency v(out) v(out)\n";
    for (int k = 0; k <= 10000; ++k) {
        double f = k * 100e6;
        Complex h = s21(f) / 2.0;
        ac << f << " " << h.real() << " " << h.imag() << "\n";
    }
    std::ofstream tran(dir + "/tran.txt");
    tran.precision(12);
    tran << "time v(src) v(out)\n";
    // 0.5 ps steps put every corner of the pulse on a sample
    for (int i = 0; i <= 3000; ++i) {
        double t = i * 0.5e-12;
        tran << t << " " << pulse.at(t) << " " << load(t) << "\n";
    }
}

}

int main()
{
    try {
        Trapezoid pulse;

        // SPECTRUM: trapezoid = rect(width) * rect(rise)/rise, centred at start + (width + rise)/2
        {
            double worst = 0;
            for (double f : {0.0, 1e9, 8e9, 16e9, 37e9, 100e9}) {
                Complex expected = pulse.height * pulse.width * sinc(f * pulse.width) * sinc(f * pulse.rise) *
                                   std::polar(1.0, -2 * pi * f * (pulse.start + (pulse.width + pulse.rise) / 2));
                Complex got = pwl_spectrum(pulse.times(), pulse.values(), f);
                worst = std::max(worst, std::abs(got - expected) / (pulse.height * pulse.width));
            }
            expect(worst < 1e-9, "trapezoid spectrum matches sinc product");
        }

        std::string dir = scratch_dir();
        const double delay = 100e-12;

        // KNOWN ANSWER: a matched lossless delay line gives half the pulse, delayed.
        // Its S21 does not roll off, so the 1 THz cut leaves about 0.3% of ripple.
        write_case(dir, [&](double f) { return std::polar(1.0, -2 * pi * f * delay); },
                   [&](double t) { return 0.5 * pulse.at(t - delay); }, pulse);
        PulseComparison good = compare_pulse(dir + "/ac.txt", 3, 0, dir + "/tran.txt", 3, 2);
        expect(good.worst_error / good.peak < 0.005 && std::fabs(good.peak - 0.5) < 1e-9 &&
                   std::fabs(good.peak_time - (pulse.start + pulse.rise + delay)) < 1e-9,
               "delay line: half the pulse 100 ps later, error " +
                   std::to_string(100 * good.worst_error / good.peak) + "%");

        // A factor of 2 in S21 must fail the 2% comparison
        write_case(dir, [&](double f) { return 2.0 * std::polar(1.0, -2 * pi * f * delay); },
                   [&](double t) { return 0.5 * pulse.at(t - delay); }, pulse);
        PulseComparison doubled = compare_pulse(dir + "/ac.txt", 3, 0, dir + "/tran.txt", 3, 2);
        expect(doubled.worst_error / doubled.peak > 0.9, "doubled S21 is caught");

        // A swapped sign of the phase (a 100 ps advance) must fail
        write_case(dir, [&](double f) { return std::polar(1.0, 2 * pi * f * delay); },
                   [&](double t) { return 0.5 * pulse.at(t - delay); }, pulse);
        PulseComparison advanced = compare_pulse(dir + "/ac.txt", 3, 0, dir + "/tran.txt", 3, 2);
        expect(advanced.worst_error / advanced.peak > 0.9, "conjugated S21 is caught");

        // A single pole: the step response's ramp is known in closed form
        const double tau = 15e-12;
        auto ramp = [&](double t) { return t <= 0 ? 0 : t - tau * (1 - std::exp(-t / tau)); };
        auto pole = [&](double t) {
            double slope = pulse.height / pulse.rise;
            double a = pulse.start, b = a + pulse.rise, c = a + pulse.width, d = c + pulse.rise;
            return 0.5 * slope * (ramp(t - a) - ramp(t - b) - ramp(t - c) + ramp(t - d));
        };
        write_case(dir, [&](double f) { return 1.0 / Complex(1, 2 * pi * f * tau); }, pole, pulse);
        PulseComparison lowpass = compare_pulse(dir + "/ac.txt", 3, 0, dir + "/tran.txt", 3, 2);
        expect(lowpass.worst_error / lowpass.peak < 0.005,
               "single pole: error " + std::to_string(100 * lowpass.worst_error / lowpass.peak) + "%");

        // BAD INPUT
        expect_error([&] { compare_pulse(dir + "/missing.txt", 3, 0, dir + "/tran.txt", 3, 2); },
                     "missing AC file fails");
        expect_error([&] { compare_pulse(dir + "/ac.txt", 3, 0, dir + "/missing.txt", 3, 2); },
                     "missing transient file fails");
        {
            std::ofstream garbled(dir + "/garbled.txt");
            garbled << "time v(src) v(out)\n0 0 0\n1e-12 0.5 nan(x)\n";
        }
        expect_error([&] { read_table(dir + "/garbled.txt", 3); }, "unparsed number fails");
        {
            std::ofstream short_row(dir + "/short.txt");
            short_row << "0 0 0\n1e-12 0.5\n";
        }
        expect_error([&] { read_table(dir + "/short.txt", 3); }, "short row fails");
        {
            std::ofstream empty(dir + "/empty.txt");
        }
        expect_error([&] { read_table(dir + "/empty.txt", 3); }, "empty file fails");
        {
            std::ofstream uneven(dir + "/uneven.txt");
            uneven << "0 0.5 0\n1e8 0.5 0\n3e8 0.5 0\n";
        }
        expect_error([&] { compare_pulse(dir + "/uneven.txt", 3, 0, dir + "/tran.txt", 3, 2); },
                     "uneven frequency grid fails");
        expect_error([&] { pulse_from_s21({0, 1, 2}, {1, 1, 1}, {0, 1e-12, 2e-12}, {0, 1, 1}, {0}); },
                     "source not back at zero fails");

        for (const char *name : {"ac.txt", "tran.txt", "garbled.txt", "short.txt", "empty.txt", "uneven.txt"})
            std::remove((dir + "/" + name).c_str());
        rmdir(dir.c_str());
    } catch (const std::exception &e) {
        expect(false, std::string("unexpected error: ") + e.what());
    }
    if (failures) {
        std::cout << "test_channel: " << failures << " failed\n";
        return 1;
    }
    return 0;
}
