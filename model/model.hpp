#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// TIMING CONSTANTS
constexpr double unit_interval_ps = 62.5;
constexpr double fixed_period_ps = 250.0; // 4 GHz slicer and fixed clocks
constexpr double word_clock_ps = 1000.0;  // 1 GHz logic word clock
constexpr double ck2_period_ps = 500.0;   // 2 GHz logic clock, tx_ser2's sampling clock
constexpr double forwarded_period_ps = 125.0; // 8 GHz forwarded clock
constexpr double grid_ps = 0.5;           // waveform grid, so every bit starts on a grid point
constexpr int grid_per_unit_interval = 125;
constexpr int code_count = 64;
constexpr int trim_count = 32;
constexpr int impedance_code_count = 16;
constexpr int slicer_count = 8; // data slicers 0..3, edge slicers 4..7

// TEXT TABLES
// First line "# name name ...", then rows of numbers.
struct Table {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

Table parse_table(std::istream &input, const std::string &source,
                  const std::vector<std::string> &required);
Table read_table(const std::string &path, const std::vector<std::string> &required);

// "name = value" lines
struct Figures {
    std::string source;
    std::map<std::string, double> values;

    double get(const std::string &name) const;
    bool has(const std::string &name) const { return values.count(name) != 0; }
};

Figures parse_figures(std::istream &input, const std::string &source);
Figures read_figures(const std::string &path);

// BLOCK TABLES
struct ZcalTable {
    // decision[leg][zp][zn]
    std::array<std::array<std::array<int, impedance_code_count>, impedance_code_count>, 2> decision{};
};

struct Impedance {
    std::array<double, impedance_code_count> pullup_ohm{};
    std::array<double, impedance_code_count> pulldown_ohm{};
};

struct Pulse {
    double start_ps = 0.0;             // time of the first point after the launching ck0 edge
    std::vector<double> data;          // on the model grid, minus the no-pulse response
    std::vector<double> neighbour1;
    std::vector<double> neighbour2;
    double baseline_mv = 0.0;
    double high_mv = 0.0;
    double slot_delay_ps = 0.0;
    double tx_pipeline_ps = 500.0; // ck0 rise before a word's sampling ck2 rise to its slot 0's ck0 rise
};

struct Amplifier {
    std::vector<double> in_mv;  // pad minus vref, ascending
    std::vector<double> out_mv; // outp minus outn
    double delay_ps = 0.0;
    double pole_ps = 0.0;
    double vref_mv = 0.0;

    double transfer(double in) const;
    double gain_at_zero() const;

