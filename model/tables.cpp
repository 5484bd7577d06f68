#include "model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace model {

namespace {

std::string where(const std::string &source, std::size_t line)
{
    return source + ":" + std::to_string(line);
}

bool parse_number(const std::string &text, double &value)
{
    if (text.empty())
        return false;
    char *end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && end == text.c_str() + text.size() && std::isfinite(value);
}

std::vector<std::string> split(const std::string &line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool blank(const std::string &line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

std::ifstream open(const std::string &path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return input;
}

int code_at(const Table &table, const std::string &name, std::size_t row, int count)
{
    const double value = table.column(name)[row];
    if (value != std::floor(value) || value < 0 || value >= count)
        throw Error(table.source + ": row " + std::to_string(row + 1) + ": " + name + " " +
                    std::to_string(value) + " is not a code 0.." + std::to_string(count - 1));
    return static_cast<int>(value);
}

// Rows indexed by an integer column that must hold every code exactly once
std::vector<std::size_t> index_rows(const Table &table, const std::string &name, int count)
{
    std::vector<std::size_t> rows(count, table.rows());
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const int code = code_at(table, name, row, count);
        if (rows[code] != table.rows())
            throw Error(table.source + ": " + name + " " + std::to_string(code) + " appears twice");
        rows[code] = row;
    }
    for (int code = 0; code < count; ++code)
        if (rows[code] == table.rows())
            throw Error(table.source + ": no row for " + name + " " + std::to_string(code));
    return rows;
}

// Resample a 1 ps column onto the model grid by linear interpolation
std::vector<double> resample(const std::vector<double> &values, double step_ps)
{
    const std::size_t points =
        static_cast<std::size_t>(std::floor(static_cast<double>(values.size() - 1) * step_ps / grid_ps)) + 1;
    std::vector<double> out(points);
    for (std::size_t index = 0; index < points; ++index) {
        const double position = static_cast<double>(index) * grid_ps / step_ps;
        const std::size_t below = std::min(static_cast<std::size_t>(position), values.size() - 1);
        const std::size_t above = std::min(below + 1, values.size() - 1);
        const double fraction = position - static_cast<double>(below);
        out[index] = values[below] + fraction * (values[above] - values[below]);
    }
    return out;
}

} // namespace

// TABLE
const std::vector<double> &Table::column(const std::string &name) const
{
    for (std::size_t index = 0; index < names.size(); ++index)
        if (names[index] == name)
            return columns[index];
    throw Error(source + ": no column " + name);
}

Table parse_table(std::istream &input, const std::string &source,
                  const std::vector<std::string> &required)
{
    Table table;
    table.source = source;
    std::string line;
    std::size_t number = 0;

    // HEADER
    while (std::getline(input, line)) {
        ++number;
        if (!blank(line))
            break;
    }
    const std::vector<std::string> header = split(line);
    if (header.empty() || header.front() != "#" || header.size() < 2)
        throw Error(where(source, number) + ": first line must be '# name name ...'");
    table.names.assign(header.begin() + 1, header.end());
    for (std::size_t first = 0; first < table.names.size(); ++first)
        for (std::size_t second = first + 1; second < table.names.size(); ++second)
            if (table.names[first] == table.names[second])
                throw Error(source + ": column " + table.names[first] + " named twice");
    for (const std::string &name : required)
        if (std::find(table.names.begin(), table.names.end(), name) == table.names.end())
            throw Error(source + ": no column " + name);
    table.columns.assign(table.names.size(), {});

    // ROWS
    while (std::getline(input, line)) {
        ++number;
        if (blank(line))
            continue;
        const std::vector<std::string> fields = split(line);
        if (fields.size() != table.names.size())
            throw Error(where(source, number) + ": " + std::to_string(fields.size()) + " fields, " +
                        std::to_string(table.names.size()) + " columns");
        for (std::size_t index = 0; index < fields.size(); ++index) {
            double value = 0.0;
            if (!parse_number(fields[index], value))
                throw Error(where(source, number) + ": '" + fields[index] + "' is not a number");
            table.columns[index].push_back(value);
        }
    }
    if (table.rows() == 0)
        throw Error(source + ": no rows");
    return table;
}

Table read_table(const std::string &path, const std::vector<std::string> &required)
{
    std::ifstream input = open(path);
    return parse_table(input, path, required);
}

// FIGURES
double Figures::get(const std::string &name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        throw Error(source + ": no figure " + name);
    return found->second;
}

Figures parse_figures(std::istream &input, const std::string &source)
{
    Figures figures;
    figures.source = source;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (blank(line))
            continue;
        const std::vector<std::string> fields = split(line);
        double value = 0.0;
        if (fields.size() != 3 || fields[1] != "=")
            throw Error(where(source, number) + ": expected 'name = value'");
        if (!parse_number(fields[2], value))
            throw Error(where(source, number) + ": '" + fields[2] + "' is not a number");
        if (figures.values.count(fields[0]))
            throw Error(where(source, number) + ": " + fields[0] + " given twice");
        figures.values[fields[0]] = value;
    }
    if (figures.values.empty())
        throw Error(source + ": no figures");
    return figures;
}

