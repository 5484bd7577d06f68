// Checks the channel's loss, crosstalk, capacitance and pulse response from the bench's ngspice tables.
#include "pulse.hpp"
#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double length_mm = 3.0;

// LIMITS
constexpr double loss_target = 2.0, loss_tolerance = 0.1;      // dB at 8 GHz
constexpr double fext_target = -26.0, fext_tolerance = 1.0;    // dB at 8 GHz
constexpr double cap_target = 0.15e-12, cap_tolerance = 0.10;  // F/mm, relative
constexpr double pulse_tolerance = 0.02;                       // of the pulse peak

// channel_ac.txt: frequency, then re and im of each output for a 1 V source
constexpr size_t ac_columns = 9;
enum Pair { line_out = 0, data_out = 1, fext_n1 = 2, fext_n2 = 3 };

std::string format(const char *pattern, double a, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// S21 of a pair at frequency f, linear between grid points
Complex s21_at(const Table &ac, Pair pair, double f)
{
    const auto &freqs = ac.columns[0];
    for (size_t k = 1; k < freqs.size(); ++k) {
        if (freqs[k] >= f && freqs[k - 1] <= f) {
            double x = (f - freqs[k - 1]) / (freqs[k] - freqs[k - 1]);
            Complex a(ac.columns[2 * pair + 1][k - 1], ac.columns[2 * pair + 2][k - 1]);
            Complex b(ac.columns[2 * pair + 1][k], ac.columns[2 * pair + 2][k]);
            return 2.0 * (a + x * (b - a));
        }
    }
    throw ChannelError(format("AC table does not reach %.3g GHz", f / 1e9));
}

// Phase delay at f, with the phase unwrapped from the lowest frequency
double phase_delay(const Table &ac, Pair pair, double f)
{
    const auto &freqs = ac.columns[0];
    double phase = 0, last = 0;
    for (size_t k = 0; k < freqs.size() && freqs[k] <= f; ++k) {
        double now = std::arg(Complex(ac.columns[2 * pair + 1][k], ac.columns[2 * pair + 2][k]));
        double step = std::remainder(now - last, 2 * pi);
        phase += k == 0 ? now : step;
        last = now;
        if (freqs[k] == f)
            return -phase / (2 * pi * f);
    }
    throw ChannelError(format("AC table has no point at %.3g GHz", f / 1e9));
}

double db(Complex s) { return 20 * std::log10(std::abs(s)); }

struct Checker {
    int failures = 0;

    // Runs one check; a thrown error is a failure with its reason
    void run(const std::string &name, std::function<bool(std::string &)> check)
    {
        std::string figure;
        bool pass = false;
        try {
            pass = check(figure);
        } catch (const std::exception &e) {
            figure = e.what();
        }
        if (pass)
            std::cout << "pass: " << name << ": " << figure << "\n";
        else {
            std::cout << "fail: " << name << ": " << figure << "\n";
            ++failures;
        }
    }
};

}

int main(int argc, char **argv)
{
    if (argc != 3 || std::string(argv[1]) != "--dir") {
        std::cerr << "usage: channel_check --dir DIR (with channel_ac.txt, channel_cap.txt, "
                     "channel_tran.txt from the channel benches)\n";
        return 2;
    }
    const std::string dir = argv[2];
    const std::string ac_file = dir + "/channel_ac.txt";
    const std::string cap_file = dir + "/channel_cap.txt";
    const std::string tran_file = dir + "/channel_tran.txt";
    Checker checker;

    checker.run("loss_8ghz", [&](std::string &figure) {
        Table ac = read_table(ac_file, ac_columns, 3);
        double loss = -db(s21_at(ac, line_out, 8e9));
        double with_pads = -db(s21_at(ac, data_out, 8e9));
        figure = format("%.3f dB between 50 ohm ports (limit %.1f +- %.1f), line delay %.1f ps", loss,
                        loss_target, loss_tolerance, phase_delay(ac, line_out, 8e9) * 1e12) +
                 format("; data line with pads %.2f dB, delay %.1f ps", with_pads,
                        phase_delay(ac, data_out, 8e9) * 1e12);
        return std::fabs(loss - loss_target) <= loss_tolerance;
    });

    for (Pair pair : {fext_n1, fext_n2}) {
        std::string name = pair == fext_n1 ? "fext_n1_8ghz" : "fext_n2_8ghz";
        checker.run(name, [&](std::string &figure) {
            Table ac = read_table(ac_file, ac_columns, 3);
            double fext = db(s21_at(ac, pair, 8e9));
            figure = format("%.2f dB at the data line's RX end (limit %.0f +- %.0f)", fext,
                            fext_target, fext_tolerance);
            return std::fabs(fext - fext_target) <= fext_tolerance;
        });
    }

    // channel_cap.txt: frequency, then the source currents into the bare line
    // and into the line with its two pads, far ends open, 1 V
    checker.run("capacitance", [&](std::string &figure) {
        Table cap = read_table(cap_file, 5, 1);
        double w = 2 * pi * cap.columns[0][0];
        if (!(w > 0))
            throw ChannelError(cap_file + ": frequency must be above 0 Hz");
        double line = -cap.columns[2][0] / w;
        double with_pads = -cap.columns[4][0] / w;
        double per_mm = line / length_mm;
        figure = format("%.4f pF/mm (limit %.2f +- %.0f%%), line %.3f pF", per_mm * 1e12,
                        cap_target * 1e12, cap_tolerance * 100, line * 1e12) +
                 format(", with pads %.3f pF at %.3g MHz", with_pads * 1e12, cap.columns[0][0] / 1e6);
        return std::fabs(per_mm / cap_target - 1) <= cap_tolerance;
    });

    // channel_tran.txt: time, the pulse source, the data line's RX end with the
    // pulse on the data line, and with the pulse on neighbour 1
    const struct {
        const char *name;
        Pair pair;
        size_t column;
    } pulses[] = {{"pulse_response", data_out, 2}, {"fext_pulse_response", fext_n1, 3}};
    for (const auto &p : pulses) {
        checker.run(p.name, [&](std::string &figure) {
            PulseComparison c = compare_pulse(ac_file, ac_columns, p.pair, tran_file, 4, p.column);
            double ratio = c.worst_error / c.peak;
            figure = format("transient against S21: worst %.2f%% of the %.2f mV peak at %.1f ps",
                            ratio * 100, c.peak * 1e3, c.worst_time * 1e12) +
                     format(" (limit %.0f%%), peak at %.1f ps, %.0f samples", pulse_tolerance * 100,
                            c.peak_time * 1e12, double(c.samples));
            return ratio <= pulse_tolerance;
        });
    }

    if (checker.failures) {
        std::cout << "channel_check: " << checker.failures << " failed\n";
        return 1;
    }
    return 0;
}
