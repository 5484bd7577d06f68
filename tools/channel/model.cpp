#include "model.hpp"
#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double f_fit = 8e9;

// Solve A x = b by Gaussian elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b)
{
    const size_t n = b.size();
    for (size_t col = 0; col < n; ++col) {
        size_t pivot = col;
        for (size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        if (std::fabs(a[pivot][col]) < 1e-300)
            throw ChannelError("singular least-squares system");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (size_t row = col + 1; row < n; ++row) {
            double factor = a[row][col] / a[col][col];
            for (size_t k = col; k < n; ++k)
                a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }
    std::vector<double> x(n);
    for (size_t i = n; i-- > 0;) {
        double sum = b[i];
        for (size_t k = i + 1; k < n; ++k)
            sum -= a[i][k] * x[k];
        x[i] = sum / a[i][i];
    }
    return x;
}

// Weighted least squares of target(f) by basis(x = f/corner), relative error,
// on a log grid. All weights must come out positive for a passive network.
template <class Basis, class Target>
std::vector<Branch> fit_branches(const std::vector<double> &corners, double f_low, double f_high,
                                 Basis basis, Target target, double &worst)
{
    const size_t n = corners.size();
    const int points = 400;
    std::vector<std::vector<double>> normal(n, std::vector<double>(n, 0.0));
    std::vector<double> right(n, 0.0);
    std::vector<double> grid;
    for (int i = 0; i < points; ++i)
        grid.push_back(f_low * std::pow(f_high / f_low, double(i) / (points - 1)));

    for (double f : grid) {
        double t = target(f);
        std::vector<double> row(n);
        for (size_t k = 0; k < n; ++k)
            row[k] = basis(f / corners[k]) / t;
        for (size_t i = 0; i < n; ++i) {
            for (size_t k = 0; k < n; ++k)
                normal[i][k] += row[i] * row[k];
            right[i] += row[i];
        }
    }
    std::vector<double> weights = solve(normal, right);

    std::vector<Branch> branches;
    for (size_t k = 0; k < n; ++k) {
        if (!(weights[k] > 0))
            throw ChannelError("branch at " + spice_number(corners[k]) +
                               "Hz fits to a non-positive weight; move the corners");
        branches.push_back({corners[k], weights[k]});
    }
    worst = 0;
    for (double f : grid) {
        double sum = 0;
        for (const auto &b : branches)
            sum += b.weight * basis(f / b.corner_hz);
        worst = std::max(worst, std::fabs(sum / target(f) - 1));
    }
    return branches;
}

double effective_capacitance(const LineModel &line, double ground, double f)
{
    double c = ground;
    for (const auto &b : line.debye) {
        double x = f / b.corner_hz;
        c -= b.weight * line.loss_tangent * ground * x * x / (1 + x * x);
    }
    return c;
}

double internal_inductance(const LineModel &line, double f)
{
    double l = 0;
    for (const auto &b : line.foster) {
        double r = b.weight * line.skin;
        double x = f / b.corner_hz;
        l += r / (2 * pi * b.corner_hz) / (1 + x * x);
    }
    return l;
}

std::string line_text(std::ostringstream &out) { return out.str(); }

std::string ghz(double hz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3g", hz / 1e9);
    return text;
}

// Series branch of one line in a section: external L, DC R, skin branches
void write_series(std::ostringstream &out, const LineModel &line, const std::string &prefix,
                  const std::string &a, const std::string &b, const std::string &inductor)
{
    const double d = line.section_mm();
    const std::string s = prefix.empty() ? "s" : prefix + "_s";
    out << inductor << " " << a << " " << s << "0 " << spice_number(line.external_inductance() * d)
        << " $ external inductance, " << line.z0 << " ohm at 8 GHz\n";
    out << "R" << prefix << "dc " << s << "0 " << s << "1 " << spice_number(line.rdc * d)
        << " $ DC resistance\n";
    for (size_t k = 0; k < line.foster.size(); ++k) {
        const auto &br = line.foster[k];
        double r = br.weight * line.skin * d;
        double l = r / (2 * pi * br.corner_hz);
        std::string from = s + std::to_string(k + 1);
        std::string to = k + 1 == line.foster.size() ? b : s + std::to_string(k + 2);
        out << "R" << prefix << "skin" << k + 1 << " " << from << " " << to << " " << spice_number(r)
            << " $ skin branch, corner " << ghz(br.corner_hz) << " GHz\n";
        out << "L" << prefix << "skin" << k + 1 << " " << from << " " << to << " " << spice_number(l)
            << "\n";
    }
}

// Half the shunt of one line at one end of a section: lossless C and dielectric branches
void write_shunt(std::ostringstream &out, const LineModel &line, const std::string &name,
                 const std::string &node, double ground, const std::string &why)
{
    const double d = line.section_mm();
    double debye_total = 0;
    for (const auto &b : line.debye)
        debye_total += b.weight * line.loss_tangent * ground;
    out << "C" << name << " " << node << " 0 " << spice_number((ground - debye_total) * d / 2)
        << " $ " << why << "\n";
    for (size_t j = 0; j < line.debye.size(); ++j) {
        const auto &br = line.debye[j];
        double c = br.weight * line.loss_tangent * ground * d / 2;
        double r = 1 / (2 * pi * br.corner_hz * c);
        std::string mid = node + "_g" + std::to_string(j + 1);
        out << "R" << name << "g" << j + 1 << " " << node << " " << mid << " " << spice_number(r)
            << " $ dielectric branch, corner " << ghz(br.corner_hz) << " GHz\n";
        out << "C" << name << "g" << j + 1 << " " << mid << " 0 " << spice_number(c) << "\n";
    }
}

}

std::string spice_number(double value)
{
    static const struct {
        double scale;
        const char *suffix;
    } units[] = {{1e12, "T"}, {1e9, "G"}, {1e6, "Meg"}, {1e3, "k"}, {1, ""},
                 {1e-3, "m"}, {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
    if (value == 0)
        return "0";
    for (const auto &u : units) {
        if (std::fabs(value) >= u.scale * 0.9999999) {
            char text[64];
            std::snprintf(text, sizeof text, "%.6g%s", value / u.scale, u.suffix);
            return text;
        }
    }
    char text[64];
    std::snprintf(text, sizeof text, "%.6ga", value / 1e-18);
    return text;
}

double LineModel::external_inductance() const
{
    double l = z0 * z0 * effective_capacitance(*this, capacitance, f_fit) -
               internal_inductance(*this, f_fit);
    if (!(l > 0))
        throw ChannelError("skin network's internal inductance exceeds the line's at 8 GHz");
    return l;
}

double LineModel::delay() const
{
    double l = external_inductance() + internal_inductance(*this, f_fit);
    return length_mm * std::sqrt(l * effective_capacitance(*this, capacitance, f_fit));
}

std::vector<Branch> fit_foster(const std::vector<double> &corners, double f_low, double f_high,
                               double &worst)
{
    // R of a parallel R-L branch, per ohm of its R
    auto basis = [](double x) { return x * x / (1 + x * x); };
    auto target = [](double f) { return std::sqrt(f / f_fit); };
    return fit_branches(corners, f_low, f_high, basis, target, worst);
}

std::vector<Branch> fit_debye(const std::vector<double> &corners, double f_low, double f_high,
                              double &worst)
{
    // G / (omega C) of a series R-C branch, per farad of its C
    auto basis = [](double x) { return x / (1 + x * x); };
    auto target = [](double) { return 1.0; };
    return fit_branches(corners, f_low, f_high, basis, target, worst);
}

std::string write_netlist(const LineModel &line, const std::string &command,
                          const std::vector<std::string> &fit_notes)
{
    std::ostringstream out;
    const int n = line.sections;
    const double c = line.capacitance;

    out << "* Generated by " << command << "; change tools/channel, not this file.\n\n";
    out << "* The channel is the bench's: its R, L and C are fixed and take no rfactor or\n"
        << "* cfactor, so every corner sees the same interposer.\n";
    out << "* Fit:\n";
    for (const auto &note : fit_notes)
        out << "*   " << note << "\n";
    out << "\n";

    // SECTION OF ONE LINE
    out << "* SECTION OF ONE LINE\n";
    out << "* " << line.section_mm() << " mm, pi section, shunt halves at both ends\n";
    out << ".subckt channel_section a b\n";
    write_series(out, line, "", "a", "b", "L1");
    write_shunt(out, line, "a", "a", c, "half the lossless capacitance");
    write_shunt(out, line, "b", "b", c, "half the lossless capacitance");
    out << ".ends\n\n";

    // SECTION OF THREE COUPLED LINES
    out << "* SECTION OF THREE COUPLED LINES\n";
    out << "* Data line d between neighbours m and p. Each line has " << c * 1e12
        << " pF/mm with the others grounded.\n";
    out << ".subckt channel_section3 da db ma mb pa pb\n";
    write_series(out, line, "d", "da", "db", "Ld");
    write_series(out, line, "m", "ma", "mb", "Lm");
    write_series(out, line, "p", "pa", "pb", "Lp");
    out << "Kdm Ld Lm " << spice_number(line.kl) << " $ inductive coupling, fitted to FEXT\n";
    out << "Kdp Ld Lp " << spice_number(line.kl) << "\n";
    const double d = line.section_mm();
    for (const std::string end : {"a", "b"}) {
        write_shunt(out, line, "d" + end, "d" + end, c * (1 - 2 * line.kc),
                    "half the data line's ground capacitance");
        write_shunt(out, line, "m" + end, "m" + end, c * (1 - line.kc),
                    "half the neighbour's ground capacitance");
        write_shunt(out, line, "p" + end, "p" + end, c * (1 - line.kc),
                    "half the neighbour's ground capacitance");
        out << "Cdm" << end << " d" << end << " m" << end << " " << spice_number(line.kc * c * d / 2)
            << " $ half the mutual capacitance\n";
        out << "Cdp" << end << " d" << end << " p" << end << " " << spice_number(line.kc * c * d / 2)
            << "\n";
    }
    out << ".ends\n\n";

    // LINE
    out << "* LINE\n";
    out << "* " << line.length_mm << " mm interposer trace, " << n << " sections\n";
    out << ".subckt channel_line in out\n";
    for (int i = 0; i < n; ++i) {
        std::string a = i == 0 ? "in" : "x" + std::to_string(i);
        std::string b = i == n - 1 ? "out" : "x" + std::to_string(i + 1);
        out << "X" << i + 1 << " " << a << " " << b << " channel_section\n";
    }
    out << ".ends\n\n";

    // PAD
    out << "* PAD\n";
    out << ".subckt channel_pad pad\n";
    out << "C1 pad 0 " << spice_number(line.pad) << " $ pad and ESD\n";
    out << ".ends\n\n";

    // DATA LINE AND NEIGHBOURS
    out << "* DATA LINE AND NEIGHBOURS\n";
    out << "* Neighbour 1 and 2 each couple to the data line only. Pads at all six ends.\n";
    out << ".subckt channel_data tx_dq rx_dq tx_n1 rx_n1 tx_n2 rx_n2\n";
    for (int i = 0; i < n; ++i) {
        auto node = [&](const std::string &line_name, const std::string &tx, const std::string &rx,
                        int k) { return k == 0 ? tx : k == n ? rx : line_name + std::to_string(k); };
        out << "X" << i + 1 << " " << node("d", "tx_dq", "rx_dq", i) << " "
            << node("d", "tx_dq", "rx_dq", i + 1) << " " << node("m", "tx_n1", "rx_n1", i) << " "
            << node("m", "tx_n1", "rx_n1", i + 1) << " " << node("p", "tx_n2", "rx_n2", i) << " "
            << node("p", "tx_n2", "rx_n2", i + 1) << " channel_section3\n";
    }
    int pad = 0;
    for (const std::string end : {"tx_dq", "rx_dq", "tx_n1", "rx_n1", "tx_n2", "rx_n2"})
        out << "Xpad" << ++pad << " " << end << " channel_pad\n";
    out << ".ends\n\n";

    // CLOCK PAIR
    out << "* CLOCK PAIR\n";
    out << "* Two uncoupled lines with pads\n";
    out << ".subckt channel_clock tx_p rx_p tx_n rx_n\n";
    out << "Xp tx_p rx_p channel_line\n";
    out << "Xn tx_n rx_n channel_line\n";
    out << "Xpad1 tx_p channel_pad\n";
    out << "Xpad2 rx_p channel_pad\n";
    out << "Xpad3 tx_n channel_pad\n";
    out << "Xpad4 rx_n channel_pad\n";
    out << ".ends\n";
    return line_text(out);
}