Figures read_figures(const std::string &path)
{
    std::ifstream input = open(path);
    return parse_figures(input, path);
}

// ZCAL AND DRIVER
ZcalTable load_zcal(const Table &table)
{
    ZcalTable zcal;
    std::array<std::array<std::array<bool, impedance_code_count>, impedance_code_count>, 2> seen{};
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const int leg = code_at(table, "leg", row, 2);
        const int zp = code_at(table, "zp", row, impedance_code_count);
        const int zn = code_at(table, "zn", row, impedance_code_count);
        const int decision = code_at(table, "dec", row, 2);
        if (seen[leg][zp][zn])
            throw Error(table.source + ": leg " + std::to_string(leg) + " zp " + std::to_string(zp) +
                        " zn " + std::to_string(zn) + " appears twice");
        seen[leg][zp][zn] = true;
        zcal.decision[leg][zp][zn] = decision;
    }
    if (table.rows() != 2 * impedance_code_count * impedance_code_count)
        throw Error(table.source + ": " + std::to_string(table.rows()) + " rows, 512 needed");
    return zcal;
}

Impedance load_impedance(const Table &table)
{
    Impedance impedance;
    const std::vector<std::size_t> rows = index_rows(table, "code", impedance_code_count);
    for (int code = 0; code < impedance_code_count; ++code) {
        impedance.pullup_ohm[code] = table.column("pullup_ohm")[rows[code]];
        impedance.pulldown_ohm[code] = table.column("pulldown_ohm")[rows[code]];
        if (!(impedance.pullup_ohm[code] > 0) || !(impedance.pulldown_ohm[code] > 0))
            throw Error(table.source + ": resistance at code " + std::to_string(code) + " is not positive");
    }
    return impedance;
}

// PULSE RESPONSES
Pulse load_pulse(const Table &table, const Figures &figures)
{
    const std::vector<double> &time = table.column("time_ps");
    if (table.rows() < 64)
        throw Error(table.source + ": " + std::to_string(table.rows()) + " rows, a pulse needs at least 64 ps");
    for (std::size_t row = 1; row < table.rows(); ++row)
        if (std::fabs(time[row] - time[row - 1] - 1.0) > 1e-6)
            throw Error(table.source + ": row " + std::to_string(row + 1) + ": time_ps steps by " +
                        std::to_string(time[row] - time[row - 1]) + ", not 1 ps");

    Pulse pulse;
    pulse.start_ps = time.front();
    if (std::fabs(pulse.start_ps / grid_ps - std::round(pulse.start_ps / grid_ps)) > 1e-6)
        throw Error(table.source + ": first time_ps is not a multiple of " + std::to_string(grid_ps) + " ps");
    pulse.data = resample(table.column("data_mv"), 1.0);
    pulse.neighbour1 = resample(table.column("neighbour1_mv"), 1.0);
    pulse.neighbour2 = resample(table.column("neighbour2_mv"), 1.0);
    pulse.baseline_mv = figures.get("baseline_mv");
    pulse.high_mv = figures.get("high_mv");
    pulse.slot_delay_ps = figures.get("slot_delay_ps");
    if (!(pulse.high_mv > pulse.baseline_mv))
        throw Error(figures.source + ": high_mv is not above baseline_mv");

    // Two ck0 rises of the circuit lie a whole 250 ps apart, within their jitter
    const double pipeline = figures.get("tx_pipeline_ps");
    pulse.tx_pipeline_ps = fixed_period_ps * std::round(pipeline / fixed_period_ps);
    if (std::fabs(pipeline - pulse.tx_pipeline_ps) > 20.0 || pulse.tx_pipeline_ps < fixed_period_ps ||
        pulse.tx_pipeline_ps > 6.0 * fixed_period_ps)
        throw Error(figures.source + ": tx_pipeline_ps " + std::to_string(pipeline) +
                    " is not a whole number of 250 ps ck0 periods in 250..1500");
    return pulse;
}