    // Single pole over one grid step, input linear between the two points
    double pole_step(double state, double previous_in, double in) const;
};

struct Phases {
    // clock rise after the TX ck0 rise, modulo 250 ps
    std::array<std::array<double, 4>, code_count> data{};
    std::array<std::array<double, 4>, code_count> edge{};
    std::array<double, code_count> fixed{};
    double fixed_mean = 0.0;   // f0 over the codes, unwrapped about code 0
    double fixed_spread = 0.0; // largest distance of a code's f0 from the mean
};

// Each slicer's threshold at the pad for one mismatch seed, at the trim that the
// circuit's own offset_cal search gave it (benches/model/offsets)
struct SlicerOffsets {
    std::array<int, slicer_count> trim{};
    std::array<double, slicer_count> pad_mv{}; // pad minus vref at which q turns high
};

struct Slicer {
    std::array<double, trim_count> shift_mv{}; // input at which q turns high
    double decision_ps = 0.0;
    double resolve_ps = 0.0;
    double clock_to_q_ps = 0.0;
};

// rx_deser's elastic stage, doc/notes/rx_deser-elastic.md
struct Deserialiser {
    double slicer_q_delay_ps = 0.0; // slicer clock to q at rx_deser's input
    double slicer_q_rise_ps = 0.0;
    double slicer_q_fall_ps = 0.0;
    double retime_setup_ps = 0.0;   // a slicer output crossing inside setup and hold of dclk or dclkb is a hazard
    double retime_hold_ps = 0.0;
    double tap_delay_ps = 0.0;      // f(90P) rising edge to tap[P] at the launch flop
    double launch_setup_ps = 0.0;   // tap to dclk edge, least
    double write_delay_ps = 0.0;    // dclk edge to a written entry at the read mux output
    double read_setup_ps = 0.0;     // written entry before the read instant, least
    double read_hold_ps = 0.0;      // entry kept after the read instant
    int read_start_cycles = 0;      // f180 edges from start2's rise to the first read
    double deser_clock_ps = 0.0;    // f0 rising edge to ck2 rising edge
};

ZcalTable load_zcal(const Table &table);
Impedance load_impedance(const Table &table);
Pulse load_pulse(const Table &table, const Figures &figures);
Amplifier load_amplifier(const Table &table, const Figures &figures);
Phases load_phases(const Table &table);
SlicerOffsets load_slicer_offsets(const Table &table);
Slicer load_slicer(const Table &table, const Figures &figures);
Deserialiser load_deserialiser(const Figures &figures);

struct Tables {
    Pulse pulse;
    Amplifier amplifier;
    Phases phases;
    SlicerOffsets slicer_offsets;
    Slicer slicer;
    Deserialiser deserialiser;
};

// Every table that training needs, from one corner's folder
Tables load_tables(const std::string &directory);

// Offset of each slicer at its input against slicer.table, so that its threshold at trim t
// is shift_mv[t] plus this: the pad threshold through the amplifier, less the table's shift
std::array<double, slicer_count> slicer_offsets_mv(const Tables &tables);

// rx_logic's dclk_phase register: dclk after f0 at data code 0, less the tap delay, in codes
int dclk_phase_codes(const Tables &tables, double fixed_ps);

// Centring codes added to theta, and the register value with them
int dclk_centring_codes(const Deserialiser &deser);
int dclk_phase_setting(const Tables &tables, double fixed_ps);

// rx_logic's code step registers (0x20 + w): the data clocks' step from weight w to w + 1,
// the mean over the four quadrants and the four phases, in eighths of a code, 1..31
constexpr int weight_count = 16;
constexpr int code_step_register = 0x20;
std::array<int, weight_count> code_step_eighths(const Phases &phases);

// BITS
using Bits = std::vector<std::uint8_t>;


// CHANNEL AND AMPLIFIER
// Superposition of pulse responses at the RX pad, then the amplifier's DC
// transfer, single pole and delay. Bits are appended in serial order, bit n
// launched at n * 62.5 ps after the first ck0 edge.
class Channel {
public:
    Channel(const Pulse &pulse, const Amplifier &amplifier, bool keep_all = false);

    void add_bit(bool data, bool neighbour1, bool neighbour2);
    void add_offset(double delay_ps); // later bits arrive this much later (drift), whole grid steps
    long bits() const { return next_bit_; }

    // Process the amplifier as far as the pad is final
    void advance();
    double final_until_ps() const;

    double pad_mv(double time_ps) const;
    double output_mv(double time_ps) const; // amplifier output, outp minus outn

    // Whole record of the amplifier output on the grid (keep_all only)
    std::vector<double> output_record(double start_ps, double stop_ps, double step_ps) const;

private:
    const Pulse &pulse_;
    const Amplifier &amplifier_;
    bool keep_all_;
    long start_index_;     // grid index of the pulse table's first point
    long next_bit_ = 0;
    long shift_ = 0;       // drift, grid steps

    std::vector<double> pad_; // pad level minus baseline, from pad_base_
    long pad_base_ = 0;
    std::vector<double> output_; // pole output before the delay, from output_base_
    long output_base_ = 0;
    long processed_ = 0; // next grid index for the amplifier
    double state_ = 0.0;
    double previous_ = 0.0; // pole input at the last point

    void trim();
};

// Amplifier output for a whole pattern, on the grid from time 0
struct Wave {
    double step_ps = grid_ps;
    std::vector<double> mv;

