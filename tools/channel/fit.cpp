// Fits the interposer channel to its loss and crosstalk with ngspice AC and writes channel.sp.
#include "model.hpp"
#include "table.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sys/stat.h>

namespace {

struct Options {
    std::string out;
    std::string work;
    std::string spice;
    std::string command = "make channel-fit";
};

void usage()
{
    std::cerr << "usage: channel_fit --out CHANNEL_SP --work DIR --spice RUN_SPICE\n";
}

Options parse(int argc, char **argv)
{
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (i + 1 >= argc)
            throw ChannelError("missing value after " + a);
        std::string v = argv[++i];
        if (a == "--out")
            o.out = v;
        else if (a == "--work")
            o.work = v;
        else if (a == "--spice")
            o.spice = v;
        else
            throw ChannelError("unknown option " + a);
    }
    if (o.out.empty() || o.work.empty() || o.spice.empty())
        throw ChannelError("--out, --work and --spice are required");
    return o;
}

void write_file(const std::string &path, const std::string &text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw ChannelError("cannot write " + path);
}

std::string absolute(const std::string &path)
{
    char *full = realpath(path.c_str(), nullptr);
    if (!full)
        throw ChannelError("no such path " + path);
    std::string result(full);
    std::free(full);
    return result;
}

// One AC point at 8 GHz; returns S21 = 2 V(out) / V(source)
std::complex<double> s21_at_8g(const Options &o, const LineModel &line, const std::string &name,
                               const std::string &circuit)
{
    std::string model = o.work + "/" + name + "_channel.sp";
    write_file(model, write_netlist(line, o.command, {}));
    std::string data = o.work + "/" + name + ".txt";
    std::remove(data.c_str());
    std::string deck = o.work + "/" + name + ".sp";
    write_file(deck, "* fit " + name + "\n.include " + absolute(model) + "\n" + circuit +
                         ".control\nac lin 1 8G 8G\nset wr_singlescale\nwrdata " + data +
                         " v(out)\n.endc\n.end\n");
    std::string cmd = "'" + o.spice + "' '" + deck + "' '" + o.work + "/" + name + ".log'";
    if (std::system(cmd.c_str()) != 0)
        throw ChannelError("ngspice failed on " + deck);
    Table t = read_table(data, 3, 1);
    return 2.0 * std::complex<double>(t.columns[1][0], t.columns[2][0]);
}

double db(std::complex<double> s) { return 20 * std::log10(std::abs(s)); }

// Secant search for f(x) = 0 from x0, x1, kept inside [low, high]
double secant(std::function<double(double)> f, double x0, double x1, double low, double high,
              double tolerance, const std::string &what)
{
    double f0 = f(x0);
    for (int i = 0; i < 20; ++i) {
        double f1 = f(x1);
        std::cerr << "channel_fit: " << what << " " << x1 << " -> error " << f1 << "\n";
        if (std::fabs(f1) < tolerance)
            return x1;
        if (f1 == f0)
            throw ChannelError(what + ": search stalled");
        double x2 = x1 - f1 * (x1 - x0) / (f1 - f0);
        x2 = std::min(high, std::max(low, x2));
        x0 = x1;
        f0 = f1;
        x1 = x2;
    }
    throw ChannelError(what + ": no convergence in 20 steps");
}

const char *line_circuit = "V1 src 0 dc 0 ac 1\nR1 src in 50\nX1 in out channel_line\nR2 out 0 50\n";

// Source on neighbour 1's TX end, all other ends in 50 ohm, data RX end observed
const char *fext_circuit =
    "V1 src 0 dc 0 ac 1\nR1 src tn1 50\nX1 tdq out tn1 rn1 tn2 rn2 channel_data\n"
    "R2 tdq 0 50\nR3 out 0 50\nR4 rn1 0 50\nR5 tn2 0 50\nR6 rn2 0 50\n";

}

int main(int argc, char **argv)
{
    try {
        Options o = parse(argc, argv);
        mkdir(o.work.c_str(), 0777);
        LineModel line;

        // SKIN AND DIELECTRIC NETWORKS
        double skin_error, debye_error;
        line.foster = fit_foster({0.25e9, 0.75e9, 2.25e9, 6.75e9, 20.25e9, 60.75e9, 182.25e9}, 0.5e9, 100e9, skin_error);
        line.debye = fit_debye({0.3e9, 1e9, 3e9, 10e9, 30e9, 100e9, 300e9}, 1e9, 100e9, debye_error);

        // LOSS: skin resistance for 2.0 dB at 8 GHz
        line.skin = secant(
            [&](double skin) {
                line.skin = skin;
                return -db(s21_at_8g(o, line, "line", line_circuit)) - 2.0;
            },
            3.0, 4.0, 0.1, 50.0, 0.001, "skin ohm/mm");
        double loss = -db(s21_at_8g(o, line, "line", line_circuit));

        // FEXT: inductive coupling for -26 dB at 8 GHz, with pads
        line.kl = secant(
            [&](double kl) {
                line.kl = kl;
                return db(s21_at_8g(o, line, "fext", fext_circuit)) + 26.0;
            },
            line.kc + 0.05, line.kc + 0.1, line.kc + 0.005, 0.6, 0.005, "inductive coupling");
        double fext = db(s21_at_8g(o, line, "fext", fext_circuit));

        char text[6][160];
        std::snprintf(text[0], sizeof text[0],
                      "skin %.4g ohm/mm at 8 GHz on %.4g ohm/mm DC, sqrt(f) within %.1f%% over 0.5-100 GHz",
                      line.skin, line.rdc, 100 * skin_error);
        std::snprintf(text[1], sizeof text[1],
                      "loss tangent %.3g within %.1f%% over 1-100 GHz", line.loss_tangent,
                      100 * debye_error);
        std::snprintf(text[2], sizeof text[2],
                      "%.4g pF/mm at DC, external %.4g nH/mm for %.0f ohm at 8 GHz, delay %.1f ps",
                      line.capacitance * 1e12, line.external_inductance() * 1e9, line.z0,
                      line.delay() * 1e12);
        std::snprintf(text[3], sizeof text[3],
                      "coupling: mutual C %.3g of line C, inductive coefficient %.4g", line.kc, line.kl);
        std::snprintf(text[4], sizeof text[4],
                      "ngspice AC at 8 GHz between 50 ohm ports: line loss %.3f dB, FEXT with pads %.2f dB",
                      loss, fext);
        std::snprintf(text[5], sizeof text[5], "%d sections of %.3g mm", line.sections,
                      line.section_mm());
        write_file(o.out, write_netlist(line, o.command,
                                        {text[5], text[0], text[1], text[2], text[3], text[4]}));
        for (const auto &t : text)
            std::cout << t << "\n";
        std::cout << "wrote " << o.out << "\n";
        return 0;
    } catch (const ChannelError &e) {
        std::cerr << "channel_fit: " << e.what() << "\n";
        usage();
        return 1;
    }
}
