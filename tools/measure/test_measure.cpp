#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <iostream>
#include <map>
#include <sstream>

using namespace measure;

namespace {

std::string cases;
std::string scratch;
int failures = 0;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void test(const std::string &name, const std::function<void()> &body)
{
    try {
        body();
        std::cout << "pass: " << name << "\n";
    } catch (const std::exception &error) {
        std::cout << "fail: " << name << ": " << error.what() << "\n";
        ++failures;
    }
}

void expect(bool condition, const std::string &reason)
{
    if (!condition)
        throw Failure(reason);
}

void near(double found, double wanted, double tolerance, const std::string &what)
{
    if (!(std::fabs(found - wanted) <= tolerance)) {
        std::ostringstream reason;
        reason << what << " is " << found << ", expected " << wanted << " within " << tolerance;
        throw Failure(reason.str());
    }
}

void throws(const std::function<void()> &body, const std::string &fragment, const std::string &what)
{
    try {
        body();
    } catch (const Error &error) {
        const std::string message = error.what();
        expect(message.find(fragment) != std::string::npos,
               what + " failed with '" + message + "', which lacks '" + fragment + "'");
        return;
    }
    throw Failure(what + " did not fail");
}

std::string text(const Bits &bits)
{
    std::string result = bits_text(bits);
    result.pop_back();
    return result;
}

Bits from_text(const std::string &word)
{
    Bits bits;
    for (char c : word)
        bits.push_back(c == '1');
    return bits;
}

// COMMAND LINE

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

Outcome command(const std::vector<std::string> &args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

std::map<std::string, double> figures(const Outcome &outcome)
{
    expect(outcome.status == 0, "command failed: " + outcome.err);
    std::map<std::string, double> found;
    std::istringstream lines(outcome.out);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) {
        expect(equals == "=", "figure line without '=' for " + name);
        found[name] = value;
    }
    expect(lines.eof(), "unparsed figure output: " + outcome.out);
    return found;
}

double figure(const std::map<std::string, double> &found, const std::string &name)
{
    const auto entry = found.find(name);
    expect(entry != found.end(), "no figure " + name);
    return entry->second;
}

void rejects(const std::vector<std::string> &args, const std::string &fragment)
{
    const Outcome outcome = command(args);
    expect(outcome.status != 0, "exit status 0 for " + args.front());
    expect(outcome.out.empty(), "printed '" + outcome.out + "' on failure");
    expect(outcome.err.find(fragment) != std::string::npos,
           "message '" + outcome.err + "' lacks '" + fragment + "'");
}

void write(const std::string &path, const std::string &content)
{
    std::ofstream output(path);
    output << content;
    expect(static_cast<bool>(output), "cannot write " + path);
}

// SYNTHETIC WAVEFORMS

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// One level a bit, with linear ramps of the given width centred on the bit boundaries
Trace nrz(const std::vector<double> &levels, double ui, double delay, double ramp)
{
    Trace trace;
    trace.time.push_back(0.0);
    trace.value.push_back(levels.front());
    for (std::size_t bit = 1; bit < levels.size(); ++bit) {
        const double boundary = delay + static_cast<double>(bit) * ui;
        trace.time.push_back(boundary - 0.5 * ramp);
        trace.value.push_back(levels[bit - 1]);
        trace.time.push_back(boundary + 0.5 * ramp);
        trace.value.push_back(levels[bit]);
    }
    trace.time.push_back(delay + static_cast<double>(levels.size()) * ui);
    trace.value.push_back(levels.back());
    return trace;
}

// Rail-to-rail square wave from its crossing times, 10 ps ramps
Trace square(const std::vector<double> &rises, const std::vector<double> &falls, double end)
{
    std::vector<std::pair<double, double>> edges;
    for (double rise : rises)
        edges.emplace_back(rise, 0.7);
    for (double fall : falls)
        edges.emplace_back(fall, 0.0);
    std::sort(edges.begin(), edges.end());

    Trace trace;
    double level = edges.front().second > 0.0 ? 0.0 : 0.7;
    trace.time.push_back(-100e-12);
    trace.value.push_back(level);
    for (const auto &edge : edges) {
        trace.time.push_back(edge.first - 5e-12);
        trace.value.push_back(level);
        level = edge.second;
        trace.time.push_back(edge.first + 5e-12);
        trace.value.push_back(level);
    }
    trace.time.push_back(end);
    trace.value.push_back(level);
    return trace;
}

Table merge(const std::vector<std::pair<std::string, Trace>> &traces)
{
    Table table;
    table.source = "synthetic";
    table.names.push_back("time");
    std::vector<double> time;
    for (const auto &trace : traces)
        time.insert(time.end(), trace.second.time.begin(), trace.second.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());
    table.columns.push_back(time);
    for (const auto &trace : traces) {
        table.names.push_back(trace.first);
        std::vector<double> column;
        for (double at : time)
            column.push_back(interpolate(trace.second.time, trace.second.value, at));
        table.columns.push_back(column);
    }
    return table;
}

std::string wrdata(const Table &table)
{
    std::string result;
    for (const std::string &name : table.names)
        result += " " + name;
    result += "\n";
    char field[32];
    for (std::size_t row = 0; row < table.rows(); ++row) {
        for (const auto &column : table.columns) {
            std::snprintf(field, sizeof field, " %.12e", column[row]);
            result += field;
        }
        result += "\n";
    }
    return result;
}

// The eye cases: PRBS7 at 16 Gb/s delayed by 17 ps, ones at +200 mV and zeros at -150 mV
// differential, 20 ps ramps, so the eye is 350 mV high and crosses 0 V 1.43 ps either side
// of each bit boundary (0.9543 UI open)
const double ui = 62.5e-12;
const double eye_delay = 17e-12;
const double eye_start = 1e-9;
const double eye_stop = eye_start + 100 * ui;

Table eye_table(const Bits &bits, std::size_t weak_one, std::size_t weak_zero)
{
    std::vector<double> levels;
    for (std::size_t index = 0; index < bits.size(); ++index) {
        double level = bits[index] ? 0.2 : -0.15;
        if (index == weak_one)
            level = 0.18;
        if (index == weak_zero)
            level = -0.13;
        levels.push_back(level);
    }
    Trace difference = nrz(levels, ui, eye_delay, 20e-12);
    Trace positive = difference;
    Trace negative = difference;
    for (std::size_t index = 0; index < difference.value.size(); ++index) {
        positive.value[index] = 0.35 + 0.5 * difference.value[index];
        negative.value[index] = 0.35 - 0.5 * difference.value[index];
    }
    return merge({{"v(outp)", positive}, {"v(outn)", negative}});
}

std::vector<double> difference(const Table &table)
{
    std::vector<double> value = table.column("v(outp)");
    const std::vector<double> &negative = table.column("v(outn)");
    for (std::size_t index = 0; index < value.size(); ++index)
        value[index] -= negative[index];
    return value;
}

// A weak bit between two of the other value, so no phase lets its ramps help the eye
std::size_t find_bit(const Bits &bits, std::size_t from, std::uint8_t wanted)
{
    while (bits[from] != wanted || bits[from - 1] == wanted || bits[from + 1] == wanted)
        ++from;
    return from;
}

// PRBS

void prbs_cases()
{
    test("prbs7 first bits from all ones", [] {
        const std::string found = text(prbs(7, 28, 0x7f));
        expect(found == "0000001000001100001010001111", "got " + found);
    });

    test("prbs7 first bits from seed 1", [] {
        const std::string found = text(prbs(7, 8, 1));
        expect(found == "00000110", "got " + found);
    });

    const std::vector<std::pair<int, std::vector<std::size_t>>> orders = {
        {7, {127}}, {9, {7, 73}}, {11, {23, 89}}};
    for (const auto &order : orders) {
        test("prbs" + std::to_string(order.first) + " period and balance", [&order] {
            const std::size_t period = (1u << order.first) - 1;
            const Bits bits = prbs(order.first, 2 * period, prbs_full_seed(order.first));
            for (std::size_t index = 0; index < period; ++index)
                expect(bits[index] == bits[index + period], "not periodic at " + std::to_string(period));
            for (std::size_t factor : order.second) {
                const std::size_t shorter = period / factor;
                bool repeats = true;
                for (std::size_t index = 0; index + shorter < 2 * period; ++index)
                    repeats = repeats && bits[index] == bits[index + shorter];
                expect(!repeats, "repeats every " + std::to_string(shorter));
            }
            const std::size_t ones = std::count(bits.begin(), bits.begin() + period, 1);
            expect(ones == (period + 1) / 2, std::to_string(ones) + " ones in a period");
        });
    }

    test("prbs rejects order 8 and seed 0", [] {
        throws([] { prbs(8, 10, 1); }, "order 8", "order 8");
        throws([] { prbs(7, 10, 0); }, "seed", "seed 0");
        throws([] { prbs(7, 10, 128); }, "seed", "seed 128");
    });

    test("prbs command writes a bit file", [] {
        const std::string path = scratch + "/prbs9.txt";
        const auto found = figures(command({"prbs", "--order", "9", "--bits", "600", "--out", path}));
        near(figure(found, "written_bits"), 600, 0, "written_bits");
        expect(read_bits(path) == prbs(9, 600, 511), "file differs from prbs(9)");
    });
}

// SAMPLING

void sample_cases()
{
    const std::string file = cases + "/sample.txt";

    test("sample rising edges", [&file] {
        const Sampling found =
            sample(read_table(file), "v(ck)", 0.35, Edge::rise, 30e-12, {"v(d0)", "v(d1)"}, 0.35, -1, 1);
        expect(text(found.bits) == "10010011", "got " + text(found.bits));
        expect(found.edges == 4 && found.skipped == 0, "edge count");
    });

    test("sample falling edges", [&file] {
        const Sampling found =
            sample(read_table(file), "v(ck)", 0.35, Edge::fall, 30e-12, {"v(d0)", "v(d1)"}, 0.35, -1, 1);
        expect(text(found.bits) == "01001111", "got " + text(found.bits));
    });

    test("sample delay and column order", [&file] {
        const Sampling found =
            sample(read_table(file), "v(ck)", 0.35, Edge::rise, 80e-12, {"v(d1)", "v(d0)"}, 0.35, -1, 1);
        expect(text(found.bits) == "10001111", "got " + text(found.bits));
    });

    test("sample start and skipped edges", [&file] {
        const Sampling found =
            sample(read_table(file), "v(ck)", 0.35, Edge::rise, 150e-12, {"v(d0)"}, 0.35, 120e-12, 1);
        expect(text(found.bits) == "01", "got " + text(found.bits));
        expect(found.edges == 2 && found.skipped == 1, "edge counts");
    });

    test("sample command", [&file] {
        const std::string path = scratch + "/sampled.txt";
        const auto found = figures(command({"sample", "--file", file, "--clock", "v(ck)", "--threshold",
                                            "350m", "--delay", "30p", "--data", "v(d0),v(d1)",
                                            "--out", path}));
        near(figure(found, "sampled_edges"), 4, 0, "sampled_edges");
        near(figure(found, "sampled_bits"), 8, 0, "sampled_bits");
        expect(text(read_bits(path)) == "10010011", "file holds " + text(read_bits(path)));
    });
}

// COMPARISON

void compare_cases()
{
    const Bits sent = prbs(7, 600, 0x7f);

    test("compare finds offset 41 and 7 errors", [&sent] {
        Bits received(sent.begin() + 41, sent.begin() + 441);
        for (std::size_t index : {0, 3, 50, 51, 200, 398, 399})
            received[index] ^= 1;
        const Comparison found = compare(sent, received, 0, 128, 127);
        near(found.offset, 41, 0, "offset");
        near(found.errors, 7, 0, "errors");
        near(found.bits, 400, 0, "bits");

        // Offset 168 matches as well, one period later; the earlier one is kept
        near(compare(sent, received, 0, 200, 127).offset, 41, 0, "offset in a 200-bit window");
    });

    test("compare skips and finds offset 5 and 3 errors", [&sent] {
        Bits received = from_text("1111111111111");
        received.insert(received.end(), sent.begin() + 5, sent.begin() + 305);
        for (std::size_t index : {20, 100, 250})
            received[index] ^= 1;
        const Comparison found = compare(sent, received, 13, 128, 127);
        near(found.offset, 5, 0, "offset");
        near(found.errors, 3, 0, "errors");
        near(found.bits, 300, 0, "bits");
    });

    test("compare fails on a short received stream", [&sent] {
        const Bits received(sent.begin(), sent.begin() + 100);
        throws([&] { compare(sent, received, 0, 128, 127); }, "127 were asked for", "100 bits");
        throws([&] { compare(sent, received, 100, 16, 1); }, "none left", "all skipped");
    });

    test("compare fails when received bits run past the sent stream", [&sent] {
        // sent[41:600] then 400 ones once gave 0 errors in 559 bits
        Bits received(sent.begin() + 41, sent.end());
        received.insert(received.end(), 400, 1);
        throws([&] { compare(sent, received, 0, 128, 127); }, "past the end", "400 bits past");
        const Bits exact(sent.begin() + 41, sent.end());
        const Comparison found = compare(sent, exact, 0, 128, 127);
        near(found.errors, 0, 0, "errors up to the last sent bit");
        near(found.bits, 559, 0, "bits up to the last sent bit");
        Bits one_past = exact;
        one_past.push_back(0);
        throws([&] { compare(sent, one_past, 0, 128, 127); }, "runs 1 bits past", "1 bit past");
    });

    test("compare command", [&sent] {
        Bits received(sent.begin() + 41, sent.begin() + 441);
        received[7] ^= 1;
        write(scratch + "/sent.txt", bits_text(sent));
        write(scratch + "/received.txt", bits_text(received));
        const Outcome outcome = command({"compare", "--sent", scratch + "/sent.txt", "--received",
                                         scratch + "/received.txt"});
        expect(outcome.status == 0, outcome.err);
        expect(outcome.out == "prbs_errors = 1\nprbs_bits = 400\nprbs_offset = 41\n",
               "printed " + outcome.out);
    });

    test("compare command fails on a short stream", [&sent] {
        write(scratch + "/short.txt", bits_text(Bits(sent.begin(), sent.begin() + 126)));
        rejects({"compare", "--sent", scratch + "/sent.txt", "--received", scratch + "/short.txt"},
                "127 were asked for");
    });
}

// EYE

void eye_cases()
{
    const Bits bits = prbs(7, 200, 0x7f);

    test("eye height, width and phase", [&bits] {
        const Table table = eye_table(bits, 1000, 1000);
        const Eye eye = measure_eye(table.time(), difference(table), bits, ui, eye_start, eye_stop, 0.0, 64);
        near(eye.height, 0.350, 1e-6, "height");
        near(eye.width_ui, (ui - 2 * 1.428571e-12) / ui, 0.005, "width");
        near(eye.phase, 48.25e-12, 1.0e-12, "phase");
        near(eye.offset, 16, 0, "offset");
    });

    test("eye weak one early, weak zero late", [&bits] {
        const std::size_t one = find_bit(bits, 20, 1);
        const std::size_t zero = find_bit(bits, 90, 0);
        expect(one < 110 && zero < 110, "weak bits outside the window");
        const Table table = eye_table(bits, one, zero);
        const Eye eye = measure_eye(table.time(), difference(table), bits, ui, eye_start, eye_stop, 0.0, 64);
        near(eye.height, 0.310, 1e-6, "height");
    });

    test("eye weak zero early, weak one late", [&bits] {
        const std::size_t zero = find_bit(bits, 20, 0);
        const std::size_t one = find_bit(bits, 90, 1);
        expect(one < 110 && zero < 110, "weak bits outside the window");
        const Table table = eye_table(bits, one, zero);
        const Eye eye = measure_eye(table.time(), difference(table), bits, ui, eye_start, eye_stop, 0.0, 64);
        near(eye.height, 0.310, 1e-6, "height");
    });

    test("eye threshold off centre narrows the eye", [&bits] {
        // At +100 mV the ramps cross 4.29 ps late on rising and early on falling edges
        const Table table = eye_table(bits, 1000, 1000);
        const Eye eye = measure_eye(table.time(), difference(table), bits, ui, eye_start, eye_stop, 0.1, 64);
        near(eye.width_ui, (ui - 2 * 4.285714e-12) / ui, 0.005, "width");
    });

    test("eye command, differential and swapped", [&bits] {
        write(scratch + "/eye.txt", wrdata(eye_table(bits, 1000, 1000)));
        write(scratch + "/eye_bits.txt", bits_text(bits));
        const std::vector<std::string> args = {"eye", "--file", scratch + "/eye.txt", "--ui", "62.5p",
                                               "--start", "1n", "--stop", "7.25n", "--bits",
                                               scratch + "/eye_bits.txt", "--prefix", "amp_eye"};
        std::vector<std::string> straight = args;
        straight.insert(straight.end(), {"--pos", "v(outp)", "--neg", "v(outn)", "--fold",
                                         scratch + "/fold.txt"});
        const auto found = figures(command(straight));
        near(figure(found, "amp_eye_mv"), 350, 0.01, "amp_eye_mv");
        near(figure(found, "amp_eye_ui"), 0.9543, 0.005, "amp_eye_ui");
        near(figure(found, "amp_eye_phase_ps"), 48.25, 1.0, "amp_eye_phase_ps");
        std::ifstream fold(scratch + "/fold.txt");
        expect(static_cast<bool>(fold), "no fold file");

        std::vector<std::string> swapped = args;
        swapped.insert(swapped.end(), {"--pos", "v(outn)", "--neg", "v(outp)"});
        const auto inverted = figures(command(swapped));
        expect(figure(inverted, "amp_eye_mv") < 0.0, "swapped inputs still give an open eye");
        near(figure(inverted, "amp_eye_ui"), 0.0, 0.0, "swapped width");
    });

    test("eye rejects a window outside the record and a single end without threshold", [] {
        rejects({"eye", "--file", scratch + "/eye.txt", "--pos", "v(outp)", "--neg", "v(outn)", "--ui",
                 "62.5p", "--start", "1n", "--stop", "20n", "--bits", scratch + "/eye_bits.txt"},
                "outside the record");
        rejects({"eye", "--file", scratch + "/eye.txt", "--pos", "v(outp)", "--ui", "62.5p", "--start",
                 "1n", "--stop", "7n", "--bits", scratch + "/eye_bits.txt"},
                "--threshold is required");
        rejects({"eye", "--file", scratch + "/eye.txt", "--pos", "v(outp)", "--neg", "v(outn)", "--ui",
                 "62.5p", "--start", "1n", "--stop", "7.25n", "--bits", cases + "/votes_data.txt"},
                "sent bits");
    });
}

// ENERGY

void energy_cases()
{
    const std::string file = cases + "/ngspice_supply.txt";

    test("energy of a delivering and an absorbing source", [&file] {
        // vdd delivers 0.3 mA and vsink absorbs 0.2 mA for 1 ns, counted at 0.7 V over 10 bits
        const auto found = figures(command({"energy", "--file", file, "--current", "i(vdd),i(vsink)",
                                            "--vdd", "0.7,0.7", "--start", "0", "--stop", "1n", "--bits", "10"}));
        near(figure(found, "energy_pj_per_bit_i_vdd"), 0.021, 1e-9, "i(vdd)");
        near(figure(found, "energy_pj_per_bit_i_vsink"), -0.014, 1e-9, "i(vsink)");
        near(figure(found, "energy_pj_per_bit"), 0.007, 1e-9, "sum");
    });

    test("energy columns in the other order", [&file] {
        const auto found = figures(command({"energy", "--file", file, "--current", "i(vsink),i(vdd)",
                                            "--vdd", "0.7,0.7", "--start", "0", "--stop", "1n", "--bits", "10"}));
        near(figure(found, "energy_pj_per_bit_i_vdd"), 0.021, 1e-9, "i(vdd)");
        near(figure(found, "energy_pj_per_bit_i_vsink"), -0.014, 1e-9, "i(vsink)");
    });

    test("energy of a ramp over a window between rows", [] {
        const std::vector<double> time = {0, 0.3e-9, 0.9e-9, 1.7e-9, 2e-9};
        std::vector<double> current;
        for (double at : time)
            current.push_back(-1e6 * at);
        near(supply_energy(time, current, 0.7, 0.5e-9, 1.5e-9), 0.7e-12, 1e-18, "energy");
    });

    test("energy takes each supply's own voltage", [] {
        // 1 mA delivered for 2 ns by a 0.7 V and a 0.35 V supply, the second given as a column
        Table table;
        table.source = "supplies";
        table.names = {"time", "i(vcore)", "i(vhalf)", "v(half)"};
        table.columns = {{0.0, 1e-9, 2e-9}, {-1e-3, -1e-3, -1e-3}, {-1e-3, -1e-3, -1e-3}, {0.35, 0.35, 0.35}};
        write(scratch + "/supplies.txt", wrdata(table));
        const std::vector<std::string> base = {"energy", "--file", scratch + "/supplies.txt", "--start",
                                               "0", "--stop", "2n", "--bits", "2"};
        std::vector<std::string> args = base;
        args.insert(args.end(), {"--current", "i(vcore),i(vhalf)", "--vdd", "0.7,350m"});
        auto found = figures(command(args));
        near(figure(found, "energy_pj_per_bit_i_vcore"), 0.7, 1e-9, "0.7 V supply");
        near(figure(found, "energy_pj_per_bit_i_vhalf"), 0.35, 1e-9, "0.35 V supply");
        near(figure(found, "energy_pj_per_bit"), 1.05, 1e-9, "sum");

        args = base;
        args.insert(args.end(), {"--current", "i(vhalf),i(vcore)", "--vdd", "v(half),0.7"});
        found = figures(command(args));
        near(figure(found, "energy_pj_per_bit_i_vcore"), 0.7, 1e-9, "0.7 V supply, other order");
        near(figure(found, "energy_pj_per_bit_i_vhalf"), 0.35, 1e-9, "0.35 V column, other order");

        args = base;
        args.insert(args.end(), {"--current", "i(vcore),i(vhalf)", "--vdd", "0.7"});
        rejects(args, "one for each");
        args = base;
        args.insert(args.end(), {"--current", "i(vcore),i(vhalf)", "--vdd", "0.7,v(quarter)"});
        rejects(args, "no column v(quarter)");
    });

    test("energy rejects a window outside the record", [&file] {
        rejects({"energy", "--file", file, "--current", "i(vdd)", "--vdd", "0.7", "--start", "0",
                 "--stop", "2n", "--bits", "10"},
                "outside the record");
    });
}

// PHASE

void phase_cases()
{
    std::vector<double> reference_rises, reference_falls, signal_rises, signal_falls, late_rises,
        late_falls;
    const double period = 250e-12;
    for (int cycle = 0; cycle < 10; ++cycle) {
        const double base = cycle * period;
        reference_rises.push_back(base);
        reference_falls.push_back(base + 125e-12);
        signal_rises.push_back(base + 40e-12);
        signal_falls.push_back(base + 170e-12);
        const double jitter = cycle % 2 ? 3e-12 : -3e-12;
        late_rises.push_back(base + 248e-12 + jitter);
        late_falls.push_back(base + 248e-12 + jitter + 125e-12);
    }
    const double end = 10 * period + 400e-12;
    const Table table = merge({{"v(ref)", square(reference_rises, reference_falls, end)},
                               {"v(sig)", square(signal_rises, signal_falls, end)},
                               {"v(late)", square(late_rises, late_falls, end)}});

    test("phase of a delayed square wave on rising edges", [&table, period] {
        const Phase found = measure_phase(table.time(), table.column("v(sig)"), table.column("v(ref)"),
                                          0.35, Edge::rise, period, 0, 1);
        near(found.delay, 40e-12, 1e-15, "delay");
        near(found.spread, 0, 1e-15, "spread");
        near(found.duty_error, 5e-12, 1e-15, "duty error");
        near(found.period, 250e-12, 1e-15, "period");
        near(found.edges, 10, 0, "edges");
    });

    test("phase of a delayed square wave on falling edges", [&table, period] {
        const Phase found = measure_phase(table.time(), table.column("v(sig)"), table.column("v(ref)"),
                                          0.35, Edge::fall, period, 0, 1);
        near(found.delay, 45e-12, 1e-15, "delay");
    });

    test("phase across the wrap with alternating jitter", [&table, period] {
        const Phase found = measure_phase(table.time(), table.column("v(late)"), table.column("v(ref)"),
                                          0.35, Edge::rise, period, 0, 1);
        near(found.delay, 248e-12, 1e-15, "delay");
        near(found.spread, 3e-12, 1e-15, "spread");
        near(found.duty_error, 0, 1e-15, "duty error");
    });

    test("phase command", [&table] {
        write(scratch + "/phase.txt", wrdata(table));
        const auto found = figures(command({"phase", "--file", scratch + "/phase.txt", "--signal", "v(sig)",
                                            "--reference", "v(ref)", "--threshold", "0.35", "--period",
                                            "250p", "--prefix", "clock"}));
        near(figure(found, "clock_delay_ps"), 40, 1e-6, "clock_delay_ps");
        near(figure(found, "clock_duty_error_ps"), 5, 1e-6, "clock_duty_error_ps");
    });
}

// MARGIN

// The eye of eye_table with clocks of 250 ps whose rises sit at the given phases after the
// eye's start; the eye crosses 0 V 1.43 ps inside each bit boundary, so its edges lie at
// 18.43 and 78.07 ps and its centre at 48.25 ps
Table margin_table(const Bits &bits, const std::vector<std::pair<std::string, double>> &clocks)
{
    const Table eye = eye_table(bits, 1000, 1000);
    std::vector<std::pair<std::string, Trace>> traces = {
        {"v(outp)", {eye.time(), eye.column("v(outp)")}}, {"v(outn)", {eye.time(), eye.column("v(outn)")}}};
    for (const auto &clock : clocks) {
        std::vector<double> rises, falls;
        for (int cycle = 0; cycle < 26; ++cycle) {
            rises.push_back(eye_start + clock.second + cycle * 250e-12);
            falls.push_back(eye_start + clock.second + cycle * 250e-12 + 125e-12);
        }
        traces.emplace_back(clock.first, square(rises, falls, eye.time().back()));
    }
    return merge(traces);
}

void margin_cases()
{
    const Bits bits = prbs(7, 200, 0x7f);
    static const double left = 17e-12 + 1.428571e-12;
    static const double right = 17e-12 + ui - 1.428571e-12;

    test("margin at the eye's centre and late", [&bits] {
        const Table table = eye_table(bits, 1000, 1000);
        const Eye eye = measure_eye(table.time(), difference(table), bits, ui, eye_start, eye_stop, 0.0, 64);
        near(eye.left, left, 0.2e-12, "left edge");
        near(eye.right, right, 0.2e-12, "right edge");
        Margin found = sampling_margin(eye, {eye_start + 48.25e-12, eye_start + 48.25e-12 + 4 * ui}, ui, eye_start);
        near(found.margin_ui, 2 * (48.25e-12 - left) / ui, 0.005, "centred margin");
        near(found.offset, 0, 0.6e-12, "centred offset");

        // 20 ps late leaves 9.82 ps to the right edge
        found = sampling_margin(eye, {eye_start + 68.25e-12 + 10 * ui}, ui, eye_start);
        near(found.margin_ui, 2 * (right - 68.25e-12) / ui, 0.005, "late margin");
        near(found.offset, 20e-12, 0.6e-12, "late offset");

        // 10 ps early leaves 19.82 ps to the left edge
        found = sampling_margin(eye, {eye_start + 38.25e-12 - 3 * ui}, ui, eye_start);
        near(found.margin_ui, 2 * (38.25e-12 - left) / ui, 0.005, "early margin");
        near(found.offset, -10e-12, 0.6e-12, "early offset");

        // Past the eye's edge nothing is left
        found = sampling_margin(eye, {eye_start + 80e-12}, ui, eye_start);
        near(found.margin_ui, 0, 0, "instant past the edge");
    });

    test("margin command picks the worse clock in both orders", [&bits] {
        // Rises at 28.25 and 8.25 ps plus a 20 ps decision: centred, and 20 ps early
        write(scratch + "/margin.txt", wrdata(margin_table(bits, {{"v(d0)", 28.25e-12}, {"v(d90)", 8.25e-12}})));
        write(scratch + "/margin_bits.txt", bits_text(bits));
        const std::vector<std::string> base = {"margin", "--file", scratch + "/margin.txt", "--pos", "v(outp)",
                                               "--neg", "v(outn)", "--ui", "62.5p", "--start", "1n", "--stop",
                                               "7.25n", "--bits", scratch + "/margin_bits.txt",
                                               "--clock-threshold", "0.35", "--decision", "20p"};
        const double centred = 2 * (48.25e-12 - left) / ui;
        const double early = 2 * (28.25e-12 - left) / ui;
        for (const std::string order : {"v(d0),v(d90)", "v(d90),v(d0)"}) {
            std::vector<std::string> args = base;
            args.insert(args.end(), {"--clock", order});
            const auto found = figures(command(args));
            near(figure(found, "margin_ui"), early, 0.005, "worst margin, clocks " + order);
            near(figure(found, "margin_ui_v_d0"), centred, 0.005, "d0 margin, clocks " + order);
            near(figure(found, "margin_ui_v_d90"), early, 0.005, "d90 margin, clocks " + order);
            near(figure(found, "margin_offset_ps_v_d90"), -20, 0.6, "d90 offset, clocks " + order);
            near(figure(found, "margin_eye_ui"), 0.9543, 0.005, "eye width, clocks " + order);
        }

        // Falling edges come 125 ps later, 2 UI on, so the same phase
        std::vector<std::string> args = base;
        args.insert(args.end(), {"--clock", "v(d0)", "--edge", "fall", "--decision", "30p"});
        args.erase(args.begin() + 17, args.begin() + 19);
        const auto found = figures(command(args));
        near(figure(found, "margin_ui"), 2 * (right - 58.25e-12) / ui, 0.005, "10 ps late on falling edges");
    });

    test("margin fails on garbled input", [&bits] {
        const std::vector<std::string> base = {"margin", "--file", scratch + "/margin.txt", "--pos", "v(outp)",
                                               "--neg", "v(outn)", "--ui", "62.5p", "--start", "1n", "--stop",
                                               "7.25n", "--clock-threshold", "0.35", "--bits"};
        std::vector<std::string> args = base;
        args.insert(args.end(), {scratch + "/margin_bits.txt", "--clock", "v(d45)"});
        rejects(args, "no column v(d45)");
        args = base;
        args.insert(args.end(), {cases + "/garbled_bits.txt", "--clock", "v(d0)"});
        rejects(args, "garbled_bits.txt:2");
        args = base;
        args.insert(args.end(), {scratch + "/margin_bits.txt", "--clock", "v(d0)"});
        args[14] = "0.9";
        rejects(args, "no crossing of v(d0)");
        args = base;
        args.insert(args.end(), {scratch + "/margin_bits.txt"});
        rejects(args, "--clock is required");
    });
}

// MODEL TABLES

void table_cases()
{
    const std::vector<std::string> columns = {"code", "d0", "d90", "d180", "d270", "e0", "e90", "e180", "e270", "f0"};
    std::string header = "#";
    for (const std::string &name : columns)
        header += " " + name;
    std::string rows;
    for (int code = 0; code < 64; ++code) {
        rows += std::to_string(code);
        for (int clock = 0; clock < 9; ++clock)
            rows += " " + std::to_string(3.9 * code + 62.5 * clock);
        rows += "\n";
    }
    const std::string good = header + "\n" + rows;
    const std::string names = "code,d0,d90,d180,d270,e0,e90,e180,e270,f0";
    auto check = [&names](const std::string &file) {
        return std::vector<std::string>{"table", "--file", file, "--columns", names, "--rows", "64"};
    };

    test("phase table of 64 rows", [&] {
        write(scratch + "/phases.table", good);
        const auto found = figures(command(check(scratch + "/phases.table")));
        near(figure(found, "table_rows"), 64, 0, "rows");
        const DataTable table = read_data_table(scratch + "/phases.table", columns);
        near(table.rows[10][1], 39.0, 1e-9, "d0 at code 10");
    });

    test("garbled phase rows fail", [&] {
        std::string garbled = good;
        garbled.replace(garbled.find("\n10 ") + 1, 2, "1O");
        write(scratch + "/garbled.table", garbled);
        rejects(check(scratch + "/garbled.table"), "garbled.table:12: cannot read '1O'");

        std::string shorter = good;
        shorter.replace(shorter.find(" ", shorter.find("\n20 ") + 4), 1, "\n");
        write(scratch + "/short.table", shorter);
        rejects(check(scratch + "/short.table"), "short.table:22:");

        write(scratch + "/nan.table", header + "\n" + "0 1 2 3 4 5 6 7 8 nan\n");
        rejects(check(scratch + "/nan.table"), "cannot read 'nan'");

        write(scratch + "/few.table", header + "\n" + rows.substr(0, rows.find("\n63 ") + 1));
        rejects(check(scratch + "/few.table"), "63 rows, 64 expected");

        write(scratch + "/cut.table", good.substr(0, good.size() - 3));
        rejects(check(scratch + "/cut.table"), "cut short");

        std::string unnamed = good;
        unnamed.replace(unnamed.find(" f0"), 3, " f1");
        write(scratch + "/unnamed.table", unnamed);
        rejects(check(scratch + "/unnamed.table"), "no column f0");

        write(scratch + "/bare.table", rows);
        rejects(check(scratch + "/bare.table"), "first line must be");
        rejects(check(scratch + "/absent.table"), "cannot open");
    });

    test("figures file", [] {
        write(scratch + "/codes.figures", "data_code = 40\nedge_code = 32\nzp = 9\n");
        const auto found = figures(command({"figures", "--file", scratch + "/codes.figures", "--names", "zp,data_code"}));
        near(figure(found, "zp"), 9, 0, "zp");
        near(figure(found, "data_code"), 40, 0, "data_code");
        rejects({"figures", "--file", scratch + "/codes.figures", "--names", "zn"}, "no figure zn");
        write(scratch + "/bad.figures", "data_code = 4O\n");
        rejects({"figures", "--file", scratch + "/bad.figures", "--names", "data_code"}, "cannot read '4O'");
        write(scratch + "/twice.figures", "zp = 9\nzp = 8\n");
        rejects({"figures", "--file", scratch + "/twice.figures", "--names", "zp"}, "given twice");
        write(scratch + "/line.figures", "zp: 9\n");
        rejects({"figures", "--file", scratch + "/line.figures", "--names", "zp"}, "not a 'name = value' line");
    });
}

// VOTES

void votes_cases()
{
    test("votes with more late than early", [] {
        const auto found = figures(command({"votes", "--data", cases + "/votes_data.txt", "--edge",
                                            cases + "/votes_edge_late.txt"}));
        near(figure(found, "votes_late"), 4, 0, "late");
        near(figure(found, "votes_early"), 2, 0, "early");
        near(figure(found, "vote_balance"), 1.0 / 3.0, 1e-5, "balance");
    });

    test("votes with more early than late", [] {
        const auto found = figures(command({"votes", "--data", cases + "/votes_data.txt", "--edge",
                                            cases + "/votes_edge_early.txt"}));
        near(figure(found, "votes_late"), 2, 0, "late");
        near(figure(found, "votes_early"), 4, 0, "early");
        near(figure(found, "vote_balance"), -1.0 / 3.0, 1e-5, "balance");
    });

    test("votes fail without transitions or on unequal lengths", [] {
        rejects({"votes", "--data", cases + "/votes_flat.txt", "--edge", cases + "/votes_edge_late.txt"},
                "no transitions");
        throws([] { count_votes(from_text("0101"), from_text("010")); }, "edge stream", "lengths");
    });
}

// BAD INPUT

void input_cases()
{
    const std::string file = cases + "/sample.txt";
    const std::vector<std::string> sampling = {"sample", "--clock", "v(ck)", "--threshold", "0.35",
                                               "--data", "v(d0)", "--file"};
    auto sample_file = [&sampling](const std::string &path) {
        std::vector<std::string> args = sampling;
        args.push_back(path);
        return args;
    };

    test("ngspice wrdata columns by name", [] {
        const Table table = read_table(cases + "/ngspice_supply.txt");
        expect(table.rows() == 59, std::to_string(table.rows()) + " rows");
        near(table.column("I(VDD)").front(), -3e-4, 1e-12, "i(vdd) by upper-case name");
        near(table.time().back(), 1e-9, 1e-21, "last time");
    });

    test("missing file fails", [&] {
        rejects(sample_file(cases + "/absent.txt"), "cannot open");
        rejects({"votes", "--data", cases + "/absent.txt", "--edge", cases + "/votes_edge_late.txt"},
                "cannot open");
    });

    test("missing column fails", [&] {
        std::vector<std::string> args = sample_file(file);
        args[6] = "v(d0),v(d2)";
        rejects(args, "no column v(d2)");
    });

    test("garbled line fails", [&] { rejects(sample_file(cases + "/garbled.txt"), "garbled.txt:7"); });

    test("short row fails", [&] { rejects(sample_file(cases + "/short_row.txt"), "short_row.txt:5"); });

    test("row cut inside its last number fails", [&] {
        std::ifstream input(file);
        std::string whole((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
        expect(!whole.empty() && whole.back() == '\n', "sample.txt ends without a line end");
        write(scratch + "/whole.txt", whole);
        expect(command(sample_file(scratch + "/whole.txt")).status == 0, "the whole record fails");
        // Cut before the last exponent, so the last field still reads as a number
        whole.resize(whole.rfind('e'));
        write(scratch + "/cut.txt", whole);
        rejects(sample_file(scratch + "/cut.txt"), "cut short");
    });

    test("empty and one-row records fail", [&] {
        rejects(sample_file(cases + "/header_only.txt"), "0 data rows");
        rejects(sample_file(cases + "/one_row.txt"), "1 data rows");
    });

    test("record without column names fails", [&] {
        rejects(sample_file(cases + "/no_header.txt"), "column names");
    });

    test("garbled bit file fails", [] {
        rejects({"votes", "--data", cases + "/garbled_bits.txt", "--edge", cases + "/votes_edge_late.txt"},
                "garbled_bits.txt:2");
    });

    test("no clock edge fails", [&] {
        std::vector<std::string> args = sample_file(file);
        args[4] = "0.9";
        rejects(args, "no rising crossing");
    });

    test("nonsense arguments fail", [&] {
        rejects({"prbs", "--order", "8", "--bits", "10"}, "--order");
        rejects({"prbs", "--order", "7", "--bits", "-3"}, "--bits");
        rejects({"prbs", "--order", "7", "--bits", "10", "--seed", "128"}, "--seed");
        rejects({"prbs", "--order", "7"}, "--bits is required");
        rejects({"prbs", "--order", "7", "--bits"}, "needs a value");
        rejects({"prbs", "--order", "7", "--bits", "5", "--colour", "red"}, "unknown option");
        rejects({"prbs", "--order", "7", "--order", "9", "--bits", "5"}, "given twice");
        std::vector<std::string> args = sample_file(file);
        args.insert(args.end(), {"--edge", "sideways"});
        rejects(args, "--edge");
        args = sample_file(file);
        args[4] = "0.35x";
        rejects(args, "--threshold");
        rejects({"compare", "--sent", scratch + "/sent.txt", "--received", scratch + "/received.txt",
                 "--window", "0"},
                "window");
        rejects({"phase", "--file", file, "--signal", "v(d0)", "--reference", "v(ck)", "--threshold",
                 "0.35", "--period", "-1n"},
                "period");
        rejects({"energy", "--file", file, "--current", "v(d0)", "--vdd", "0.7", "--start", "0",
                 "--stop", "400p", "--bits", "0"},
                "--bits");
        rejects({"energy", "--file", file, "--current", "v(d0)", "--vdd", "0.7", "--start", "400p",
                 "--stop", "100p", "--bits", "4"},
                "stop");
        rejects({"frobnicate"}, "unknown command");
    });
}

} // namespace

int main(int argc, char **argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_measure CASE_DIRECTORY SCRATCH_DIRECTORY\n";
        return 2;
    }
    cases = argv[1];
    scratch = argv[2];

    prbs_cases();
    sample_cases();
    compare_cases();
    eye_cases();
    energy_cases();
    phase_cases();
    margin_cases();
    table_cases();
    votes_cases();
    input_cases();
    return failures == 0 ? 0 : 1;
}
