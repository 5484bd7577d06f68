#pragma once

#include <cstddef>
#include <cstdint>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };

// A whole token as one finite number
bool read_number(const std::string &token, double &value);
std::vector<std::string> split_words(const std::string &line);

// WAVEFORMS

// One ngspice wrdata record (wr_singlescale, wr_vecnames). Column 0 is time.
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &time() const { return columns.front(); }
    const std::vector<double> &column(const std::string &name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

Table parse_table(std::istream &input, const std::string &source);
Table read_table(const std::string &path);

double interpolate(const std::vector<double> &time, const std::vector<double> &value, double at);

std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &value,
                              double threshold, Edge edge, double start, double stop);

void require_span(const Table &table, double start, double stop);

// BITS

using Bits = std::vector<std::uint8_t>;

Bits prbs(int order, std::size_t count, std::uint32_t seed);
std::uint32_t prbs_full_seed(int order);

Bits parse_bits(std::istream &input, const std::string &source);
Bits read_bits(const std::string &path);
std::string bits_text(const Bits &bits);

struct Sampling {
    Bits bits;
    std::size_t edges = 0;
    std::size_t skipped = 0;
};

Sampling sample(const Table &table, const std::string &clock, double clock_threshold, Edge edge,
                double delay, const std::vector<std::string> &data, double data_threshold,
                double start, double stop);

struct Comparison {
    std::size_t errors = 0;
    std::size_t bits = 0;
    std::size_t offset = 0;
};

Comparison compare(const Bits &sent, const Bits &received, std::size_t skip, std::size_t window,
                   std::size_t min_bits);

struct Votes {
    std::size_t early = 0;
    std::size_t late = 0;
    double balance = 0.0;
};

Votes count_votes(const Bits &data, const Bits &edge);

// EYE

struct FoldPoint {
    std::size_t trace;
    double time;
    double value;
};

struct Eye {
    double height = 0.0;
    double width_ui = 0.0;
    double phase = 0.0;
    long offset = 0; // sent bit under the first sample, -1 when it precedes the stream
    std::size_t samples = 0;
    double left = 0.0;  // eye edges at the threshold, seconds after the start, around phase
    double right = 0.0;
    std::vector<FoldPoint> fold;
};

Eye measure_eye(const std::vector<double> &time, const std::vector<double> &value,
                const Bits &bits, double ui, double start, double stop, double threshold,
                int phases);

struct Margin {
    double margin_ui = 0.0;
    double offset = 0.0; // mean instant minus the eye's centre, positive when late
    double spread = 0.0;
    std::size_t instants = 0;
};

Margin sampling_margin(const Eye &eye, const std::vector<double> &instants, double ui,
                       double start);

// SUPPLY AND TIMING

double supply_energy(const std::vector<double> &time, const std::vector<double> &current,
                     double vdd, double start, double stop);
double supply_energy(const std::vector<double> &time, const std::vector<double> &current,
                     const std::vector<double> &voltage, double start, double stop);

// Mean and rms spread of values that wrap at the period, unwrapped around the first
struct CircularMean {
    double mean = 0.0;
    double spread = 0.0;
};

CircularMean circular_mean(std::vector<double> values, double period);

struct Phase {
    double delay = 0.0;
    double spread = 0.0;
    double duty_error = 0.0;
    double period = 0.0;
    std::size_t edges = 0;
};

Phase measure_phase(const std::vector<double> &time, const std::vector<double> &signal,
                    const std::vector<double> &reference, double threshold, Edge edge,
                    double period, double start, double stop);

// TABLES FOR THE LINK MODEL

// A '# name name ...' table of numbers, every listed column present
struct DataTable {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
};

DataTable parse_data_table(std::istream &input, const std::string &source,
                           const std::vector<std::string> &required);
DataTable read_data_table(const std::string &path, const std::vector<std::string> &required);

// 'name = value' lines, names unique
std::vector<std::pair<std::string, double>> parse_figures(std::istream &input,
                                                          const std::string &source);
std::vector<std::pair<std::string, double>> read_figures(const std::string &path);

// COMMAND LINE

int run(const std::vector<std::string> &args, std::ostream &out, std::ostream &err);

} // namespace measure