// AMPLIFIER
Amplifier load_amplifier(const Table &table, const Figures &figures)
{
    Amplifier amplifier;
    amplifier.in_mv = table.column("in_mv");
    amplifier.out_mv = table.column("out_mv");
    if (table.rows() < 3)
        throw Error(table.source + ": a DC transfer needs at least 3 rows");
    for (std::size_t row = 1; row < table.rows(); ++row)
        if (!(amplifier.in_mv[row] > amplifier.in_mv[row - 1]))
            throw Error(table.source + ": row " + std::to_string(row + 1) + ": in_mv does not rise");
    if (!(amplifier.in_mv.front() < 0 && amplifier.in_mv.back() > 0))
        throw Error(table.source + ": in_mv must span 0");
    amplifier.delay_ps = figures.get("delay_ps");
    amplifier.pole_ps = figures.get("pole_ps");
    amplifier.vref_mv = figures.get("vref_mv");
    if (amplifier.delay_ps < 0 || amplifier.pole_ps < 0)
        throw Error(figures.source + ": delay_ps and pole_ps must not be negative");
    if (!(amplifier.gain_at_zero() > 0))
        throw Error(table.source + ": the DC transfer does not rise through 0 (outputs swapped, or no gain)");
    return amplifier;
}

// Beyond the table the output holds its end value, as a limiting amplifier does
double Amplifier::transfer(double in) const
{
    if (in <= in_mv.front())
        return out_mv.front();
    if (in >= in_mv.back())
        return out_mv.back();
    const std::size_t above = static_cast<std::size_t>(
        std::upper_bound(in_mv.begin(), in_mv.end(), in) - in_mv.begin());
    const std::size_t below = above - 1;
    const double fraction = (in - in_mv[below]) / (in_mv[above] - in_mv[below]);
    return out_mv[below] + fraction * (out_mv[above] - out_mv[below]);
}

double Amplifier::pole_step(double state, double previous_in, double in) const
{
    if (!(pole_ps > 0))
        return in;
    const double decay = std::exp(-grid_ps / pole_ps);
    return decay * state + (1.0 - decay) * previous_in +
           (in - previous_in) * (1.0 - pole_ps * (1.0 - decay) / grid_ps);
}

// Small-signal gain over +-5 mV, or the nearest rows
double Amplifier::gain_at_zero() const
{
    const double span = std::min({5.0, -in_mv.front(), in_mv.back()});
    return (transfer(span) - transfer(-span)) / (2.0 * span);
}

// CLOCK PHASES
Phases load_phases(const Table &table)
{
    static const char *const data_names[4] = {"d0", "d90", "d180", "d270"};
    static const char *const edge_names[4] = {"e0", "e90", "e180", "e270"};
    Phases phases;
    const std::vector<std::size_t> rows = index_rows(table, "code", code_count);
    auto phase = [&](const std::string &name, int code) {
        const double value = table.column(name)[rows[code]];
        if (value < 0 || value >= fixed_period_ps)
            throw Error(table.source + ": code " + std::to_string(code) + ": " + name + " " +
                        std::to_string(value) + " ps is outside 0..250");
        return value;
    };
    for (int code = 0; code < code_count; ++code) {
        for (int k = 0; k < 4; ++k) {
            phases.data[code][k] = phase(data_names[k], code);
            phases.edge[code][k] = phase(edge_names[k], code);
        }
        phases.fixed[code] = phase("f0", code);
    }

    // The fixed clock does not depend on the code, so its rows must agree
    std::array<double, code_count> unwrapped{};
    double sum = 0.0;
    for (int code = 0; code < code_count; ++code) {
        double value = phases.fixed[code];
        if (value - phases.fixed[0] > 0.5 * fixed_period_ps)
            value -= fixed_period_ps;
        if (phases.fixed[0] - value > 0.5 * fixed_period_ps)
            value += fixed_period_ps;
        unwrapped[code] = value;
        sum += value;
    }
    const double mean = sum / code_count;
    for (int code = 0; code < code_count; ++code)
        phases.fixed_spread = std::max(phases.fixed_spread, std::fabs(unwrapped[code] - mean));
    if (phases.fixed_spread > 10.0)
        throw Error(table.source + ": f0 moves " + std::to_string(phases.fixed_spread) +
                    " ps from its mean across the codes, more than 10 ps");
    phases.fixed_mean = std::fmod(mean + fixed_period_ps, fixed_period_ps);
    return phases;
}