    double at(double time_ps) const;
    double stop_ps() const { return step_ps * static_cast<double>(mv.size() - 1); }
};

Wave synthesise(const Pulse &pulse, const Amplifier &amplifier, const Bits &data,
                const Bits &neighbour1, const Bits &neighbour2);

// EYE ANALYSIS
// Samples of one slicer: instant + period * m, inside [start, stop]
struct Sampling {
    double instant_ps = 0.0;
    double period_ps = fixed_period_ps;
    double threshold_mv = 0.0;
    double start_ps = 0.0;
    double stop_ps = 0.0;
};

struct Margin {
    double left_ps = 0.0;  // eye edge before the instant, as a distance
    double right_ps = 0.0; // eye edge after the instant
    double margin_ui = 0.0;
    double vertical_mv = 0.0; // worst distance from the threshold at the instant
    long lag_bits = 0;
    bool open = false;
};

// Bit lag whose bits the instant samples best: bit n = round(t / UI) - lag
long best_lag(const Wave &wave, const Bits &bits, const Sampling &sampling, long most_lag);

// Twice the distance from the instant to the nearer eye edge at the threshold
Margin clean_margin(const Wave &wave, const Bits &bits, const Sampling &sampling, long most_lag);

// The trained data code against the margin scan over every code: the code
// of the widest clean margin (the first of equal ones) and the distance to it
// on the circle of 16 codes, since the scan repeats every UI
struct ScanDistance {
    int widest_code = 0;
    double widest_margin_ui = 0.0;
    int distance_codes = 0;
};

ScanDistance scan_distance(const std::vector<double> &margins_ui, int data_code);

struct Dither {
    double shift_ps;
    double probability;
};

struct Bathtub {
    std::vector<double> offset_ps;
    std::vector<double> error_rate;
    double left_ps = 0.0;
    double right_ps = 0.0;
    double margin_ui = 0.0;
    double rate_at_instant = 0.0;
    bool open = false;
};

// Q from the bit error rate: 7.034 at 1e-12
double q_from_rate(double rate);
double rate_from_q(double q);

// Error rate against the instant's offset, with Gaussian noise at the
// slicer input, Gaussian clock jitter and a dither of the instant
Bathtub statistical_margin(const Wave &wave, const Bits &bits, const Sampling &sampling, long lag,
                           double noise_mv, double jitter_ps, const std::vector<Dither> &dither,
                           double target_rate, double span_ps, double step_ps);

// Peak distortion: worst one and worst zero at instant t of the bit's pulse,
// relative to the baseline, from the data's and neighbours' responses
struct Responses {
    double start_ps = 0.0;
    double step_ps = grid_ps;
    std::vector<double> data;
    std::vector<double> neighbour1;
    std::vector<double> neighbour2;
};

struct WorstLevels {
    double one = 0.0;
    double zero = 0.0;
};

WorstLevels peak_distortion(const Responses &responses, double time_ps);

struct WorstEye {
    double height_mv = 0.0;
    double instant_ps = 0.0; // after the launching ck0 edge, at the amplifier output
};

// Worst eye at the amplifier output: the pulses through the pole and delay,
// the worst levels through the DC transfer
WorstEye worst_eye(const Pulse &pulse, const Amplifier &amplifier);

// Worst (least) of a figure over fixed seeds, and the spread, largest less least
struct SeedSpread {
    double worst = 0.0;
    double spread = 0.0;
    int worst_seed = 0; // index into the values
};

SeedSpread worst_over_seeds(const std::vector<double> &values);

// TX REGISTER TO LINE
// A byte that tx_logic registered on a ck2 rise; line bit n is the data sent in the slot from n UI
struct SentByte {
    double rise_ps = 0.0;
    std::uint8_t byte = 0;
};

struct LinePlacement {
    double offset_ps = 0.0; // rise to the first slot, at the lag of 0..most_ps where most bytes lie
    long compared = 0;      // bytes whose slots lie on the line at every lag
    long misplaced = 0;     // of those, bytes not found expected_ps after their rise, bit k in slot k
};

LinePlacement line_placement(const std::vector<SentByte> &bytes, const Bits &line, double expected_ps,
                             double most_ps);

} // namespace model
