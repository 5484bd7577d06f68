#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <string>

using namespace model;

namespace {

int failures = 0;

void check(const std::string &name, bool good, const std::string &detail = "")
{
    if (good) {
        std::cout << "pass: " << name << "\n";
    } else {
        std::cout << "fail: " << name << (detail.empty() ? "" : ": " + detail) << "\n";
        ++failures;
    }
}

std::string text(double value)
{
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

void near(const std::string &name, double value, double expected, double tolerance)
{
    check(name, std::fabs(value - expected) <= tolerance,
          "got " + text(value) + ", expected " + text(expected) + " +- " + text(tolerance));
}

// The call must throw model::Error
void refuses(const std::string &name, const std::function<void()> &call)
{
    try {
        call();
    } catch (const Error &error) {
        check(name, true);
        return;
    }
    check(name, false, "accepted");
}

void write(const std::string &path, const std::string &content)
{
    std::ofstream out(path);
    out << content;
}

// TABLE READERS
void test_readers(const std::string &cases, const std::string &scratch)
{
    const std::vector<std::string> slicer_columns = {"trim", "shift_mv"};
    refuses("reader: missing file", [&] { read_table(cases + "/no_such.table", slicer_columns); });
    refuses("reader: garbled number", [&] { read_table(cases + "/garbled_number.table", slicer_columns); });
    refuses("reader: number cut short", [&] { read_table(cases + "/cut_number.table", slicer_columns); });
    refuses("reader: short row", [&] { read_table(cases + "/short_row.table", slicer_columns); });
    refuses("reader: long row", [&] { read_table(cases + "/long_row.table", slicer_columns); });
    refuses("reader: missing column", [&] { read_table(cases + "/missing_column.table", slicer_columns); });
    refuses("reader: no header", [&] { read_table(cases + "/no_header.table", slicer_columns); });
    refuses("reader: header only", [&] { read_table(cases + "/header_only.table", slicer_columns); });
    refuses("figures: missing file", [&] { read_figures(cases + "/no_such.figures"); });
    refuses("figures: no '='", [&] { read_figures(cases + "/garbled.figures"); });
    refuses("figures: unit inside the number", [&] { read_figures(cases + "/unit_in_number.figures"); });
    refuses("figures: missing figure", [&] {
        read_figures(cases + "/missing_figure.figures").get("clock_to_q_ps");
    });
    const Figures figures = read_figures(cases + "/slicer.figures");
    near("figures: value read", figures.get("clock_to_q_ps"), 30.0, 0.0);

    // SLICER TABLE
    std::string trims = "# trim shift_mv\n";
    for (int trim = 0; trim < trim_count; ++trim)
        trims += std::to_string(trim) + " " + text(-2.9 * (trim - 16)) + "\n";
    write(scratch + "/slicer.table", trims);
    const Slicer slicer = load_slicer(read_table(scratch + "/slicer.table", slicer_columns), figures);
    near("slicer: shift at trim 31", slicer.shift_mv[31], -43.5, 1e-9);
    write(scratch + "/slicer_short.table", trims.substr(0, trims.rfind("31 ")));
    refuses("slicer: trim 31 missing", [&] {
        load_slicer(read_table(scratch + "/slicer_short.table", slicer_columns), figures);
    });
    write(scratch + "/slicer_range.table", trims + "32 -46\n");
    refuses("slicer: trim 32 out of range", [&] {
        load_slicer(read_table(scratch + "/slicer_range.table", slicer_columns), figures);
    });
    std::string reversed = "# trim shift_mv\n";
    for (int trim = 0; trim < trim_count; ++trim)
        reversed += std::to_string(trim) + " " + text(2.9 * (trim - 16)) + "\n";
    write(scratch + "/slicer_reversed.table", reversed);
    refuses("slicer: trim sign reversed", [&] {
        load_slicer(read_table(scratch + "/slicer_reversed.table", slicer_columns), figures);
    });

    // SLICER OFFSETS
    const std::vector<std::string> offset_columns = {"slicer", "trim", "pad_mv"};
    auto offsets_text = [](const std::string &last_row) {
        std::string table = "# slicer trim pad_mv\n";
        for (int k = 0; k < 7; ++k)
            table += std::to_string(k) + " " + std::to_string(14 + k) + " " + text(0.5 * k - 1.0) + "\n";
        return table + last_row;
    };
    write(scratch + "/slicer_offset.table", offsets_text("7 20 5\n"));
    const SlicerOffsets offsets = load_slicer_offsets(read_table(scratch + "/slicer_offset.table", offset_columns));
    check("slicer offsets: trim of slicer 7", offsets.trim[7] == 20, "got " + std::to_string(offsets.trim[7]));
    near("slicer offsets: pad of slicer 2", offsets.pad_mv[2], 0.0, 1e-12);
    write(scratch + "/slicer_offset_twice.table", offsets_text("6 20 5\n"));
    refuses("slicer offsets: slicer 6 twice, 7 missing", [&] {
        load_slicer_offsets(read_table(scratch + "/slicer_offset_twice.table", offset_columns));
    });
    write(scratch + "/slicer_offset_eight.table", offsets_text("7 20 5\n8 16 0\n"));
    refuses("slicer offsets: slicer 8", [&] {
        load_slicer_offsets(read_table(scratch + "/slicer_offset_eight.table", offset_columns));
    });
    write(scratch + "/slicer_offset_trim.table", offsets_text("7 32 5\n"));
    refuses("slicer offsets: trim 32", [&] {
        load_slicer_offsets(read_table(scratch + "/slicer_offset_trim.table", offset_columns));
    });
    write(scratch + "/slicer_offset_half.table", offsets_text("7 20.5 5\n"));
    refuses("slicer offsets: trim 20.5", [&] {
        load_slicer_offsets(read_table(scratch + "/slicer_offset_half.table", offset_columns));
    });
    write(scratch + "/slicer_offset_far.table", offsets_text("7 20 -70\n"));
    refuses("slicer offsets: pad beyond 64 mV", [&] {
        load_slicer_offsets(read_table(scratch + "/slicer_offset_far.table", offset_columns));
    });
    refuses("slicer offsets: no pad_mv column", [&] {
        read_table(scratch + "/slicer.table", offset_columns);
    });

    // PHASES
    const std::vector<std::string> phase_columns = {"code", "d0", "d90", "d180", "d270", "e0",
                                                     "e90", "e180", "e270", "f0"};
    auto phases_text = [](int skip, double bad, double base = 40.0) {
        std::string table = "# code d0 d90 d180 d270 e0 e90 e180 e270 f0\n";
        for (int code = 0; code < code_count; ++code) {
            if (code == skip)
                continue;
            table += std::to_string(code);
            for (int column = 0; column < 8; ++column)
                table += " " + text(std::fmod(code * 3.90625 + column * 62.5, 250.0));
            table += " " + text(code == 5 ? bad : base) + "\n";
        }
        return table;
    };
    write(scratch + "/phases.table", phases_text(-1, 40.0));
    const Phases phases = load_phases(read_table(scratch + "/phases.table", phase_columns));
    near("phases: d90 at code 10", phases.data[10][1], 101.5625, 1e-9);
    write(scratch + "/phases_missing.table", phases_text(63, 40.0));
    refuses("phases: code 63 missing", [&] {
        load_phases(read_table(scratch + "/phases_missing.table", phase_columns));
    });
    near("phases: mean f0", phases.fixed_mean, 40.0, 1e-9);
    write(scratch + "/phases_fixed.table", phases_text(-1, 80.0));
    refuses("phases: f0 of one code 40 ps away", [&] {
        load_phases(read_table(scratch + "/phases_fixed.table", phase_columns));
    });
    write(scratch + "/phases_wrap.table", phases_text(-1, 0.5, 249.5));
    near("phases: f0 across the wrap", load_phases(read_table(scratch + "/phases_wrap.table", phase_columns)).fixed_mean,
         249.5 + 1.0 / 64.0, 1e-9);
    write(scratch + "/phases_range.table", phases_text(-1, 250.0));
    refuses("phases: phase of 250 ps", [&] {
        load_phases(read_table(scratch + "/phases_range.table", phase_columns));
    });

    // ZCAL
    std::string zcal = "# leg zp zn dec\n";
    for (int leg = 0; leg < 2; ++leg)
        for (int zp = 0; zp < 16; ++zp)
            for (int zn = 0; zn < 16; ++zn)
                zcal += std::to_string(leg) + " " + std::to_string(zp) + " " + std::to_string(zn) + " " +
                        std::to_string(leg == 0 ? zp >= 9 : zn >= 6) + "\n";
    write(scratch + "/zcal.table", zcal);
    const ZcalTable zcal_table = load_zcal(read_table(scratch + "/zcal.table", {"leg", "zp", "zn", "dec"}));
    check("zcal: decisions read", zcal_table.decision[0][9][0] == 1 && zcal_table.decision[0][8][15] == 0 &&
                                      zcal_table.decision[1][3][6] == 1 && zcal_table.decision[1][15][5] == 0);
    write(scratch + "/zcal_short.table", zcal.substr(0, zcal.rfind("1 15 15")));
    refuses("zcal: 511 rows", [&] {
        load_zcal(read_table(scratch + "/zcal_short.table", {"leg", "zp", "zn", "dec"}));
    });
    write(scratch + "/zcal_decision.table", zcal + "");
    std::string bad_decision = zcal;
    bad_decision.replace(bad_decision.rfind(" 1\n"), 3, " 2\n");
    write(scratch + "/zcal_decision.table", bad_decision);
    refuses("zcal: decision 2", [&] {
        load_zcal(read_table(scratch + "/zcal_decision.table", {"leg", "zp", "zn", "dec"}));
    });

    // AMPLIFIER
    Figures amp_figures;
    amp_figures.source = "amp.figures";
    amp_figures.values = {{"delay_ps", 8.0}, {"pole_ps", 12.0}, {"vref_mv", 350.0}};
    write(scratch + "/amp.table", "# in_mv out_mv\n-100 -300\n0 10\n100 310\n");
    const Amplifier amplifier = load_amplifier(read_table(scratch + "/amp.table", {"in_mv", "out_mv"}), amp_figures);
    near("amplifier: transfer between rows", amplifier.transfer(50.0), 160.0, 1e-9);
    near("amplifier: limits beyond the table", amplifier.transfer(500.0), 310.0, 1e-9);
    write(scratch + "/amp_inverted.table", "# in_mv out_mv\n-100 300\n0 10\n100 -310\n");
    refuses("amplifier: outputs swapped", [&] {
        load_amplifier(read_table(scratch + "/amp_inverted.table", {"in_mv", "out_mv"}), amp_figures);
    });
    write(scratch + "/amp_order.table", "# in_mv out_mv\n-100 -300\n100 310\n0 10\n");
    refuses("amplifier: input not rising", [&] {
        load_amplifier(read_table(scratch + "/amp_order.table", {"in_mv", "out_mv"}), amp_figures);
    });
    // Through the amplifier (10 + 3 x), less the table's shift at the trim (-2.9 (t - 16)):
    // slicer 7 at trim 20 turning at 5 mV is 25 + 11.6 mV, slicer 0 at 14 and -1 mV is 6.9 - 5.8 (3.1 x below 0)
    Tables offset_tables;
    offset_tables.amplifier = amplifier;
    offset_tables.slicer = slicer;
    offset_tables.slicer_offsets = offsets;
    const std::array<double, slicer_count> offset_mv = slicer_offsets_mv(offset_tables);
    near("slicer offsets: slicer 7 at its input", offset_mv[7], 36.6, 1e-9);
    near("slicer offsets: slicer 0 at its input", offset_mv[0], 1.1, 1e-9);

    Figures no_pole = amp_figures;
    no_pole.values.erase("pole_ps");
    refuses("amplifier: no pole_ps", [&] {
        load_amplifier(read_table(scratch + "/amp.table", {"in_mv", "out_mv"}), no_pole);
    });

    // PULSE
    Figures pulse_figures;
    pulse_figures.source = "pulse.figures";
    pulse_figures.values = {{"baseline_mv", 20.0}, {"high_mv", 680.0}, {"slot_delay_ps", 60.0}, {"tx_pipeline_ps", 748.7}};
    std::string pulse = "# time_ps data_mv neighbour1_mv neighbour2_mv\n";
    for (int time = 0; time < 100; ++time)
        pulse += std::to_string(time) + " " + std::to_string(time) + " 0 0\n";
    write(scratch + "/pulse.table", pulse);
    const std::vector<std::string> pulse_columns = {"time_ps", "data_mv", "neighbour1_mv", "neighbour2_mv"};
    const Pulse read_pulse = load_pulse(read_table(scratch + "/pulse.table", pulse_columns), pulse_figures);
    near("pulse: resampled to the half-ps grid", read_pulse.data[21], 10.5, 1e-9);
    near("pulse: TX pipeline to whole ck0 periods", read_pulse.tx_pipeline_ps, 750.0, 0.0);
    for (const double pipeline : {525.0, 0.0, 1750.0}) {
        Figures odd = pulse_figures;
        odd.values["tx_pipeline_ps"] = pipeline;
        refuses("pulse: TX pipeline of " + text(pipeline) + " ps", [&] {
            load_pulse(read_table(scratch + "/pulse.table", pulse_columns), odd);
        });
    }
    Figures no_pipeline = pulse_figures;
    no_pipeline.values.erase("tx_pipeline_ps");
    refuses("pulse: no tx_pipeline_ps", [&] {
        load_pulse(read_table(scratch + "/pulse.table", pulse_columns), no_pipeline);
    });
    std::string gap = pulse;
    gap.replace(gap.find("\n50 "), 4, "\n51 ");
    write(scratch + "/pulse_gap.table", gap);
    refuses("pulse: time step not 1 ps", [&] {
        load_pulse(read_table(scratch + "/pulse_gap.table", pulse_columns), pulse_figures);
    });
    write(scratch + "/pulse_missing.table", "# time_ps data_mv neighbour1_mv\n0 0 0\n");
    refuses("pulse: neighbour2_mv missing", [&] { read_table(scratch + "/pulse_missing.table", pulse_columns); });

    // DESERIALISER: every key read into its own field, a missing or garbled one refused
    Figures deser;
    deser.source = "deser.figures";
    deser.values = {{"slicer_q_delay_ps", 29.0}, {"slicer_q_rise_ps", 23.0}, {"slicer_q_fall_ps", 29.0},
                    {"retime_setup_ps", 11.0}, {"retime_hold_ps", -3.0}, {"tap_delay_ps", 17.0},
                    {"launch_setup_ps", 9.0}, {"write_delay_ps", 21.0}, {"read_setup_ps", 7.0},
                    {"read_hold_ps", 2.0}, {"read_start_cycles", 5.0}, {"deser_clock_ps", 48.0}};
    const Deserialiser read = load_deserialiser(deser);
    check("deser: every key in its field",
          read.slicer_q_delay_ps == 29.0 && read.slicer_q_rise_ps == 23.0 && read.slicer_q_fall_ps == 29.0 &&
              read.retime_setup_ps == 11.0 && read.retime_hold_ps == -3.0 && read.tap_delay_ps == 17.0 &&
              read.launch_setup_ps == 9.0 && read.write_delay_ps == 21.0 && read.read_setup_ps == 7.0 &&
              read.read_hold_ps == 2.0 && read.read_start_cycles == 5 && read.deser_clock_ps == 48.0);
    for (const auto &[key, value] : deser.values) {
        Figures missing = deser;
        missing.values.erase(key);
        refuses("deser: no " + key, [&] { load_deserialiser(missing); });
    }
    const auto refuses_value = [&](const std::string &key, double value) {
        Figures garbled = deser;
        garbled.values[key] = value;
        refuses("deser: " + key + " = " + std::to_string(value), [&] { load_deserialiser(garbled); });
    };
    refuses_value("read_start_cycles", 4.5);
    refuses_value("read_start_cycles", 0.0);
    refuses_value("slicer_q_rise_ps", 0.0);
    refuses_value("tap_delay_ps", 300.0);
    refuses_value("retime_hold_ps", -12.0);
    refuses_value("read_hold_ps", -8.0);
    refuses_value("deser_clock_ps", -1.0);
    write(scratch + "/deser_old.figures", "setup_ps = 17.47\nhold_ps = -10.49\nslicer_q_delay_ps = 29.35\n");
    refuses("deser: a figures file of the capture select", [&] {
        load_deserialiser(read_figures(scratch + "/deser_old.figures"));
    });

    // dclk phase: d0 at 37 ps, f0 at 112 ps and a tap of 17 ps give 158 ps, 40.4 codes; across the wrap
    Tables tables;
    tables.deserialiser = read;
    tables.phases.data[0][0] = 37.0;
    check("deser: dclk phase 40 codes", dclk_phase_codes(tables, 112.0) == 40);
    tables.phases.data[0][0] = 128.9;
    check("deser: dclk phase just below a turn is 0", dclk_phase_codes(tables, 112.0) == 0);
    tables.phases.data[0][0] = 133.0;
    check("deser: dclk phase 4 ps past a turn is 1", dclk_phase_codes(tables, 112.0) == 1);

    // Centring: tt's figures want 74.0 ps, 19 codes, capped at 14 by a 1.08 ps launch setup;
    // ff's want 47.9 ps, 12 codes, under the cap; a 30 ps launch setup caps at 6; a negative want gives 0
    Deserialiser centre;
    centre.tap_delay_ps = 58.38;
    centre.write_delay_ps = 56.53;
    centre.read_setup_ps = -34.41;
    centre.read_hold_ps = 47.35;
    centre.launch_setup_ps = 1.08;
    check("deser: centring capped at 14", dclk_centring_codes(centre) == 14);
    centre.tap_delay_ps = 36.00;
    centre.write_delay_ps = 42.63;
    centre.read_setup_ps = -25.11;
    centre.read_hold_ps = 36.28;
    centre.launch_setup_ps = -1.64;
    check("deser: centring 12 under the cap", dclk_centring_codes(centre) == 12);
    centre.launch_setup_ps = 30.0;
    check("deser: centring capped at 6 by a slow launch", dclk_centring_codes(centre) == 6);
    centre.tap_delay_ps = -90.0;
    check("deser: centring never negative", dclk_centring_codes(centre) == 0);
    centre.tap_delay_ps = 36.00;
    centre.launch_setup_ps = -1.64;
    tables.deserialiser = centre;
    tables.phases.data[0][0] = 130.0;
    check("deser: register wraps past 63", dclk_phase_setting(tables, 112.0) == (dclk_phase_codes(tables, 112.0) + 12) % 64);
    refuses("tables: missing folder", [&] { load_tables(scratch + "/no_such_folder"); });
}

// CODE STEPS
// Even codes give 8 eighths at every weight. Steps of 2.0 ps below weight 8 and 5.8125 ps from
// it (one period over 64 codes) give 4 and 12 eighths; a step of 20 ps is held at 31; the four
// clocks a quarter apart and across the period's wrap give the same steps; a phase table
// whose clocks move earlier is refused.
void test_code_steps()
{
    auto table = [](const std::function<double(int)> &step) {
        Phases phases;
        double time = 10.0;
        for (int code = 0; code < code_count; ++code) {
            for (int k = 0; k < 4; ++k)
                phases.data[code][k] = std::fmod(time + 62.5 * k + 200.0, fixed_period_ps);
            time += step(code);
        }
        return phases;
    };
    const std::array<int, weight_count> even = code_step_eighths(table([](int) { return 3.90625; }));
    check("code steps: even codes give 8 eighths", std::all_of(even.begin(), even.end(), [](int e) { return e == 8; }));
    const std::array<int, weight_count> uneven =
        code_step_eighths(table([](int code) { return code % 16 < 8 ? 2.0 : 5.8125; }));
    check("code steps: 2 ps is 4 eighths, 5.81 ps 12", uneven[0] == 4 && uneven[7] == 4 && uneven[8] == 12 && uneven[15] == 12);
    const std::array<int, weight_count> bunched =
        code_step_eighths(table([](int code) { return code % 16 == 5 ? 20.0 : (250.0 - 4 * 20.0) / 60.0; }));
    check("code steps: a 20 ps step is held at 31", bunched[5] == 31 && bunched[4] == 6);
    refuses("code steps: clocks moving earlier", [&] {
        code_step_eighths(table([](int code) { return code % 16 == 3 ? -1.0 : 3.96; }));
    });
}

// SUPERPOSITION
// Pulse: a ramp of 1 mV a ps over 100 ps; neighbour 1 a constant -5 mV over
// 125 ps; an amplifier of gain 2 with no delay or pole.
void test_superposition()
{
    Pulse pulse;
    pulse.start_ps = 0.0;
    pulse.baseline_mv = 10.0;
    pulse.high_mv = 600.0;
    for (int index = 0; index < 400; ++index) {
        const double time = index * grid_ps;
        pulse.data.push_back(time < 100.0 ? time : 0.0);
        pulse.neighbour1.push_back(time < 125.0 ? -5.0 : 0.0);
        pulse.neighbour2.push_back(0.0);
    }
    Amplifier amplifier;
    amplifier.in_mv = {-1000.0, 0.0, 1000.0};
    amplifier.out_mv = {-2000.0, 0.0, 2000.0};
    amplifier.vref_mv = 0.0;

    // Bits 1 1 0 1: at 80 ps bits 0 and 1 give 80 + 17.5
    const Bits data = {1, 1, 0, 1, 0, 0, 0, 0};
    const Bits neighbour1 = {0, 1, 1, 0, 0, 0, 0, 0};
    const Bits quiet(8, 0);
    Wave wave = synthesise(pulse, amplifier, data, neighbour1, quiet);
    near("superposition: two ones overlapping", wave.at(80.0), 2.0 * (10.0 + 80.0 + 17.5 - 5.0), 1e-9);
    near("superposition: a zero adds nothing", wave.at(150.0), 2.0 * (10.0 + 87.5 - 5.0 - 5.0), 1e-9);
    near("superposition: third one at 200 ps", wave.at(200.0), 2.0 * (10.0 + 12.5 + 0.0 - 5.0), 1e-9);
    near("superposition: before the first bit", wave.at(0.0), 2.0 * 10.0, 1e-9);

    // Delay and pole
    amplifier.delay_ps = 7.0;
    wave = synthesise(pulse, amplifier, data, neighbour1, quiet);
    near("amplifier: delay moves the output later", wave.at(87.0), 2.0 * (10.0 + 80.0 + 17.5 - 5.0), 1e-9);
    amplifier.delay_ps = 0.0;
    amplifier.pole_ps = 10.0;
    Pulse step = pulse;
    std::fill(step.data.begin(), step.data.end(), 100.0);
    std::fill(step.neighbour1.begin(), step.neighbour1.end(), 0.0);
    step.baseline_mv = 0.0;
    wave = synthesise(step, amplifier, Bits{1, 0, 0}, Bits{0, 0, 0}, Bits{0, 0, 0});
    near("amplifier: pole reaches 63% at one time constant", wave.at(10.0), 200.0 * (1.0 - std::exp(-1.0)), 2.5);
    near("amplifier: pole at three time constants", wave.at(30.0), 200.0 * (1.0 - std::exp(-3.0)), 1.0);
}

// PEAK DISTORTION
// Cursors on a 62.5 ps grid: data -20, 300, 50, -10; neighbour 1 10, -15, 5;
// neighbour 2 8, -4. Worst one 300 - 20 - 10 - 15 - 4, worst zero 50 + 10 + 5 + 8.
void test_peak_distortion()
{
    Responses responses;
    responses.start_ps = 0.0;
    responses.step_ps = unit_interval_ps;
    responses.data = {0.0, -20.0, 300.0, 50.0, -10.0, 0.0};
    responses.neighbour1 = {0.0, 10.0, -15.0, 5.0, 0.0, 0.0};
    responses.neighbour2 = {0.0, 0.0, 8.0, 0.0, -4.0, 0.0};
    const WorstLevels levels = peak_distortion(responses, 2.0 * unit_interval_ps);
    near("peak distortion: worst one", levels.one, 251.0, 1e-9);
    near("peak distortion: worst zero", levels.zero, 73.0, 1e-9);

    // Swapping the neighbours must not change the result
    std::swap(responses.neighbour1, responses.neighbour2);
    const WorstLevels swapped = peak_distortion(responses, 2.0 * unit_interval_ps);
    near("peak distortion: neighbours in the other order", swapped.one - swapped.zero, 178.0, 1e-9);

    // The same cursors as a pulse held for each UI, through an amplifier of gain 2
    Pulse pulse;
    pulse.baseline_mv = 0.0;
    pulse.high_mv = 320.0;
    const double data_slots[4] = {-20.0, 300.0, 50.0, -10.0};
    const double first_slots[4] = {10.0, -15.0, 5.0, 0.0};
    const double second_slots[4] = {0.0, 8.0, 0.0, -4.0};
    for (int index = 0; index < 4 * grid_per_unit_interval; ++index) {
        pulse.data.push_back(data_slots[index / grid_per_unit_interval]);
        pulse.neighbour1.push_back(first_slots[index / grid_per_unit_interval]);
        pulse.neighbour2.push_back(second_slots[index / grid_per_unit_interval]);
    }
    Amplifier amplifier;
    amplifier.in_mv = {-1000.0, 0.0, 1000.0};
    amplifier.out_mv = {-2000.0, 0.0, 2000.0};
    const WorstEye eye = worst_eye(pulse, amplifier);
    near("worst eye: known cursors through gain 2", eye.height_mv, 2.0 * 178.0, 1e-6);
    check("worst eye: instant inside the cursor's UI", eye.instant_ps > 62.5 && eye.instant_ps < 125.0,
          "got " + text(eye.instant_ps));

    Responses bad = responses;
    bad.neighbour2.pop_back();
    refuses("peak distortion: responses of unequal length", [&] { peak_distortion(bad, 0.0); });
}

// A square eye: +-100 mV, bit n over [n, n+1) UI, linear over one grid step
// across each boundary, crossing 0 exactly at the boundary
Wave square_wave(const Bits &bits)
{
    Wave wave;
    const long points = static_cast<long>(bits.size()) * grid_per_unit_interval;
    for (long index = 0; index <= points; ++index) {
        const long bit = std::min<long>(index / grid_per_unit_interval, static_cast<long>(bits.size()) - 1);
        double value = bits[bit] ? 100.0 : -100.0;
        if (index % grid_per_unit_interval == 0 && bit > 0 && bits[bit] != bits[bit - 1])
            value = 0.0;
        wave.mv.push_back(value);
    }
    return wave;
}

Bits prbs7(std::size_t count)
{
    Bits bits;
    unsigned state = 0x7f;
    while (bits.size() < count) {
        const unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7fu;
        bits.push_back(static_cast<std::uint8_t>(feedback));
    }
    return bits;
}

// MARGIN AT THE INSTANT
void test_margin()
{
    const Bits alternate = prbs7(300);
    const Wave wave = square_wave(alternate);

    Sampling sampling;
    sampling.instant_ps = 0.5 * unit_interval_ps;
    sampling.start_ps = 500.0;
    sampling.stop_ps = 15000.0;
    sampling.threshold_mv = 0.0;
    Margin margin = clean_margin(wave, alternate, sampling, 8);
    near("margin: centred instant, whole UI", margin.margin_ui, 2.0 * 31.25 / 62.5, 0.01);

    sampling.instant_ps = 0.5 * unit_interval_ps + 10.0;
    margin = clean_margin(wave, alternate, sampling, 8);
    near("margin: instant 10 ps late", margin.margin_ui, 2.0 * 21.25 / 62.5, 0.01);
    near("margin: late instant is near the right edge", margin.right_ps, 21.25, 0.1);

    sampling.instant_ps = 0.5 * unit_interval_ps - 12.0;
    margin = clean_margin(wave, alternate, sampling, 8);
    near("margin: instant 12 ps early", margin.margin_ui, 2.0 * 19.25 / 62.5, 0.01);
    near("margin: early instant is near the left edge", margin.left_ps, 19.25, 0.1);

    // A threshold of +50 mV moves neither edge of this square eye
    sampling.instant_ps = 0.5 * unit_interval_ps;
    sampling.threshold_mv = 50.0;
    margin = clean_margin(wave, alternate, sampling, 8);
    near("margin: threshold inside the flat eye", margin.vertical_mv, 50.0, 1e-9);

    // A threshold above the ones closes the eye everywhere
    sampling.threshold_mv = 150.0;
    margin = clean_margin(wave, alternate, sampling, 8);
    check("margin: threshold above the ones is closed", !margin.open && margin.margin_ui <= -1.99,
          "got " + text(margin.margin_ui));
    sampling.threshold_mv = 0.0;

    sampling.start_ps = 10.0;
    refuses("margin: window outside the wave", [&] { clean_margin(wave, alternate, sampling, 8); });
}

// TRAINED CODE AGAINST THE MARGIN SCAN
void test_scan_distance()
{
    // A tent every 16 codes, widest at 6 in each UI
    std::vector<double> tent(code_count);
    for (int code = 0; code < code_count; ++code) {
        const int away = std::abs(((code - 6) % 16 + 16 + 8) % 16 - 8);
        tent[code] = 0.8 - 0.1 * away;
    }
    ScanDistance found = scan_distance(tent, 6);
    check("scan distance: on the peak", found.distance_codes == 0 && found.widest_code == 6 &&
                                            std::fabs(found.widest_margin_ui - 0.8) < 1e-12,
          "got " + std::to_string(found.distance_codes) + " from code " + std::to_string(found.widest_code));
    check("scan distance: 4 codes late", scan_distance(tent, 10).distance_codes == 4);
    check("scan distance: 3 codes early", scan_distance(tent, 3).distance_codes == 3);
    check("scan distance: another UI, 1 code late", scan_distance(tent, 55).distance_codes == 1);

    // Widest at 15: codes 0 and 62 are one code away across the wrap
    std::vector<double> wrapped(code_count);
    for (int code = 0; code < code_count; ++code)
        wrapped[code] = tent[(code + 64 - 9) % code_count];
    check("scan distance: across 15/0, later", scan_distance(wrapped, 0).distance_codes == 1);
    check("scan distance: across 15/0, earlier", scan_distance(wrapped, 62).distance_codes == 1);

    // Two peaks of unequal width at 6 and 40 (8 in its UI): the wider one counts, in both orders
    std::vector<double> two(code_count, 0.1);
    two[6] = 0.8;
    two[40] = 0.9;
    check("scan distance: wider peak later", scan_distance(two, 5).distance_codes == 3 &&
                                                  scan_distance(two, 5).widest_code == 40);
    two[6] = 0.9;
    two[40] = 0.8;
    check("scan distance: wider peak earlier", scan_distance(two, 5).distance_codes == 1 &&
                                                    scan_distance(two, 5).widest_code == 6);
    two[40] = 0.9;
    check("scan distance: first of equal peaks", scan_distance(two, 5).widest_code == 6);

    refuses("scan distance: 63 codes", [&] { scan_distance(std::vector<double>(63, 0.5), 0); });
    refuses("scan distance: code 64", [&] { scan_distance(tent, 64); });
    refuses("scan distance: code -1", [&] { scan_distance(tent, -1); });
    std::vector<double> garbled = tent;
    garbled[20] = std::nan("");
    refuses("scan distance: margin not a number", [&] { scan_distance(garbled, 6); });
    refuses("scan distance: eye closed everywhere", [&] { scan_distance(std::vector<double>(code_count, -0.1), 6); });
}

// BATHTUB
void test_bathtub()
{
    near("Q at 1e-12", q_from_rate(1e-12), 7.034, 0.001);
    near("rate at Q = 7", rate_from_q(7.0), 1.28e-12, 0.01e-12);

    Bits alternate;
    for (int index = 0; index < 128; ++index)
        alternate.push_back(index % 2);
    Wave wave = square_wave(alternate);
    Sampling sampling;
    sampling.instant_ps = 0.5 * unit_interval_ps;
    sampling.start_ps = 1000.0;
    sampling.stop_ps = 6000.0;
    const long lag = best_lag(wave, alternate, sampling, 8);
    const std::vector<Dither> still = {{0.0, 1.0}};

    // Noise only: 100 mV from the threshold at 14.3 mV rms is Q = 7
    Bathtub bathtub = statistical_margin(wave, alternate, sampling, lag, 100.0 / 7.0, 0.0, still, 1e-12, 20.0, 0.1);
    near("bathtub: noise only at the centre", bathtub.rate_at_instant / 1.28e-12, 1.0, 0.01);

    // Jitter only: each edge 31.25 ps away, rate 1e-12 at 7.034 sigma from an edge
    const double sigma = 2.0;
    const double edge = 31.25 - q_from_rate(1e-12) * sigma;
    bathtub = statistical_margin(wave, alternate, sampling, lag, 0.0, sigma, still, 1e-12, 40.0, 0.05);
    near("bathtub: jitter only, margin", bathtub.margin_ui, 2.0 * edge / 62.5, 0.005);
    near("bathtub: jitter only, right edge", bathtub.right_ps, edge, 0.15);

    // The same instant 5 ps late
    sampling.instant_ps += 5.0;
    bathtub = statistical_margin(wave, alternate, sampling, lag, 0.0, sigma, still, 1e-12, 40.0, 0.05);
    near("bathtub: late instant shrinks the margin", bathtub.margin_ui, 2.0 * (edge - 5.0) / 62.5, 0.005);
    near("bathtub: late instant, left edge", bathtub.left_ps, edge + 5.0, 0.15);
    sampling.instant_ps -= 5.0;

    // Dither of +-3.9 ps a quarter of the time each: the edge needs 4e-12 from the shifted quarter
    const std::vector<Dither> dither = {{-3.9, 0.25}, {0.0, 0.5}, {3.9, 0.25}};
    bathtub = statistical_margin(wave, alternate, sampling, lag, 0.0, sigma, dither, 1e-12, 40.0, 0.05);
    const double dithered = 31.25 - 3.9 - q_from_rate(4e-12) * sigma;
    near("bathtub: dither", bathtub.margin_ui, 2.0 * dithered / 62.5, 0.006);

    // Twice the jitter: each edge comes in by Q(1e-12) sigma more, so the margin loses 2 Q sigma / UI
    const Bathtub once = statistical_margin(wave, alternate, sampling, lag, 0.0, 1.0, still, 1e-12, 40.0, 0.05);
    const Bathtub twice = statistical_margin(wave, alternate, sampling, lag, 0.0, 2.0, still, 1e-12, 40.0, 0.05);
    near("bathtub: twice the jitter loses 2 Q sigma of the UI", once.margin_ui - twice.margin_ui,
         2.0 * q_from_rate(1e-12) * 1.0 / 62.5, 0.004);
    near("bathtub: twice the jitter, right edge", once.right_ps - twice.right_ps, q_from_rate(1e-12) * 1.0, 0.15);
    refuses("bathtub: negative jitter", [&] {
        statistical_margin(wave, alternate, sampling, lag, 0.0, -0.7, still, 1e-12, 40.0, 0.05);
    });

    refuses("bathtub: dither not summing to 1", [&] {
        statistical_margin(wave, alternate, sampling, lag, 0.0, sigma, {{0.0, 0.5}}, 1e-12, 40.0, 0.05);
    });
}

// WORST OVER SEEDS
void test_seeds()
{
    const SeedSpread rising = worst_over_seeds({0.304, 0.290, 0.312, 0.299});
    near("seeds: worst", rising.worst, 0.290, 1e-12);
    near("seeds: spread", rising.spread, 0.022, 1e-12);
    check("seeds: worst seed", rising.worst_seed == 1, "got " + std::to_string(rising.worst_seed));
    const SeedSpread falling = worst_over_seeds({0.299, 0.312, 0.290, 0.304});
    near("seeds: worst, other order", falling.worst, 0.290, 1e-12);
    near("seeds: spread, other order", falling.spread, 0.022, 1e-12);
    check("seeds: worst seed, other order", falling.worst_seed == 2, "got " + std::to_string(falling.worst_seed));
    near("seeds: one seed has no spread", worst_over_seeds({-0.1}).spread, 0.0, 0.0);
    refuses("seeds: none", [] { worst_over_seeds({}); });
    refuses("seeds: not a number", [] { worst_over_seeds({0.3, std::nan("")}); });
}

// SYNTHETIC CORNER
// Tables of a plausible lane for the model's own end-to-end cases: a pulse
// through one pole, a tanh amplifier, phases linear in the code.
void write_corner(const std::string &directory)
{
    std::ostringstream zcal;
    zcal << "# leg zp zn dec\n";
    for (int leg = 0; leg < 2; ++leg)
        for (int zp = 0; zp < 16; ++zp)
            for (int zn = 0; zn < 16; ++zn)
                zcal << leg << " " << zp << " " << zn << " " << (leg == 0 ? zp >= 10 : zn >= 7) << "\n";
    write(directory + "/zcal.table", zcal.str());

    std::ostringstream impedance;
    impedance << "# code pullup_ohm pulldown_ohm\n";
    for (int code = 0; code < 16; ++code)
        impedance << code << " " << 450.0 / (code + 1) << " " << 315.0 / (code + 1) << "\n";
    write(directory + "/impedance.table", impedance.str());

    // 1 UI pulse after 60 ps through a 22 ps pole; neighbours as its derivative, scaled
    std::ostringstream pulse;
    pulse << "# time_ps data_mv neighbour1_mv neighbour2_mv\n";
    auto step = [](double time) { return time <= 0 ? 0.0 : 1.0 - std::exp(-time / 22.0); };
    for (int time = 0; time < 900; ++time) {
        const double data = 620.0 * (step(time - 60.0) - step(time - 60.0 - unit_interval_ps));
        const double slope = 620.0 * (std::exp(-std::max(0.0, time - 60.0) / 22.0) * (time > 60) -
                                      std::exp(-std::max(0.0, time - 122.5) / 22.0) * (time > 122.5)) / 22.0;
        pulse << time << " " << data << " " << 12.0 * slope << " " << -9.0 * slope << "\n";
    }
    write(directory + "/pulse.table", pulse.str());
    write(directory + "/pulse.figures", "baseline_mv = 15\nhigh_mv = 640\nslot_delay_ps = 75\ntx_pipeline_ps = 500\n");

    std::ostringstream amp;
    amp << "# in_mv out_mv\n";
    for (int in = -400; in <= 400; in += 10)
        amp << in << " " << 420.0 * std::tanh(in / 140.0) + 4.0 << "\n";
    write(directory + "/amp.table", amp.str());
    write(directory + "/amp.figures", "delay_ps = 14\npole_ps = 11\nvref_mv = 330\n");

    std::ostringstream phases;
    phases << "# code d0 d90 d180 d270 e0 e90 e180 e270 f0\n" << std::setprecision(8);
    for (int code = 0; code < code_count; ++code) {
        phases << code;
        for (int path = 0; path < 2; ++path)
            for (int k = 0; k < 4; ++k)
                phases << " " << std::fmod(37.0 + path * 1.5 + k * 62.5 + code * 3.90625, 250.0);
        phases << " " << 112.0 << "\n";
    }
    write(directory + "/phases.table", phases.str());

    std::ostringstream slicer;
    slicer << "# trim shift_mv\n";
    for (int trim = 0; trim < trim_count; ++trim)
        slicer << trim << " " << 2.9 * (16 - trim) + 3.0 << "\n";
    write(directory + "/slicer.table", slicer.str());
    write(directory + "/slicer.figures", "decision_ps = 10\nresolve_ps = 31\nclock_to_q_ps = 31\n");
    write(directory + "/deser.figures",
          "slicer_q_delay_ps = 32\nslicer_q_rise_ps = 28\nslicer_q_fall_ps = 32\nretime_setup_ps = 12\n"
          "retime_hold_ps = 4\ntap_delay_ps = 8\nlaunch_setup_ps = 10\nwrite_delay_ps = 12\nread_setup_ps = 8\n"
          "read_hold_ps = 6\nread_start_cycles = 4\ndeser_clock_ps = 50\n");

    // Slicer k's offset is steps[k] trim steps, so offset_cal ends at trim 15 + steps[k] or the next:
    // at trim 16 its threshold, 3 mV from slicer.table, is 2.9 steps[k] mV higher, which the
    // amplifier (4 + 2.99755 mV a mV below 10 mV) gives at the pad level written
    const int steps[slicer_count] = {-2, -1, 0, 1, 2, 3, -3, 0};
    const double slope = 420.0 * std::tanh(10.0 / 140.0) / 10.0;
    std::ostringstream offsets;
    offsets << "# slicer trim pad_mv\n" << std::setprecision(10);
    for (int k = 0; k < slicer_count; ++k)
        offsets << k << " 16 " << (3.0 + 2.9 * steps[k] - 4.0) / slope << "\n";
    write(directory + "/slicer_offset.table", offsets.str());
}

} // namespace

// TX REGISTER TO LINE
void test_line_placement()
{
    // 40 bytes on ck2 rises 500 ps apart, each 1000 ps later on the line, bit k in slot k
    const auto sent_line = [](double delay_ps, std::vector<SentByte> &bytes) {
        Bits line(16 * 40 + 64, 0);
        std::uint32_t state = 12345u;
        for (int index = 0; index < 40; ++index) {
            state = state * 1103515245u + 12345u;
            const SentByte sent{500.0 * index, static_cast<std::uint8_t>(state >> 16)};
            bytes.push_back(sent);
            const long first = std::lround((sent.rise_ps + delay_ps) / unit_interval_ps);
            for (int bit = 0; bit < 8; ++bit)
                line[first + bit] = (sent.byte >> bit) & 1u;
        }
        return line;
    };
    std::vector<SentByte> bytes;
    const Bits line = sent_line(1000.0, bytes);
    const LinePlacement right = line_placement(bytes, line, 1000.0, 1500.0);
    check("line placement: 1000 ps found, none misplaced", right.offset_ps == 1000.0 && right.misplaced == 0 &&
                                                                 right.compared > 16,
          "offset " + text(right.offset_ps) + ", misplaced " + std::to_string(right.misplaced) + " of " +
              std::to_string(right.compared));
    const LinePlacement early = line_placement(bytes, line, 500.0, 1500.0);
    check("line placement: expected 500 ps, every byte misplaced", early.offset_ps == 1000.0 &&
                                                                        early.misplaced == early.compared,
          "misplaced " + std::to_string(early.misplaced) + " of " + std::to_string(early.compared));

    // The same bytes 500 ps after their rise: the other order
    std::vector<SentByte> sooner;
    const Bits sooner_line = sent_line(500.0, sooner);
    const LinePlacement half = line_placement(sooner, sooner_line, 1000.0, 1500.0);
    check("line placement: 500 ps found, expected 1000 misplaced", half.offset_ps == 500.0 &&
                                                                       half.misplaced == half.compared,
          "offset " + text(half.offset_ps));

    // One wrong bit misplaces one byte
    Bits flipped = line;
    flipped[std::lround(1000.0 / unit_interval_ps) + 3 + 8 * 2] ^= 1u;
    check("line placement: one bit flipped", line_placement(bytes, flipped, 1000.0, 1500.0).misplaced == 1);

    refuses("line placement: too few bytes", [&] {
        line_placement(std::vector<SentByte>(bytes.begin(), bytes.begin() + 10), line, 1000.0, 1500.0);
    });
    refuses("line placement: no line", [&] { line_placement(bytes, Bits{}, 1000.0, 1500.0); });
    refuses("line placement: a lag off the slots", [&] { line_placement(bytes, line, 1010.0, 1500.0); });
    refuses("line placement: expected beyond the longest", [&] { line_placement(bytes, line, 2000.0, 1500.0); });
    std::vector<SentByte> off = bytes;
    off[3].rise_ps = 501.0;
    refuses("line placement: a rise off the slots", [&] { line_placement(off, line, 1000.0, 1500.0); });
}

int main(int argc, char **argv)
{
    if (argc == 3 && std::string(argv[1]) == "--corner") {
        write_corner(argv[2]);
        return 0;
    }
    if (argc != 3) {
        std::cerr << "usage: test_model CASES SCRATCH | test_model --corner DIR\n";
        return 2;
    }
    try {
        test_readers(argv[1], argv[2]);
        test_superposition();
        test_peak_distortion();
        test_margin();
        test_scan_distance();
        test_code_steps();
        test_bathtub();
        test_seeds();
        test_line_placement();
    } catch (const std::exception &error) {
        std::cout << "fail: unexpected error: " << error.what() << "\n";
        ++failures;
    }
    return failures == 0 ? 0 : 1;
}