// SLICER OFFSETS
// Rows slicer 0..7 once each; a threshold beyond the search's 64 mV reach is garbled input
SlicerOffsets load_slicer_offsets(const Table &table)
{
    SlicerOffsets offsets;
    const std::vector<std::size_t> rows = index_rows(table, "slicer", slicer_count);
    for (int slicer = 0; slicer < slicer_count; ++slicer) {
        offsets.trim[slicer] = code_at(table, "trim", rows[slicer], trim_count);
        const double pad = table.column("pad_mv")[rows[slicer]];
        if (std::fabs(pad) > 64.0)
            throw Error(table.source + ": slicer " + std::to_string(slicer) + ": pad_mv " + std::to_string(pad) +
                        " lies beyond the search's 64 mV");
        offsets.pad_mv[slicer] = pad;
    }
    return offsets;
}

std::array<double, slicer_count> slicer_offsets_mv(const Tables &tables)
{
    std::array<double, slicer_count> offsets{};
    for (int slicer = 0; slicer < slicer_count; ++slicer)
        offsets[slicer] = tables.amplifier.transfer(tables.slicer_offsets.pad_mv[slicer]) -
                          tables.slicer.shift_mv[tables.slicer_offsets.trim[slicer]];
    return offsets;
}

// SLICER AND DESERIALISER
Slicer load_slicer(const Table &table, const Figures &figures)
{
    Slicer slicer;
    const std::vector<std::size_t> rows = index_rows(table, "trim", trim_count);
    for (int trim = 0; trim < trim_count; ++trim)
        slicer.shift_mv[trim] = table.column("shift_mv")[rows[trim]];
    if (!(slicer.shift_mv.front() > slicer.shift_mv.back()))
        throw Error(table.source + ": the threshold at trim 0 is not above the one at trim 31");
    slicer.decision_ps = figures.get("decision_ps");
    slicer.resolve_ps = figures.get("resolve_ps");
    slicer.clock_to_q_ps = figures.get("clock_to_q_ps");
    return slicer;
}

Deserialiser load_deserialiser(const Figures &figures)
{
    Deserialiser deserialiser;
    deserialiser.slicer_q_delay_ps = figures.get("slicer_q_delay_ps");
    deserialiser.slicer_q_rise_ps = figures.get("slicer_q_rise_ps");
    deserialiser.slicer_q_fall_ps = figures.get("slicer_q_fall_ps");
    deserialiser.retime_setup_ps = figures.get("retime_setup_ps");
    deserialiser.retime_hold_ps = figures.get("retime_hold_ps");
    deserialiser.tap_delay_ps = figures.get("tap_delay_ps");
    deserialiser.launch_setup_ps = figures.get("launch_setup_ps");
    deserialiser.write_delay_ps = figures.get("write_delay_ps");
    deserialiser.read_setup_ps = figures.get("read_setup_ps");
    deserialiser.read_hold_ps = figures.get("read_hold_ps");
    const double cycles = figures.get("read_start_cycles");
    deserialiser.deser_clock_ps = figures.get("deser_clock_ps");

    const auto inside = [&](const char *name, double value, double low, double high) {
        if (!(value > low && value < high))
            throw Error(figures.source + ": " + name + " must lie inside " + std::to_string(static_cast<int>(low)) +
                        ".." + std::to_string(static_cast<int>(high)));
    };
    inside("slicer_q_delay_ps", deserialiser.slicer_q_delay_ps, 0.0, fixed_period_ps);
    inside("slicer_q_rise_ps", deserialiser.slicer_q_rise_ps, 0.0, fixed_period_ps);
    inside("slicer_q_fall_ps", deserialiser.slicer_q_fall_ps, 0.0, fixed_period_ps);
    inside("retime_setup_ps", deserialiser.retime_setup_ps, -unit_interval_ps, unit_interval_ps);
    inside("retime_hold_ps", deserialiser.retime_hold_ps, -unit_interval_ps, unit_interval_ps);
    inside("tap_delay_ps", deserialiser.tap_delay_ps, 0.0, fixed_period_ps);
    inside("launch_setup_ps", deserialiser.launch_setup_ps, -unit_interval_ps, unit_interval_ps);
    inside("write_delay_ps", deserialiser.write_delay_ps, 0.0, fixed_period_ps);
    inside("read_setup_ps", deserialiser.read_setup_ps, -unit_interval_ps, fixed_period_ps);
    inside("read_hold_ps", deserialiser.read_hold_ps, -unit_interval_ps, fixed_period_ps);
    inside("deser_clock_ps", deserialiser.deser_clock_ps, 0.0, fixed_period_ps);
    if (deserialiser.retime_setup_ps + deserialiser.retime_hold_ps < 0.0)
        throw Error(figures.source + ": retime_setup_ps + retime_hold_ps is negative, so the window is empty");
    if (deserialiser.read_setup_ps + deserialiser.read_hold_ps < 0.0)
        throw Error(figures.source + ": read_setup_ps + read_hold_ps is negative, so the window is empty");
    if (cycles != std::floor(cycles) || cycles < 1.0 || cycles > 16.0)
        throw Error(figures.source + ": read_start_cycles must be a whole number in 1..16");
    deserialiser.read_start_cycles = static_cast<int>(cycles);
    return deserialiser;
}

