#include "link.hpp"
#include "model.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <ctime>
#include <deque>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <random>
#include <sstream>

using namespace model;

namespace {

const char *const usage =
    "usage: acaphi_model --tables DIR [--zcal-only]\n"
    "                    [--lane-pattern TABLE | --lane-pattern FILE --neighbours FILE,FILE]\n"
    "                    [--lane-window FIRST:LAST]\n"
    "                    [--jitter-ps X] [--measured-jitter-ps X] [--noise-mv X] [--seed N] [--target-rate R]\n"
    "                    [--tracking-words N] [--release-edge N] [--request-delay WORDS]\n"
    "                    [--zcal-invert] [--bathtub FILE] [--trace FILE]\n";

struct Arguments {
    std::string tables;
    bool zcal_only = false;
    bool latency_only = false; // another release's run: one tracking record, latency, nothing written or printed
    std::string lane_pattern;
    std::string neighbours;
    long lane_first = 16;
    long lane_last = 176;
    double jitter_ps = 0.7;
    double measured_jitter_ps = -1.0; // the jitter bench's estimate; below zero when not given
    double noise_mv = 2.0;
    std::uint64_t seed = 1;
    double target_rate = 1e-12;
    long tracking_words = 2048;
    int release_edge = 0;
    int request_delay = 8;
    bool zcal_invert = false;
    std::string bathtub;
    std::string trace;
};

double number(const std::string &flag, const std::string &text)
{
    char *end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw Error(flag + ": '" + text + "' is not a number");
    return value;
}

long whole(const std::string &flag, const std::string &text, long low, long high)
{
    const double value = number(flag, text);
    if (value != std::floor(value) || value < low || value > high)
        throw Error(flag + ": " + text + " is not a whole number in " + std::to_string(low) + ".." +
                    std::to_string(high));
    return static_cast<long>(value);
}

Arguments parse(int argc, char **argv)
{
    Arguments arguments;
    for (int index = 1; index < argc; ++index) {
        const std::string flag = argv[index];
        auto value = [&]() -> std::string {
            if (index + 1 >= argc)
                throw Error(flag + " needs a value");
            return argv[++index];
        };
        if (flag == "--tables")
            arguments.tables = value();
        else if (flag == "--zcal-only")
            arguments.zcal_only = true;
        else if (flag == "--lane-pattern")
            arguments.lane_pattern = value();
        else if (flag == "--neighbours")
            arguments.neighbours = value();
        else if (flag == "--lane-window") {
            const std::string text = value();
            const std::size_t colon = text.find(':');
            if (colon == std::string::npos)
                throw Error("--lane-window takes FIRST:LAST in bits");
            arguments.lane_first = whole(flag, text.substr(0, colon), 0, 1000000);
            arguments.lane_last = whole(flag, text.substr(colon + 1), 0, 1000000);
            if (arguments.lane_last < arguments.lane_first + 16)
                throw Error("--lane-window must span at least 16 bits");
        } else if (flag == "--jitter-ps")
            arguments.jitter_ps = number(flag, value());
        else if (flag == "--measured-jitter-ps") {
            arguments.measured_jitter_ps = number(flag, value());
            if (arguments.measured_jitter_ps < 0)
                throw Error("--measured-jitter-ps must not be negative");
        }
        else if (flag == "--noise-mv")
            arguments.noise_mv = number(flag, value());
        else if (flag == "--seed")
            arguments.seed = static_cast<std::uint64_t>(whole(flag, value(), 1, 1L << 40));
        else if (flag == "--target-rate")
            arguments.target_rate = number(flag, value());
        else if (flag == "--tracking-words")
            arguments.tracking_words = whole(flag, value(), 256, 1000000);
        else if (flag == "--release-edge")
            arguments.release_edge = static_cast<int>(whole(flag, value(), 0, 7));
        else if (flag == "--request-delay")
            arguments.request_delay = static_cast<int>(whole(flag, value(), 1, 1000));
        else if (flag == "--zcal-invert")
            arguments.zcal_invert = true;
        else if (flag == "--bathtub")
            arguments.bathtub = value();
        else if (flag == "--trace")
            arguments.trace = value();
        else
            throw Error("unknown argument " + flag);
    }
    if (arguments.tables.empty())
        throw Error("--tables DIR is required");
    if (arguments.jitter_ps < 0 || arguments.noise_mv < 0)
        throw Error("jitter and noise must not be negative");
    if (!(arguments.target_rate > 0 && arguments.target_rate < 0.5))
        throw Error("--target-rate must lie between 0 and 0.5");
    if (arguments.lane_pattern.empty() && !arguments.neighbours.empty())
        throw Error("--neighbours needs --lane-pattern");
    if (arguments.zcal_only && !arguments.trace.empty())
        throw Error("--trace needs training, which --zcal-only does not run");
    return arguments;
}

bool quiet = false;

void figure(const std::string &name, double value)
{
    if (!quiet)
        std::cout << name << " = " << value << "\n";
}

// Written beside and renamed, so a failed run leaves no half file
void write_file(const std::string &path, const std::string &content)
{
    const std::string temporary = path + ".partial";
    {
        std::ofstream out(temporary);
        out << content;
        if (!out)
            throw Error(path + ": cannot write");
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw Error(path + ": cannot rename into place");
}

std::string figures_text(const std::vector<std::pair<std::string, double>> &figures)
{
    std::ostringstream out;
    out << std::setprecision(10);
    for (const auto &[name, value] : figures)
        out << name << " = " << value << "\n";
    return out.str();
}

double wrap_phase(double difference)
{
    while (difference > 0.5 * fixed_period_ps)
        difference -= fixed_period_ps;
    while (difference <= -0.5 * fixed_period_ps)
        difference += fixed_period_ps;
    return difference;
}

// ZCAL
// The replica's table decides at DC; tx_logic runs its successive
// approximation until it starts the forwarded clock.
struct ZcalRun {
    int zp = 0;
    int zn = 0;
    long words = 0;
    bool rail = false;
};

ZcalRun run_zcal(Link &link, bool invert)
{
    const double limit = 8000.0 * word_clock_ps;
    link.run_until([&] { return link.tx_reset_done(); }, 100.0 * word_clock_ps);
    if (invert)
        link.write_tx_register(0x01, 0x0009);
    if (!link.run_until([&] { return link.clock_running(); }, limit))
        throw Error("zcal did not start the forwarded clock within 8000 words");
    ZcalRun run;
    run.words = std::lround(link.now_ps() / word_clock_ps);
    run.zp = link.zp();
    run.zn = link.zn();
    const std::uint16_t status = link.read_tx_register(0x00);
    if (!(status & 1u))
        throw Error("tx_logic started the clock without zcal done (status " + std::to_string(status) + ")");
    run.rail = status & 4u;
    return run;
}

int zcal_only(const Arguments &arguments)
{
    const std::string prefix = arguments.tables + "/";
    const ZcalTable zcal = load_zcal(read_table(prefix + "zcal.table", {"leg", "zp", "zn", "dec"}));
    const Impedance impedance = load_impedance(read_table(prefix + "impedance.table", {"code", "pullup_ohm", "pulldown_ohm"}));
    LinkOptions options;
    Link link(zcal, nullptr, options);
    const ZcalRun run = run_zcal(link, arguments.zcal_invert);
    write_file(prefix + "zcal.figures", figures_text({{"zp", run.zp}, {"zn", run.zn}}));
    figure("zp", run.zp);
    figure("zn", run.zn);
    figure("zcal_words", run.words);
    figure("zcal_rail", run.rail);
    figure("driver_pullup_ohm", impedance.pullup_ohm[run.zp]);
    figure("driver_pulldown_ohm", impedance.pulldown_ohm[run.zn]);
    if (run.rail) {
        std::cerr << "acaphi_model: zcal ended with a code at 0 or 15\n";
        return 1;
    }
    return 0;
}

// TRACKING RECORD
// The dither record is short, so tracking runs once for each of dither_seeds fixed seeds of
// the noise and jitter draws, from seed 1 on; margin_ui is the worst record's (review C11).
constexpr int dither_seeds = 8;

struct Tracking {
    std::map<int, long> edge_codes;
    std::vector<std::map<int, long>> data_deviation; // from the handed code, a map a record, filled later
    std::vector<int> data_codes;                     // of the record running
    std::vector<std::vector<int>> records;
    std::vector<double> latencies;
    long unmatched = 0;
};

// One release's run: its latency, the trained gearbox alignment and the handed data code;
// the margin scan only from the run that prints its figures
struct ReleaseRun {
    double latency = 0.0;
    int alignment = -1;
    int data_code = -1;
    std::vector<double> margins;
};

int full_run(const Arguments &arguments, ReleaseRun *release = nullptr)
{
    const std::clock_t cpu_start = std::clock();
    const std::string prefix = arguments.tables + "/";

    // TABLES
    const ZcalTable zcal = load_zcal(read_table(prefix + "zcal.table", {"leg", "zp", "zn", "dec"}));
    const Figures pulse_codes = read_figures(prefix + "zcal.figures");
    const Tables tables = load_tables(arguments.tables);

    Bits lane_data;
    Bits lane_neighbour1;
    Bits lane_neighbour2;
    if (!arguments.lane_pattern.empty() && arguments.neighbours.empty()) {
        // One table of three columns, one row a bit
        const Table pattern = read_table(arguments.lane_pattern, {"data", "neighbour1", "neighbour2"});
        auto bits = [&](const std::string &name) {
            Bits column;
            for (double value : pattern.column(name)) {
                if (value != 0.0 && value != 1.0)
                    throw Error(pattern.source + ": " + name + " holds " + std::to_string(value) + ", not a bit");
                column.push_back(static_cast<std::uint8_t>(value));
            }
            return column;
        };
        lane_data = bits("data");
        lane_neighbour1 = bits("neighbour1");
        lane_neighbour2 = bits("neighbour2");
    } else if (!arguments.lane_pattern.empty()) {
        const std::size_t comma = arguments.neighbours.find(',');
        if (comma == std::string::npos)
            throw Error("--neighbours takes FILE,FILE");
        lane_data = measure::read_bits(arguments.lane_pattern);
        lane_neighbour1 = measure::read_bits(arguments.neighbours.substr(0, comma));
        lane_neighbour2 = measure::read_bits(arguments.neighbours.substr(comma + 1));
    } else {
        lane_data = measure::prbs(7, 400, measure::prbs_full_seed(7));
        lane_neighbour1 = measure::prbs(9, 400, measure::prbs_full_seed(9));
        lane_neighbour2 = measure::prbs(11, 400, measure::prbs_full_seed(11));
    }

    // LINK
    LinkOptions options;
    options.jitter_ps = arguments.jitter_ps;
    options.noise_mv = arguments.noise_mv;
    options.seed = arguments.seed;
    options.release_edge = arguments.release_edge;
    options.request_delay_words = arguments.request_delay;
    Link link(zcal, &tables, options);

    Tracking tracking;
    bool tracking_on = false;

    // Trace rows only read the link, so every figure stays as without --trace
    std::ostringstream trace;
    trace << "# word state edge_code data_code deser_wphase trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7"
             " errors valid tracking\n";
    auto write_trace = [&] {
        if (!arguments.trace.empty())
            write_file(arguments.trace, trace.str());
    };
    link.on_rx_word = [&](const WordRecord &record) {
        const Codes codes = link.codes();
        const bool counted = tracking_on && record.valid;
        if (!arguments.trace.empty()) {
            trace << link.rx_words() << " " << link.training_state() << " " << codes.edge_code << " "
                  << codes.data_code << " " << codes.deser_wphase;
            for (int trim : codes.trim)
                trace << " " << trim;
            trace << " " << link.word_errors() << " " << record.valid << " " << counted << "\n";
        }
        if (!counted)
            return;
        ++tracking.edge_codes[codes.edge_code];
        tracking.data_codes.push_back(codes.data_code);
    };

    // ZCAL, then the pulse responses' codes
    const ZcalRun zcal_run = run_zcal(link, arguments.zcal_invert);
    if (zcal_run.zp != pulse_codes.get("zp") || zcal_run.zn != pulse_codes.get("zn"))
        throw Error("zcal gave zp " + std::to_string(zcal_run.zp) + " zn " + std::to_string(zcal_run.zn) +
                    " but " + pulse_codes.source + " holds the codes of the pulse responses");

    // TRAINING
    // The write start rule needs dclk's phase after f0 at code 0, less the
    // tap delay, in codes, with the centring codes, before training starts again.
    const int dclk_phase = dclk_phase_setting(tables, link.fixed_phase_ps());
    if (!link.run_until([&] { return link.rx_reset_done(); }, 100.0 * word_clock_ps))
        throw Error("the RX clocks did not start after the forwarded clock");

    // Past the reset synchroniser, then write and read back
    link.run_for(4.0 * word_clock_ps);
    link.write_rx_register(0x07, static_cast<std::uint16_t>(dclk_phase));
    if ((link.read_rx_register(0x07) & 0x3F) != dclk_phase)
        throw Error("rx_logic did not take the dclk phase register");
    // The scan centres its clean run in time by the interpolator's steps
    const std::array<int, weight_count> steps = code_step_eighths(tables.phases);
    for (int weight = 0; weight < weight_count; ++weight) {
        link.write_rx_register(code_step_register + weight, static_cast<std::uint16_t>(steps[weight]));
        if ((link.read_rx_register(code_step_register + weight) & 0x1F) != steps[weight])
            throw Error("rx_logic did not take the code step of weight " + std::to_string(weight));
    }
    link.write_rx_register(0x01, 0x0001);
    const long restart_words = link.rx_words();
    figure("dclk_phase_codes", dclk_phase_codes(tables, link.fixed_phase_ps()));
    figure("dclk_centring_codes", dclk_centring_codes(tables.deserialiser));
    figure("dclk_phase_register", dclk_phase);
    for (int weight = 0; weight < weight_count; ++weight)
        figure("code_step_eighths_w" + std::to_string(weight), steps[weight]);

    const bool finished = link.run_until([&] { return link.training_done() || link.training_error(); },
                                         12000.0 * word_clock_ps);
    const std::uint16_t status = link.rx_running() ? link.read_rx_register(0x00) : 0;
    const long training_words = link.rx_words() - restart_words;
    figure("zp", zcal_run.zp);
    figure("zn", zcal_run.zn);
    figure("zcal_words", zcal_run.words);
    figure("training_words", training_words);
    if (!finished || link.training_error()) {
        const int code = finished ? (status >> 4) & 0xF : 99;
        figure("training_error", code);
        figure("training_state", status & 0xF);
        write_trace();
        std::cerr << "acaphi_model: training " << (finished ? "stopped with error code " + std::to_string(code)
                                                            : "did not finish within 12000 words")
                  << "\n";
        return 1;
    }
    figure("training_error", 0);
    const std::uint16_t trained_offset = link.read_rx_register(0x04);
    const std::uint16_t scan_run = link.read_rx_register(0x1C);
    figure("data_offset", trained_offset & 0x1F);
    figure("pairing", (trained_offset >> 8) & 0x3);
    figure("scan_first_offset", scan_run & 0x1F);
    figure("scan_last_offset", (scan_run >> 8) & 0x1F);

    // TRACKING
    const long training_hazards = link.capture_hazards();
    for (int record = 0; record < (arguments.latency_only ? 1 : dither_seeds); ++record) {
        link.reseed(arguments.seed + static_cast<std::uint64_t>(record));
        tracking.data_codes.clear();
        tracking_on = true;
        link.run_until([&] { return static_cast<long>(tracking.data_codes.size()) >= arguments.tracking_words; },
                       4.0 * arguments.tracking_words * word_clock_ps);
        tracking_on = false;
        if (static_cast<long>(tracking.data_codes.size()) < arguments.tracking_words) {
            write_trace();
            throw Error("word_valid did not stay high through tracking record " + std::to_string(record + 1));
        }
        tracking.records.push_back(tracking.data_codes);
    }
    write_trace();
    const std::uint32_t prbs_errors = link.read_rx_register(0x18) | (link.read_rx_register(0x19) << 16);
    const std::uint32_t prbs_bits = link.read_rx_register(0x1A) | (link.read_rx_register(0x1B) << 16);
    const auto vote_balance = static_cast<std::int16_t>(link.read_rx_register(0x1D));
    const long tracking_hazards = link.capture_hazards() - training_hazards;

    // CODES HANDED TO THE LANE
    // The edge code most often held in tracking, the data code at the trained offset from it
    const Codes last = link.codes();
    Codes handed = last;
    long most = -1;
    for (const auto &[code, count] : tracking.edge_codes)
        if (count > most) {
            most = count;
            handed.edge_code = code;
        }
    // The offset register, since the lines' data code lags an edge step by a word
    const int offset = trained_offset & 0x1F;
    handed.data_code = (handed.edge_code + offset) % code_count;
    for (const std::vector<int> &record : tracking.records) {
        tracking.data_deviation.emplace_back();
        for (int code : record) {
            int deviation = (code - handed.data_code + code_count) % code_count;
            if (deviation >= code_count / 2)
                deviation -= code_count;
            ++tracking.data_deviation.back()[deviation];
        }
    }

    std::vector<std::pair<std::string, double>> codes = {
        {"data_code", handed.data_code}, {"edge_code", handed.edge_code}, {"deser_wphase", handed.deser_wphase}};
    for (int slicer = 0; slicer < slicer_count; ++slicer)
        codes.push_back({"trim" + std::to_string(slicer), handed.trim[slicer]});
    codes.push_back({"zp", handed.zp});
    codes.push_back({"zn", handed.zn});
    if (!arguments.latency_only)
        write_file(prefix + "codes.figures", figures_text(codes));
    for (const auto &[name, value] : codes)
        if (name != "zp" && name != "zn")
            figure(name, value);

    // BUFFER FILL at the handed codes: the last entry read in tracking, from its dclk write edge to its read
    const double fill = link.buffer_fill_ps();
    if (!std::isfinite(fill))
        throw Error("rx_deser's buffer read no entry in tracking");
    figure("buffer_fill_ps", fill);
    figure("buffer_fill_entries", fill / fixed_period_ps);

    // LATENCY
    // Random user words, none repeated within 256, mark themselves: each
    // received word is matched with the sent word of the same value. The
    // first 16 received words may still carry PRBS.
    std::mt19937 generator(static_cast<std::uint32_t>(arguments.seed));
    std::deque<WordRecord> marked;
    auto next_word = [&] {
        for (;;) {
            const auto word = static_cast<std::uint16_t>(generator() & 0xFFFFu);
            if (std::none_of(marked.begin(), marked.end(), [&](const WordRecord &sent) { return sent.word == word; }))
                return word;
        }
    };
    link.set_user_word(next_word());
    link.write_tx_register(0x01, arguments.zcal_invert ? 0x000C : 0x0004);
    long received = 0;
    std::vector<SentByte> sent_bytes;
    link.on_tx_byte = [&](const SentByte &sent) { sent_bytes.push_back(sent); };
    link.on_tx_word = [&](const WordRecord &record) {
        marked.push_back(record);
        if (marked.size() > 256)
            marked.pop_front();
        link.set_user_word(next_word());
    };
    link.on_rx_word = [&](const WordRecord &record) {
        if (++received <= 16)
            return;
        for (auto sent = marked.rbegin(); sent != marked.rend(); ++sent) {
            if (sent->time_ps < record.time_ps && sent->word == record.word) {
                tracking.latencies.push_back((record.time_ps - sent->time_ps) / word_clock_ps);
                return;
            }
        }
        ++tracking.unmatched;
    };
    link.run_until([&] { return received >= 16 + 256; }, 1000.0 * word_clock_ps);
    link.on_tx_word = nullptr;
    link.on_rx_word = nullptr;
    link.on_tx_byte = nullptr;
    if (received < 16 + 256)
        throw Error("the RX words stopped while sending marked words");
    if (tracking.latencies.empty())
        throw Error("no received word matched a marked word, so latency has no value");
    const auto [shortest, longest] = std::minmax_element(tracking.latencies.begin(), tracking.latencies.end());
    if (release) {
        release->latency = *longest;
        release->alignment = link.read_rx_register(0x0A) & 0x3F;
        release->data_code = handed.data_code;
    }
    if (arguments.latency_only)
        return 0;
    // TX REGISTER TO LINE
    // tx_ser2 samples serial_data just before a ck2 rise, so a byte registered on one rise leaves
    // from the next, one ck2 cycle plus the TX pipeline after its own rise.
    const double register_to_line_ps = ck2_period_ps + tables.pulse.tx_pipeline_ps;
    const LinePlacement placement = line_placement(sent_bytes, link.line(), register_to_line_ps, 3000.0);
    figure("tx_register_to_line_ps", placement.offset_ps);
    figure("tx_register_to_line_expected_ps", register_to_line_ps);
    figure("tx_bytes_compared", placement.compared);
    figure("tx_bytes_misplaced", placement.misplaced);

    figure("latency_word_clocks", *longest);
    figure("latency_spread_word_clocks", *longest - *shortest);
    figure("latency_words_matched", static_cast<double>(tracking.latencies.size()));
    figure("words_unmatched", tracking.unmatched);
    figure("tracking_prbs_errors", prbs_errors);
    figure("tracking_prbs_bits", prbs_bits);
    figure("tracking_early_minus_late_votes", vote_balance);
    figure("tracking_capture_hazards", tracking_hazards);
    figure("training_capture_hazards", training_hazards);

    // DITHER SEEN IN TRACKING, over every record
    double mean = 0.0;
    double square = 0.0;
    int lowest = 0;
    int highest = 0;
    const double total = static_cast<double>(arguments.tracking_words) * dither_seeds;
    for (const std::map<int, long> &record : tracking.data_deviation)
        for (const auto &[deviation, count] : record) {
            mean += deviation * count / total;
            square += deviation * deviation * count / total;
            lowest = std::min(lowest, deviation);
            highest = std::max(highest, deviation);
        }
    figure("dither_rms_codes", std::sqrt(std::max(0.0, square - mean * mean)));
    figure("dither_span_codes", highest - lowest);

    // EYES ON THE LANE'S PATTERN
    const Wave lane_wave = synthesise(tables.pulse, tables.amplifier, lane_data, lane_neighbour1, lane_neighbour2);
    const double lane_start = arguments.lane_first * unit_interval_ps;
    const double lane_stop = arguments.lane_last * unit_interval_ps;
    std::vector<double> times;
    std::vector<double> values;
    for (double time = lane_start; time <= lane_stop + 1e-9; time += grid_ps) {
        times.push_back(time);
        values.push_back(lane_wave.at(time));
    }
    const measure::Eye amp_eye = measure::measure_eye(times, values, lane_data, unit_interval_ps, lane_start,
                                                      lane_stop, 0.0, 64);
    figure("amp_eye_mv", amp_eye.height);
    figure("amp_eye_ui", amp_eye.width_ui);

    // A long run of ones by superposition against the bench's own run of ones
    double ones_level = 0.0;
    for (int offset = 0; offset < grid_per_unit_interval; ++offset)
        for (std::size_t index = offset; index < tables.pulse.data.size(); index += grid_per_unit_interval)
            ones_level += tables.pulse.data[index] / grid_per_unit_interval;
    figure("superposition_high_error_mv", tables.pulse.baseline_mv + ones_level - tables.pulse.high_mv);
    figure("fixed_phase_ps", tables.phases.fixed_mean);
    figure("fixed_phase_spread_ps", tables.phases.fixed_spread);

    const WorstEye worst = worst_eye(tables.pulse, tables.amplifier);
    figure("worst_eye_mv", worst.height_mv);
    figure("worst_eye_instant_ps", worst.instant_ps);

    // MARGINS AT THE INSTANT
    // Clean: the lane's pattern, the handed codes, no noise, jitter or dither.
    // Estimate: PRBS7 with PRBS9 and PRBS11 neighbours, Q from the rate.
    const Bits long_data = measure::prbs(7, 2200, measure::prbs_full_seed(7));
    const Bits long_neighbour1 = measure::prbs(9, 2200, measure::prbs_full_seed(9));
    const Bits long_neighbour2 = measure::prbs(11, 2200, measure::prbs_full_seed(11));
    const Wave long_wave = synthesise(tables.pulse, tables.amplifier, long_data, long_neighbour1, long_neighbour2);
    // Each slicer's threshold at its trained trim, with its measured offset
    const std::array<double, slicer_count> offsets = slicer_offsets_mv(tables);
    double trimmed_worst = 0.0;
    for (int k = 0; k < slicer_count; ++k) {
        const double threshold = tables.slicer.shift_mv[handed.trim[k]] + offsets[k];
        figure("slicer_offset_mv_slicer" + std::to_string(k), offsets[k]);
        figure("trimmed_threshold_mv_slicer" + std::to_string(k), threshold);
        trimmed_worst = std::max(trimmed_worst, std::fabs(threshold - tables.amplifier.transfer(0.0)));
    }
    figure("trimmed_threshold_worst_mv", trimmed_worst);

    double clean = std::numeric_limits<double>::infinity();
    std::vector<double> record_margins(dither_seeds, std::numeric_limits<double>::infinity());
    const bool measured = arguments.measured_jitter_ps >= 0;
    std::vector<double> measured_margins(dither_seeds, std::numeric_limits<double>::infinity());
    std::vector<std::vector<Bathtub>> bathtubs(dither_seeds);
    for (int k = 0; k < 4; ++k) {
        Sampling sampling;
        sampling.instant_ps = tables.phases.data[handed.data_code][k] + tables.slicer.decision_ps;
        sampling.threshold_mv = tables.slicer.shift_mv[handed.trim[k]] + offsets[k];
        sampling.start_ps = lane_start;
        sampling.stop_ps = lane_stop;
        const Margin margin = clean_margin(lane_wave, lane_data, sampling, 64);
        figure("sampling_instant_ps_slicer" + std::to_string(k), sampling.instant_ps);
        figure("clean_margin_ui_slicer" + std::to_string(k), margin.margin_ui);
        clean = std::min(clean, margin.margin_ui);

        sampling.start_ps = 128 * unit_interval_ps;
        sampling.stop_ps = 2100 * unit_interval_ps;
        const long lag = best_lag(long_wave, long_data, sampling, 64);
        std::vector<double> slicer_margins;
        for (int record = 0; record < dither_seeds; ++record) {
            std::vector<Dither> dither;
            for (const auto &[deviation, count] : tracking.data_deviation[record]) {
                const int code = (handed.data_code + deviation + code_count) % code_count;
                dither.push_back({wrap_phase(tables.phases.data[code][k] - tables.phases.data[handed.data_code][k]),
                                  static_cast<double>(count) / static_cast<double>(arguments.tracking_words)});
            }
            bathtubs[record].push_back(statistical_margin(long_wave, long_data, sampling, lag, arguments.noise_mv,
                                                          arguments.jitter_ps, dither, arguments.target_rate,
                                                          unit_interval_ps, 0.1));
            slicer_margins.push_back(bathtubs[record].back().margin_ui);
            record_margins[record] = std::min(record_margins[record], slicer_margins.back());
            // The same record at the jitter bench's figure; margin_ui above keeps the assumed jitter
            if (measured)
                measured_margins[record] =
                    std::min(measured_margins[record],
                             statistical_margin(long_wave, long_data, sampling, lag, arguments.noise_mv,
                                                arguments.measured_jitter_ps, dither, arguments.target_rate,
                                                unit_interval_ps, 0.1)
                                 .margin_ui);
        }
        figure("margin_ui_slicer" + std::to_string(k), worst_over_seeds(slicer_margins).worst);
    }
    const SeedSpread estimate = worst_over_seeds(record_margins);
    figure("clean_margin_ui", clean);

    // Clean margin at every data code, for the scan plot
    std::ostringstream scan;
    scan << "# code clean_margin_ui\n";
    int best_code = 0;
    double best_margin = -std::numeric_limits<double>::infinity();
    std::vector<double> scan_margins;
    for (int code = 0; code < code_count; ++code) {
        double worst = std::numeric_limits<double>::infinity();
        for (int k = 0; k < 4; ++k) {
            Sampling sampling;
            sampling.instant_ps = tables.phases.data[code][k] + tables.slicer.decision_ps;
            sampling.threshold_mv = tables.slicer.shift_mv[handed.trim[k]] + offsets[k];
            sampling.start_ps = lane_start;
            sampling.stop_ps = lane_stop;
            worst = std::min(worst, clean_margin(lane_wave, lane_data, sampling, 64).margin_ui);
        }
        scan << code << " " << worst << "\n";
        scan_margins.push_back(worst);
        if (worst > best_margin) {
            best_margin = worst;
            best_code = code;
        }
    }
    write_file(prefix + "margin_scan.table", scan.str());
    figure("best_clean_margin_ui", best_margin);
    figure("best_clean_margin_code", best_code);
    figure("scan_distance_codes", scan_distance(scan_margins, handed.data_code).distance_codes);
    if (release)
        release->margins = scan_margins;
    figure("margin_ui", estimate.worst);
    figure("margin_ui_spread", estimate.spread);
    figure("margin_ui_worst_seed", arguments.seed + static_cast<std::uint64_t>(estimate.worst_seed));
    figure("margin_seeds", dither_seeds);
    figure("margin_target_rate", arguments.target_rate);
    figure("margin_q", q_from_rate(arguments.target_rate));
    figure("margin_jitter_rms_ps", arguments.jitter_ps);
    figure("margin_noise_rms_mv", arguments.noise_mv);
    if (measured) {
        const SeedSpread at_measured = worst_over_seeds(measured_margins);
        figure("margin_ui_measured_jitter", at_measured.worst);
        figure("margin_ui_measured_jitter_spread", at_measured.spread);
        figure("margin_measured_jitter_rms_ps", arguments.measured_jitter_ps);
    }

    // BATHTUB, of the worst record
    const std::vector<Bathtub> &worst_tubs = bathtubs[estimate.worst_seed];
    std::ostringstream bathtub;
    bathtub << "# offset_ui log10_rate0 log10_rate1 log10_rate2 log10_rate3\n" << std::setprecision(6);
    for (std::size_t point = 0; point < worst_tubs.front().offset_ps.size(); ++point) {
        bathtub << worst_tubs.front().offset_ps[point] / unit_interval_ps;
        for (const Bathtub &tub : worst_tubs)
            bathtub << " " << std::log10(std::max(tub.error_rate[point], 1e-30));
        bathtub << "\n";
    }
    write_file(arguments.bathtub.empty() ? prefix + "bathtub.table" : arguments.bathtub, bathtub.str());

    figure("model_cpu_s", static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return 0;
}

} // namespace

int main(int argc, char **argv)
{
    try {
        const Arguments arguments = parse(argc, argv);
        if (arguments.zcal_only)
            return zcal_only(arguments);
        std::vector<ReleaseRun> runs(8);
        const int status = full_run(arguments, &runs[arguments.release_edge]);
        if (status != 0)
            return status;

        // LATENCY OVER THE 8 RELEASES
        // The same tables trained again from each other divider release, quietly; latency_word_clocks
        // above is the release of --release-edge
        const std::clock_t cpu_start = std::clock();
        for (int release = 0; release < 8; ++release) {
            if (release == arguments.release_edge)
                continue;
            Arguments other = arguments;
            other.release_edge = release;
            other.latency_only = true;
            other.trace.clear();
            quiet = true;
            const int other_status = full_run(other, &runs[release]);
            quiet = false;
            if (other_status != 0)
                throw Error("training from release edge " + std::to_string(release) + " failed");
        }
        // Each release's landing against the widest clean margin of the printed run's scan, and a table
        const std::vector<double> &margins = runs[arguments.release_edge].margins;
        std::vector<double> latencies;
        std::ostringstream table;
        table << "# release latency_word_clocks word_alignment data_code scan_distance_codes\n";
        int worst_distance = -1;
        int worst_distance_release = 0;
        for (int release = 0; release < 8; ++release) {
            const ReleaseRun &run = runs[release];
            const int distance = scan_distance(margins, run.data_code).distance_codes;
            if (distance > worst_distance) {
                worst_distance = distance;
                worst_distance_release = release;
            }
            latencies.push_back(run.latency);
            table << release << " " << run.latency << " " << run.alignment << " " << run.data_code << " " << distance
                  << "\n";
        }
        write_file(arguments.tables + "/releases.table", table.str());
        figure("scan_distance_worst_codes", worst_distance);
        figure("scan_distance_worst_release_edge", worst_distance_release);
        const auto worst = std::max_element(latencies.begin(), latencies.end());
        figure("latency_release_edge", arguments.release_edge);
        figure("latency_worst_word_clocks", *worst);
        figure("latency_worst_release_edge", static_cast<double>(worst - latencies.begin()));
        figure("latency_best_word_clocks", *std::min_element(latencies.begin(), latencies.end()));
        figure("model_releases_cpu_s", static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC);
        return 0;
    } catch (const std::exception &error) {
        std::cerr << "acaphi_model: " << error.what() << "\n";
        if (std::string(error.what()).find("unknown argument") != std::string::npos ||
            std::string(error.what()).find("required") != std::string::npos)
            std::cerr << usage;
        return 1;
    }
}