Tables load_tables(const std::string &directory)
{
    const std::string prefix = directory + "/";
    Tables tables;
    tables.pulse = load_pulse(read_table(prefix + "pulse.table", {"time_ps", "data_mv", "neighbour1_mv", "neighbour2_mv"}),
                              read_figures(prefix + "pulse.figures"));
    tables.amplifier = load_amplifier(read_table(prefix + "amp.table", {"in_mv", "out_mv"}),
                                      read_figures(prefix + "amp.figures"));
    tables.phases = load_phases(read_table(prefix + "phases.table",
                                           {"code", "d0", "d90", "d180", "d270", "e0", "e90", "e180", "e270", "f0"}));
    tables.slicer_offsets = load_slicer_offsets(read_table(prefix + "slicer_offset.table", {"slicer", "trim", "pad_mv"}));
    tables.slicer = load_slicer(read_table(prefix + "slicer.table", {"trim", "shift_mv"}),
                                read_figures(prefix + "slicer.figures"));
    tables.deserialiser = load_deserialiser(read_figures(prefix + "deser.figures"));
    return tables;
}

int dclk_phase_codes(const Tables &tables, double fixed_ps)
{
    const double code_ps = fixed_period_ps / code_count;
    const double theta = tables.phases.data[0][0] - fixed_ps - tables.deserialiser.tap_delay_ps;
    const double wrapped = std::fmod(std::fmod(theta, fixed_period_ps) + fixed_period_ps, fixed_period_ps);
    return static_cast<int>(std::lround(wrapped / code_ps)) % code_count;
}

// Codes the model adds to theta in the dclk_phase register, so the start rule puts the fill
// mid-way between its read limits: a write delay plus setup late, a write delay less hold
// early. The dclk edge must still sample the tap launch_setup_ps plus a 6 ps guard after it.
int dclk_centring_codes(const Deserialiser &deser)
{
    const double code_ps = fixed_period_ps / code_count;
    const double wanted = deser.tap_delay_ps + deser.write_delay_ps + (deser.read_setup_ps - deser.read_hold_ps) / 2.0;
    const int cap = static_cast<int>(std::floor(16.0 - (deser.launch_setup_ps + 6.0) / code_ps));
    return std::max(0, std::min(static_cast<int>(std::lround(wanted / code_ps)), cap));
}

int dclk_phase_setting(const Tables &tables, double fixed_ps)
{
    return (dclk_phase_codes(tables, fixed_ps) + dclk_centring_codes(tables.deserialiser)) % code_count;
}

// The steps repeat every quadrant, since the four clocks of a code are its I and Q mixers and their
// complements. A step past the register's 31 eighths (15 ps) is held at 31, and the scan's centre
// then leans towards it.
std::array<int, weight_count> code_step_eighths(const Phases &phases)
{
    const double code_ps = fixed_period_ps / code_count;
    std::array<int, weight_count> eighths{};
    for (int weight = 0; weight < weight_count; ++weight) {
        double sum = 0.0;
        for (int quadrant = 0; quadrant < 4; ++quadrant) {
            const int code = quadrant * weight_count + weight;
            for (int phase = 0; phase < 4; ++phase) {
                const double step = phases.data[(code + 1) % code_count][phase] - phases.data[code][phase];
                sum += std::fmod(std::fmod(step + fixed_period_ps / 2.0, fixed_period_ps) + fixed_period_ps,
                                 fixed_period_ps) - fixed_period_ps / 2.0;
            }
        }
        const double mean = sum / 16.0;
        if (!std::isfinite(mean) || mean <= 0.0)
            throw Error("phase table: the data clocks do not move later from weight " + std::to_string(weight) +
                        " to " + std::to_string(weight + 1) + " (mean step " + std::to_string(mean) + " ps)");
        eighths[weight] = std::max(1, std::min(31, static_cast<int>(std::lround(8.0 * mean / code_ps))));
    }
    return eighths;
}

} // namespace model
