#include "link.hpp"
#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double code_ps = fixed_period_ps / code_count;
constexpr std::uint16_t alignment_word = 0x1ACF;

// RX REGISTERS
constexpr int rx_status = 0x00;
constexpr int rx_control = 0x01;
constexpr int rx_edge_code = 0x03;
constexpr int rx_data_offset = 0x04;
constexpr int rx_data_phase = 0x05;
constexpr int rx_write_start = 0x06;
constexpr int rx_dclk_phase = 0x07;
constexpr int rx_start_entry = 0x08;
constexpr int rx_alignment = 0x0A;
constexpr int rx_round_trip = 0x0C;
constexpr int rx_calibration_failures = 0x0E;
constexpr int rx_integral = 0x0F;
constexpr int rx_prbs_errors = 0x18;
constexpr int rx_prbs_bits = 0x1A;
constexpr int rx_scan = 0x1C;

// TX REGISTERS
constexpr int tx_status = 0x00;
constexpr int tx_control = 0x01;

constexpr int state_scan = 5;
constexpr int error_slicer = 4;
constexpr int error_align = 8;

// CASE FILES
// One file a case, "key = value ..." lines, '#' starts a comment.
// Every key must be used, so a misspelt one fails the case.
struct Settings {
    std::string name;
    std::string source;
    std::map<std::string, std::vector<std::string>> values;
    mutable std::set<std::string> used;

    const std::vector<std::string> &words(const std::string &key) const
    {
        const auto found = values.find(key);
        if (found == values.end())
            throw Error(source + ": no '" + key + "'");
        used.insert(key);
        return found->second;
    }

    bool has(const std::string &key) const { return values.count(key) != 0; }

    std::string text(const std::string &key) const
    {
        const auto &list = words(key);
        if (list.size() != 1)
            throw Error(source + ": '" + key + "' takes one value");
        return list.front();
    }

    std::vector<double> numbers(const std::string &key) const
    {
        std::vector<double> result;
        for (const std::string &word : words(key)) {
            char *end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value))
                throw Error(source + ": '" + key + "' has '" + word + "', not a number");
            result.push_back(value);
        }
        return result;
    }

    double number(const std::string &key) const
    {
        const std::vector<double> list = numbers(key);
        if (list.size() != 1)
            throw Error(source + ": '" + key + "' takes one number");
        return list.front();
    }

    long whole(const std::string &key) const
    {
        const double value = number(key);
        if (value != std::floor(value))
            throw Error(source + ": '" + key + "' must be a whole number");
        return static_cast<long>(value);
    }

    std::vector<long> wholes(const std::string &key) const
    {
        std::vector<long> result;
        for (double value : numbers(key)) {
            if (value != std::floor(value))
                throw Error(source + ": '" + key + "' must hold whole numbers");
            result.push_back(static_cast<long>(value));
        }
        return result;
    }

    void check_all_used() const
    {
        for (const auto &[key, list] : values)
            if (!used.count(key))
                throw Error(source + ": unknown key '" + key + "'");
    }
};

Settings parse_settings(std::istream &input, const std::string &name, const std::string &source)
{
    Settings settings;
    settings.name = name;
    settings.source = source;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        const std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw Error(source + ":" + std::to_string(number) + ": no '='");
        std::istringstream key_stream(line.substr(0, equals));
        std::string key;
        std::string extra;
        key_stream >> key;
        if (key.empty() || (key_stream >> extra))
            throw Error(source + ":" + std::to_string(number) + ": the key must be one word");
        if (settings.values.count(key))
            throw Error(source + ":" + std::to_string(number) + ": '" + key + "' given twice");
        std::istringstream value_stream(line.substr(equals + 1));
        std::vector<std::string> list;
        for (std::string word; value_stream >> word;)
            list.push_back(word);
        if (list.empty())
            throw Error(source + ":" + std::to_string(number) + ": '" + key + "' has no value");
        settings.values[key] = list;
    }
    if (settings.values.empty())
        throw Error(source + ": empty case");
    return settings;
}

std::vector<Settings> read_cases(const std::string &directory)
{
    namespace fs = std::filesystem;
    if (!fs::is_directory(directory))
        throw Error(directory + ": no case folder");
    std::vector<std::string> names;
    for (const auto &entry : fs::directory_iterator(directory))
        if (entry.is_regular_file())
            names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    if (names.empty())
        throw Error(directory + ": no cases");
    std::vector<Settings> cases;
    for (const std::string &name : names) {
        const std::string path = directory + "/" + name;
        std::ifstream input(path);
        if (!input)
            throw Error(path + ": cannot read");
        cases.push_back(parse_settings(input, name, path));
    }
    return cases;
}

// "NAME reason ..." lines; a reason of at least three words
std::map<std::string, std::string> parse_misses(std::istream &input, const std::string &source)
{
    std::map<std::string, std::string> misses;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos || line[line.find_first_not_of(" \t")] == '#')
            continue;
        std::istringstream stream(line);
        std::string name;
        stream >> name;
        std::string reason;
        std::getline(stream, reason);
        reason.erase(0, reason.find_first_not_of(" \t"));
        std::istringstream count_stream(reason);
        int words = 0;
        for (std::string word; count_stream >> word;)
            ++words;
        if (words < 3)
            throw Error(source + ":" + std::to_string(number) + ": '" + name + "' needs a reason of three words or more");
        if (misses.count(name))
            throw Error(source + ":" + std::to_string(number) + ": '" + name + "' listed twice");
        misses[name] = reason;
    }
    return misses;
}

// TABLE SETS
struct TableSet {
    std::string name;
    std::string directory;
    ZcalTable zcal;
    Tables tables;
};

class TableSets {
public:
    TableSets(std::string synthetic, std::string corners) : synthetic_(std::move(synthetic)), corners_(std::move(corners)) {}

    // "synthetic" is the model's synthetic corner, a corner name is its committed set
    const TableSet &get(const std::string &name)
    {
        auto found = sets_.find(name);
        if (found != sets_.end())
            return *found->second;
        const std::string directory = name == "synthetic" ? synthetic_ : corners_ + "/" + name;
        if (!std::filesystem::is_directory(directory))
            throw Error("no table set '" + name + "' at " + directory);
        auto set = std::make_unique<TableSet>();
        set->name = name;
        set->directory = directory;
        set->zcal = load_zcal(read_table(directory + "/zcal.table", {"leg", "zp", "zn", "dec"}));
        set->tables = load_tables(directory);
        return *(sets_[name] = std::move(set));
    }

    const ZcalTable &zcal(const std::string &name)
    {
        const std::string directory = name == "synthetic" ? synthetic_ : corners_ + "/" + name;
        if (!zcal_.count(name)) {
            if (!std::filesystem::is_directory(directory))
                throw Error("no table set '" + name + "' at " + directory);
            zcal_[name] = load_zcal(read_table(directory + "/zcal.table", {"leg", "zp", "zn", "dec"}));
        }
        return zcal_[name];
    }

private:
    std::string synthetic_;
    std::string corners_;
    std::map<std::string, std::unique_ptr<TableSet>> sets_;
    std::map<std::string, ZcalTable> zcal_;
};

// WORD COMPARISON
// RX words against the TX words one latency earlier. The latency is taken
// from the first valid word (PRBS7 words are unique within 127 words) or
// given, and every later word must equal the TX word at that latency.
struct Comparison {
    std::map<long, std::uint16_t> sent; // TX word clock index
    bool on = false;
    bool have_latency = false;
    double latency_ps = 0.0;
    long compared = 0;
    long mismatched = 0;
    double first_mismatch_ps = -1.0;
    std::vector<std::string> details; // the first few mismatches

    void transmitted(const WordRecord &record)
    {
        sent[std::lround(record.time_ps / word_clock_ps)] = record.word;
        while (sent.size() > 1024)
            sent.erase(sent.begin());
    }

    void mismatch(double time_ps, int difference = -1)
    {
        ++mismatched;
        if (first_mismatch_ps < 0)
            first_mismatch_ps = time_ps;
        if (details.size() < 6) {
            std::ostringstream out;
            out << "word at " << std::fixed << std::setprecision(1) << time_ps / word_clock_ps << " ns";
            if (difference >= 0)
                out << " differs in " << std::hex << std::setw(4) << std::setfill('0') << difference;
            details.push_back(out.str());
        }
    }

    void received(const WordRecord &record)
    {
        if (!on || !record.valid)
            return;
        ++compared;
        if (!have_latency) {
            // Newest TX word of the same value, and no other within 127 words
            long match = 0;
            int matches = 0;
            for (auto word = sent.rbegin(); word != sent.rend(); ++word) {
                const double time = static_cast<double>(word->first) * word_clock_ps;
                if (time >= record.time_ps || record.time_ps - time > 127.0 * word_clock_ps)
                    continue;
                if (word->second == record.word) {
                    if (matches == 0)
                        match = word->first;
                    ++matches;
                }
            }
            if (matches != 1) {
                mismatch(record.time_ps);
                return;
            }
            latency_ps = record.time_ps - static_cast<double>(match) * word_clock_ps;
            have_latency = true;
            return;
        }
        const long index = std::lround((record.time_ps - latency_ps) / word_clock_ps);
        const auto word = sent.find(index);
        if (word == sent.end())
            mismatch(record.time_ps);
        else if (word->second != record.word)
            mismatch(record.time_ps, word->second ^ record.word);
    }

    void restart_counts()
    {
        compared = 0;
        mismatched = 0;
        first_mismatch_ps = -1.0;
        details.clear();
    }
};

std::string fixed(double value, int digits = 2)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

std::string joined(const std::vector<std::string> &items)
{
    std::string text;
    for (const std::string &item : items)
        text += (text.empty() ? "" : ", ") + item;
    return text.empty() ? "none" : text;
}

// PATTERNS
Bits prbs(int order, int tap, long count)
{
    const std::uint32_t mask = (1u << order) - 1u;
    std::uint32_t state = mask;
    Bits bits;
    for (long index = 0; index < count; ++index) {
        const std::uint32_t feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | feedback) & mask;
        bits.push_back(static_cast<std::uint8_t>(feedback));
    }
    return bits;
}

int circular(int difference)
{
    difference = ((difference % code_count) + code_count) % code_count;
    return difference >= code_count / 2 ? difference - code_count : difference;
}

// SESSION
// One link from power-up: zcal, the RX start, the dclk phase register
// and a training restart, as the model does it.
class Session {
public:
    Session(const TableSet &set, const LinkOptions &options)
        : set_(set), link_(set.zcal, &set.tables, options)
    {
        link_.on_tx_word = [this](const WordRecord &record) {
            comparison.transmitted(record);
            if (watch_alignment && record.word == alignment_word && alignment_sent_ps < 0)
                alignment_sent_ps = record.time_ps;
        };
        link_.on_rx_word = [this](const WordRecord &record) {
            comparison.received(record);
            if (comparison.on && record.valid)
                edge_codes.push_back(link_.codes().edge_code);
            const bool write_start = link_.codes().deser_wstart;
            if (write_start && !last_write_start_ && starts.size() < 16)
                starts.push_back(fixed(record.time_ps / word_clock_ps, 1) + " ns at P " +
                                 std::to_string(link_.codes().deser_wphase));
            last_write_start_ = write_start;
            if (request_seen_ps < 0 && link_.pattern_request())
                request_seen_ps = record.time_ps;
        };
    }

    Link &link() { return link_; }

    // Data arrival moved before the RX starts, then the clocks and training
    void start(double shift_ps, int start_code)
    {
        if (!link_.run_until([&] { return link_.tx_reset_done(); }, 100.0 * word_clock_ps))
            throw Error("the TX reset did not end");
        if (shift_ps != 0.0) {
            link_.set_drift(shift_ps / 32.0);
            link_.run_for(32.0 * word_clock_ps);
            link_.set_drift(0.0);
        }
        if (!link_.run_until([&] { return link_.clock_running(); }, 8000.0 * word_clock_ps))
            throw Error("zcal did not start the forwarded clock within 8000 words");
        if (!link_.run_until([&] { return link_.rx_reset_done(); }, 100.0 * word_clock_ps))
            throw Error("the RX clocks did not start");
        link_.run_for(4.0 * word_clock_ps);

        const int dclk_phase = dclk_phase_setting(set_.tables, link_.fixed_phase_ps());
        link_.write_rx_register(rx_dclk_phase, static_cast<std::uint16_t>(dclk_phase));
        if ((link_.read_rx_register(rx_dclk_phase) & 0x3F) != dclk_phase)
            throw Error("rx_logic did not take the dclk phase register");
        const std::array<int, weight_count> steps = code_step_eighths(set_.tables.phases);
        for (int weight = 0; weight < weight_count; ++weight) {
            link_.write_rx_register(code_step_register + weight, static_cast<std::uint16_t>(steps[weight]));
            if ((link_.read_rx_register(code_step_register + weight) & 0x1F) != steps[weight])
                throw Error("rx_logic did not take the code step of weight " + std::to_string(weight));
        }

        // The override loads the CDR phase; training then acquires from it
        if (start_code >= 0) {
            link_.write_rx_register(rx_edge_code, static_cast<std::uint16_t>(start_code));
            link_.write_rx_register(rx_control, 0x0004);
            link_.run_for(2.0 * word_clock_ps);
            if ((link_.read_rx_register(rx_edge_code) & 0x3F) != start_code)
                throw Error("the edge code override did not load code " + std::to_string(start_code));
        }
        link_.write_rx_register(rx_control, 0x0001);
    }

    // Training to done or error; the status register afterwards
    std::uint16_t train()
    {
        link_.run_for(2.0 * word_clock_ps);
        if (!link_.run_until([&] { return link_.training_done() || link_.training_error(); }, 12000.0 * word_clock_ps))
            throw Error("training did not finish within 12000 words");
        return link_.read_rx_register(rx_status);
    }

    void words(long count) { link_.run_for(static_cast<double>(count) * word_clock_ps); }

    // Valid words compared from now on
    void compare() { comparison.on = true; }

    void wait_valid()
    {
        if (!link_.run_until([&] { return link_.word_valid(); }, 2000.0 * word_clock_ps))
            throw Error("word_valid did not rise after training");
    }

    std::uint32_t prbs_errors()
    {
        return link_.read_rx_register(rx_prbs_errors) | (static_cast<std::uint32_t>(link_.read_rx_register(rx_prbs_errors + 1)) << 16);
    }

    std::uint32_t prbs_bits()
    {
        return link_.read_rx_register(rx_prbs_bits) | (static_cast<std::uint32_t>(link_.read_rx_register(rx_prbs_bits + 1)) << 16);
    }

    // Edge phase in 1/256 code
    long phase()
    {
        const std::uint16_t value = link_.read_rx_register(rx_edge_code);
        return static_cast<long>(value & 0x3F) * 256 + (value >> 8);
    }

    int wraps() { return static_cast<std::int8_t>(link_.read_rx_register(rx_data_phase) >> 8); }

    Comparison comparison;
    bool watch_alignment = false;
    double alignment_sent_ps = -1.0;
    double request_seen_ps = -1.0;
    std::vector<std::string> starts; // rx_deser write starts, wstart rising
    std::vector<int> edge_codes; // while comparing

private:
    bool last_write_start_ = false;
    const TableSet &set_;
    Link link_;
};

// CASE RESULT
struct Result {
    bool passed = true;
    std::vector<std::string> notes;
    std::vector<std::pair<std::string, double>> figures; // printed, not judged

    void check(bool condition, const std::string &what)
    {
        if (!condition) {
            passed = false;
            notes.push_back("fails: " + what);
        }
    }

    void note(const std::string &what) { notes.push_back(what); }
};

LinkOptions base_options(const Settings &settings)
{
    LinkOptions options;
    options.jitter_ps = settings.has("jitter_ps") ? settings.number("jitter_ps") : 0.7;
    options.noise_mv = settings.has("noise_mv") ? settings.number("noise_mv") : 2.0;
    options.seed = settings.has("seed") ? static_cast<std::uint64_t>(settings.whole("seed")) : 1;
    return options;
}

std::string status_text(std::uint16_t status)
{
    return "state " + std::to_string(status & 0xF) + " error " + std::to_string((status >> 4) & 0xF);
}

bool trained(std::uint16_t status) { return (status & 0x100) && !(status & 0x200); }

// Words compared over a window, a note on any mismatch
void compare_window(Session &session, long count, const std::string &label, Result &result)
{
    session.comparison.restart_counts();
    session.words(count);
    result.check(session.comparison.compared >= count - 2,
                 label + ": only " + std::to_string(session.comparison.compared) + " valid words of " + std::to_string(count));
    std::string first;
    for (const std::string &detail : session.comparison.details)
        first += (first.empty() ? " (" : ", ") + detail;
    result.check(session.comparison.mismatched == 0,
                 label + ": " + std::to_string(session.comparison.mismatched) + " of " +
                     std::to_string(session.comparison.compared) + " words differ from the TX words at the trained latency" +
                     (first.empty() ? "" : first + ")"));
}

// Edge code spread in tracking about the code at lock
struct CodeSpread {
    int span = 0;
    double rms = 0.0;
};

CodeSpread edge_dither(const std::vector<int> &codes, int centre)
{
    CodeSpread dither;
    if (codes.empty())
        return dither;
    int lowest = 0;
    int highest = 0;
    double sum = 0.0;
    double square = 0.0;
    for (int code : codes) {
        const int deviation = circular(code - centre);
        lowest = std::min(lowest, deviation);
        highest = std::max(highest, deviation);
        sum += deviation;
        square += static_cast<double>(deviation) * deviation;
    }
    const double count = static_cast<double>(codes.size());
    dither.span = highest - lowest;
    dither.rms = std::sqrt(std::max(0.0, square / count - (sum / count) * (sum / count)));
    return dither;
}

// CASE: TRAINING FROM EVERY RELEASE AND START QUADRANT (R2)
Result training_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const std::vector<long> releases = settings.wholes("release_edges");
    const std::vector<long> starts = settings.wholes("start_codes");
    const long count = settings.whole("words");
    const long most_distance = settings.whole("lock_within_codes");
    double shortest = 1e9;
    double longest = 0.0;
    int widest = 0;
    double largest_rms = 0.0;
    std::set<int> quadrants;
    for (long release : releases) {
        for (long start : starts) {
            LinkOptions options = base_options(settings);
            options.release_edge = static_cast<int>(release);
            Session session(set, options);
            session.start(0.0, static_cast<int>(start));
            const std::string label = "release " + std::to_string(release) + " start " + std::to_string(start);
            const std::uint16_t status = session.train();
            if (!trained(status)) {
                result.check(false, label + ": training stopped, " + status_text(status));
                continue;
            }
            const int lock = session.link().codes().edge_code;
            quadrants.insert(lock / 16);
            result.check(std::abs(circular(lock - static_cast<int>(start))) <= most_distance,
                         label + ": locked at code " + std::to_string(lock) + ", more than " +
                             std::to_string(most_distance) + " codes from the start");
            session.wait_valid();
            session.compare();
            compare_window(session, count, label, result);
            if (session.comparison.have_latency) {
                shortest = std::min(shortest, session.comparison.latency_ps);
                longest = std::max(longest, session.comparison.latency_ps);
            }
            const CodeSpread dither = edge_dither(session.edge_codes, lock);
            widest = std::max(widest, dither.span);
            largest_rms = std::max(largest_rms, dither.rms);
        }
    }
    result.check(quadrants.size() == 4, "lock codes in " + std::to_string(quadrants.size()) + " quadrants, not 4");
    result.note("latency " + fixed(shortest / word_clock_ps, 3) + " to " + fixed(longest / word_clock_ps, 3) + " word clocks");
    result.figures.push_back({"cdr_dither_span_codes", widest});
    result.figures.push_back({"cdr_dither_rms_codes", largest_rms});
    return result;
}

// CASE: A SLICER BEYOND ITS TRIM (R5)
Result calibration_failure_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const int slicer = static_cast<int>(settings.whole("slicer"));
    const double beyond = settings.number("beyond_mv");
    if (slicer < 0 || slicer >= slicer_count || beyond == 0.0)
        throw Error(settings.source + ": slicer 0..7 and a non-zero beyond_mv");

    // The level the slicers see with the amplifier input on vref
    const Slicer &table = set.tables.slicer;
    const double level = set.tables.amplifier.transfer(0.0);
    const auto lowest = std::min_element(table.shift_mv.begin(), table.shift_mv.end());
    const auto highest = std::max_element(table.shift_mv.begin(), table.shift_mv.end());
    const double offset = beyond > 0 ? level + beyond - *lowest : level + beyond - *highest;
    const int rail = static_cast<int>(beyond > 0 ? lowest - table.shift_mv.begin() : highest - table.shift_mv.begin());

    Session session(set, base_options(settings));
    session.link().set_slicer_offset(slicer, offset);
    session.start(0.0, -1);
    const std::uint16_t status = session.train();
    const int error = (status >> 4) & 0xF;
    const int failures = session.link().read_rx_register(rx_calibration_failures) & 0xFF;
    const int trim = session.link().codes().trim[slicer];
    result.check(session.link().training_error() && error == error_slicer,
                 "training ended with " + status_text(status) + ", not error " + std::to_string(error_slicer));
    result.check(failures == (1 << slicer), "calibration failures " + std::to_string(failures) + ", not " +
                                                 std::to_string(1 << slicer));
    result.check(trim == rail, "slicer " + std::to_string(slicer) + " trim " + std::to_string(trim) + ", not the rail " +
                                   std::to_string(rail));
    result.note("offset " + fixed(offset, 1) + " mV on slicer " + std::to_string(slicer) + ", trim " + std::to_string(trim));
    return result;
}

// Longest run of positive margins; the first of equal runs
struct Run {
    int first = -1;
    int length = 0;
};

Run longest_open_run(const std::vector<double> &margins)
{
    Run best;
    Run current;
    for (int index = 0; index < static_cast<int>(margins.size()); ++index) {
        if (margins[index] > 0) {
            if (current.length++ == 0)
                current.first = index;
            if (current.length > best.length)
                best = current;
        } else {
            current = Run{};
        }
    }
    return best;
}

// The same on the circle of 16 offsets, as training takes it: a run that
// reaches offset 15 joins the run from offset 0 when that makes it longer
// than every straight run
Run longest_circular_run(const std::vector<double> &margins)
{
    if (margins.size() != 16)
        throw Error("the circle of offsets needs 16 margins, not " + std::to_string(margins.size()));
    Run best = longest_open_run(margins);
    if (best.length == 16 || margins.front() <= 0 || margins.back() <= 0)
        return best;
    int head = 0;
    while (margins[head] > 0)
        ++head;
    int tail = 0;
    while (margins[15 - tail] > 0)
        ++tail;
    if (head + tail > best.length)
        best = Run{16 - tail, head + tail};
    return best;
}

// Middle of a run on the circle, the earlier of two middles; the whole circle gives 8
int run_centre(const Run &run) { return run.length == 16 ? 8 : (run.first + (run.length - 1) / 2) % 16; }

// The run's middle in time on the phase table, from the held edge code: the offset whose
// data clocks (the mean of the four) lie nearest half-way between the run's first and last,
// the earlier of two. The logic takes the same middle from its rounded code step registers.
int run_time_centre(const Run &run, const Phases &phases, int edge)
{
    if (run.length == 16 || run.length == 0)
        return 8;
    auto step = [&](int code) {
        double sum = 0.0;
        for (int k = 0; k < 4; ++k) {
            const double difference = phases.data[(code + 1) % code_count][k] - phases.data[code % code_count][k];
            sum += std::fmod(std::fmod(difference + fixed_period_ps / 2.0, fixed_period_ps) + fixed_period_ps,
                             fixed_period_ps) - fixed_period_ps / 2.0;
        }
        return sum / 4.0;
    };
    std::vector<double> times = {0.0};
    for (int index = 0; index + 1 < run.length; ++index)
        times.push_back(times.back() + step(edge + run.first + index));
    const double middle = times.back() / 2.0;
    int nearest = 0;
    for (int index = 1; index < run.length; ++index)
        if (std::fabs(times[index] - middle) < std::fabs(times[nearest] - middle) - 1e-9)
            nearest = index;
    return (run.first + nearest) % 16;
}

int circular16(int difference)
{
    difference = ((difference % 16) + 16) % 16;
    return difference > 8 ? difference - 16 : difference;
}

// Clean margin at every data code on PRBS7 with its neighbours, the worst of
// the four data slicers at their trims
std::vector<double> margin_scan(const Tables &tables, const Codes &codes)
{
    const Bits data = prbs(7, 6, 400);
    const Wave wave = synthesise(tables.pulse, tables.amplifier, data, prbs(9, 5, 400), prbs(11, 9, 400));
    std::vector<double> margins;
    for (int code = 0; code < code_count; ++code) {
        double worst = 1e9;
        for (int k = 0; k < 4; ++k) {
            Sampling sampling;
            sampling.instant_ps = tables.phases.data[code][k] + tables.slicer.decision_ps;
            sampling.threshold_mv = tables.slicer.shift_mv[codes.trim[k]];
            sampling.start_ps = 16 * unit_interval_ps;
            sampling.stop_ps = 176 * unit_interval_ps;
            worst = std::min(worst, clean_margin(wave, data, sampling, 64).margin_ui);
        }
        margins.push_back(worst);
    }
    return margins;
}

// CASE: OFFSET SCAN CENTRE AGAINST THE EYE (R7, C1)
// The eye's centre is the middle in time of the data offsets, from the held
// edge code, whose clean margin is positive on PRBS7 at the trained trims,
// taken on the circle of 16 offsets as training takes it.
Result scan_centre_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const double tolerance = settings.number("within_codes");
    Session session(set, base_options(settings));
    session.start(0.0, -1);

    // Poll the state each word; the edge code must not move once the steps begin
    const long settle = settings.whole("settle_words");
    long scan_words = 0;
    std::set<int> held;
    bool left = false;
    for (long word = 0; word < 12000 && !left; ++word) {
        const std::uint16_t status = session.link().read_rx_register(rx_status);
        if ((status & 0xF) == state_scan) {
            if (++scan_words > settle)
                held.insert(session.link().codes().edge_code);
        } else if (scan_words > 0) {
            left = true;
        }
        if (session.link().training_error())
            break;
    }
    const std::uint16_t status = session.train();
    if (!trained(status)) {
        result.check(false, "training stopped, " + status_text(status));
        return result;
    }
    result.check(held.size() == 1, "edge code took " + std::to_string(held.size()) + " values during the scan steps");
    if (held.empty())
        return result;
    const int edge = *held.begin();
    const int offset = session.link().read_rx_register(rx_data_offset) & 0x1F;
    const std::uint16_t scan = session.link().read_rx_register(rx_scan);
    const std::vector<double> all = margin_scan(set.tables, session.link().codes());
    std::vector<double> margins;
    std::ostringstream margin_text;
    for (int step = 0; step < 16; ++step) {
        margins.push_back(all[(edge + step) % code_count]);
        margin_text << " " << fixed(margins.back(), 2);
    }
    result.note("clean margin in UI at offsets 0..15:" + margin_text.str());
    const Run open = longest_circular_run(margins);
    if (open.length == 0) {
        result.check(false, "the eye is closed at every offset");
        return result;
    }
    const int centre = run_time_centre(open, set.tables.phases, edge);
    result.check(std::abs(circular16(offset - centre)) <= tolerance,
                 "trained offset " + std::to_string(offset) + " against the eye centre " + std::to_string(centre));
    result.note("edge code held at " + std::to_string(edge) + ", scan " + std::to_string(scan & 0x1F) + ".." +
                std::to_string((scan >> 8) & 0x1F) + ", offset " + std::to_string(offset) + ", eye centre " +
                std::to_string(centre));
    return result;
}

// LANDING
// The codes once the scan and the pairing check are over: the edge code is
// held through word alignment, so a few words into it the data code is the
// trained offset from the held edge code.
struct Landing {
    bool trained = false;
    std::uint16_t status = 0;
    int edge_code = -1;
    int data_code = -1;
    int offset = -1;
    int pairing = -1;
    int scan_first = -1;
    int scan_last = -1;
};

Landing train_and_land(Session &session)
{
    constexpr int state_align = 6;
    Landing landing;
    Link &link = session.link();
    link.run_for(2.0 * word_clock_ps);
    for (long word = 0; word < 12000 && !link.training_done() && !link.training_error(); ++word) {
        link.run_for(word_clock_ps);
        if (landing.edge_code < 0 && link.training_state() == state_align) {
            link.run_for(4.0 * word_clock_ps);
            landing.edge_code = link.codes().edge_code;
            landing.data_code = link.codes().data_code;
        }
    }
    landing.status = session.train();
    landing.trained = trained(landing.status) && landing.edge_code >= 0;
    if (landing.trained) {
        const std::uint16_t value = link.read_rx_register(rx_data_offset);
        landing.offset = value & 0x1F;
        landing.pairing = (value >> 8) & 0x3;
        const std::uint16_t scan = link.read_rx_register(rx_scan);
        landing.scan_first = scan & 0x1F;
        landing.scan_last = (scan >> 8) & 0x1F;
    }
    return landing;
}

// Data clocks moved later against the edge clocks, each phase kept in 0..250 ps
TableSet skewed(const TableSet &set, double skew_ps)
{
    TableSet copy = set;
    for (auto &code : copy.tables.phases.data)
        for (double &phase : code)
            phase = std::fmod(phase + skew_ps + 2.0 * fixed_period_ps, fixed_period_ps);
    return copy;
}

// CASE: DATA CLOCK SKEW OVER A WHOLE UI (C1, C10, D3)
// Each landing against the widest clean margin of the margin scan over
// every code, then tracking with words compared.
Result skew_sweep_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const std::vector<long> eighths = settings.wholes("skew_eighths");
    const long tolerance = settings.whole("within_codes");
    const long count = settings.whole("words");
    int worst = 0;
    for (long eighth : eighths) {
        if (eighth < -8 || eighth > 8)
            throw Error(settings.source + ": skew_eighths lie in -8..8");
        const std::string label = "skew " + std::to_string(eighth) + "/8 UI";
        const TableSet moved = skewed(set, static_cast<double>(eighth) * unit_interval_ps / 8.0);
        Session session(moved, base_options(settings));
        session.start(0.0, -1);
        const Landing landing = train_and_land(session);
        if (!landing.trained) {
            result.check(false, label + ": training stopped, " + status_text(landing.status));
            worst = 16;
            continue;
        }
        const std::vector<double> margins = margin_scan(moved.tables, session.link().codes());
        const ScanDistance distance = scan_distance(margins, landing.data_code);
        worst = std::max(worst, distance.distance_codes);
        result.check(distance.distance_codes <= tolerance,
                     label + ": landed " + std::to_string(distance.distance_codes) + " codes from the widest clean margin");
        session.wait_valid();
        session.compare();
        const long retime_before = session.link().retime_hazards();
        const long read_before = session.link().read_hazards();
        Result local;
        compare_window(session, count, label, local);
        const long retime_hazards = session.link().retime_hazards() - retime_before;
        const long read_hazards = session.link().read_hazards() - read_before;
        result.passed = result.passed && local.passed;
        result.notes.insert(result.notes.end(), local.notes.begin(), local.notes.end());
        result.note(label + ": scan " + std::to_string(landing.scan_first) + ".." + std::to_string(landing.scan_last) +
                    ", edge " + std::to_string(landing.edge_code) + " offset " + std::to_string(landing.offset) +
                    " pairing " + std::to_string(landing.pairing) + " data " + std::to_string(landing.data_code) +
                    " (clean margin " + fixed(margins[landing.data_code], 2) + " UI), widest clean margin " +
                    fixed(distance.widest_margin_ui, 2) + " UI at code " +
                    std::to_string(distance.widest_code) + ", distance " + std::to_string(distance.distance_codes) +
                    " codes; " + std::to_string(session.comparison.mismatched) + " of " +
                    std::to_string(session.comparison.compared) + " words wrong in tracking, " +
                    std::to_string(retime_hazards) + " retime and " + std::to_string(read_hazards) + " read hazards");
    }
    result.figures.push_back({settings.name + "_worst_codes", worst});
    return result;
}

// CASE: CLOCK-TO-DATA DRIFT THROUGH A QUADRANT WHILE TRACKING (D2)
// The data arrival moves by a whole quadrant (16 codes) after training, so
// the edge code and the data code at the trained offset move 16 codes and
// the spacing between them follows the interpolators' INL.
Result drift_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const double rate = settings.number("drift_ps_per_word");
    const double total = settings.number("drift_ps");
    const long settle = settings.whole("settle_words");
    if (rate == 0.0 || total <= 0.0)
        throw Error(settings.source + ": drift_ps_per_word non-zero and drift_ps positive");
    Session session(set, base_options(settings));
    session.start(rate < 0 ? total : 0.0, -1);
    const std::uint16_t status = session.train();
    if (!trained(status)) {
        result.check(false, "training stopped, " + status_text(status));
        return result;
    }
    session.wait_valid();
    session.words(16);
    const std::uint32_t errors_before = session.prbs_errors();
    const std::uint32_t bits_before = session.prbs_bits();
    const int edge_before = session.link().codes().edge_code;
    session.compare();
    session.comparison.restart_counts();
    const long drift_words = std::lround(total / std::fabs(rate));
    session.link().set_drift(rate);
    session.words(drift_words);
    session.link().set_drift(0.0);
    session.words(settle);
    const int edge_after = session.link().codes().edge_code;
    const std::uint32_t errors = session.prbs_errors() - errors_before;
    const std::uint32_t bits = session.prbs_bits() - bits_before;
    const long expected_words = drift_words + settle;
    const int moved = circular(edge_after - edge_before);
    result.check(std::abs(moved - static_cast<int>(std::lround(total / code_ps * (rate > 0 ? 1 : -1)))) <= 2,
                 "edge code moved " + std::to_string(moved) + " codes, not the drift's " + fixed(total / code_ps, 1));
    result.check(session.comparison.compared >= expected_words - 8,
                 std::to_string(session.comparison.compared) + " valid words of " + std::to_string(expected_words));
    result.check(session.comparison.mismatched == 0, std::to_string(session.comparison.mismatched) + " of " +
                                                         std::to_string(session.comparison.compared) +
                                                         " words differ at the trained latency");
    result.check(errors == 0 && bits >= 16u * static_cast<std::uint32_t>(expected_words - 8),
                 "PRBS checker " + std::to_string(errors) + " errors in " + std::to_string(bits) + " bits");
    result.note("edge code " + std::to_string(edge_before) + " to " + std::to_string(edge_after) + ", " +
                std::to_string(session.comparison.mismatched) + " words wrong, " + std::to_string(errors) +
                " PRBS errors in " + std::to_string(bits) + " bits");
    if (session.comparison.mismatched != 0)
        result.note("write starts " + joined(session.starts) + "; wrong " + joined(session.comparison.details));
    return result;
}

// CASE: LIVE PRBS THROUGH A CODE WRAP (S1, R11, P4)
Result wrap_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const double rate = settings.number("drift_ps_per_word");
    const double total = settings.number("drift_ps");
    const long settle = settings.whole("settle_words");
    if (rate == 0.0 || total <= 0.0)
        throw Error(settings.source + ": drift_ps_per_word non-zero and drift_ps positive");
    for (double shift : settings.numbers("start_shifts_ps")) {
        const std::string label = "start shift " + fixed(shift, 2) + " ps";
        Session session(set, base_options(settings));
        session.start(shift, -1);
        const std::uint16_t status = session.train();
        if (!trained(status)) {
            result.check(false, label + ": training stopped, " + status_text(status));
            continue;
        }
        session.wait_valid();
        session.words(16);
        const std::uint32_t errors_before = session.prbs_errors();
        const std::uint32_t bits_before = session.prbs_bits();
        const int wraps_before = session.wraps();
        const int code_before = session.link().codes().data_code;
        const double fill_before = session.link().buffer_fill_ps();
        const long read_hazards_before = session.link().read_hazards();
        const long retime_hazards_before = session.link().retime_hazards();
        session.starts.clear();
        session.compare();
        session.comparison.restart_counts();

        const long drift_words = std::lround(total / std::fabs(rate));
        session.link().set_drift(rate);
        session.words(drift_words);
        session.link().set_drift(0.0);
        session.words(settle);

        const std::uint32_t errors = session.prbs_errors() - errors_before;
        const std::uint32_t bits = session.prbs_bits() - bits_before;
        const int wraps = session.wraps() - wraps_before;
        const long expected_words = drift_words + settle;
        result.check(session.comparison.compared >= expected_words - 8,
                     label + ": " + std::to_string(session.comparison.compared) + " valid words of " +
                         std::to_string(expected_words));
        result.check(session.comparison.mismatched == 0,
                     label + ": " + std::to_string(session.comparison.mismatched) + " of " +
                         std::to_string(session.comparison.compared) + " words differ at the trained latency");
        result.check(errors == 0 && bits >= 16u * static_cast<std::uint32_t>(expected_words - 8),
                     label + ": PRBS checker " + std::to_string(errors) + " errors in " + std::to_string(bits) + " bits");
        result.check(rate > 0 ? wraps >= 1 : wraps <= -1, label + ": wrap count moved by " + std::to_string(wraps) +
                                                                (rate > 0 ? ", not up" : ", not down"));
        result.note(label + ": data code " + std::to_string(code_before) + " to " +
                    std::to_string(session.link().codes().data_code) + ", wraps " + std::to_string(wraps) + ", " +
                    std::to_string(session.comparison.mismatched) + " words wrong, " + std::to_string(errors) +
                    " PRBS errors");
        result.note(label + ": buffer fill " + fixed(fill_before, 1) + " ps after training, " +
                    fixed(session.link().buffer_fill_ps(), 1) + " ps after the drift; " +
                    std::to_string(session.link().read_hazards() - read_hazards_before) + " read and " +
                    std::to_string(session.link().retime_hazards() - retime_hazards_before) + " retime hazards");
        if (session.comparison.mismatched != 0)
            result.note(label + ": write starts " + joined(session.starts) + "; wrong " + joined(session.comparison.details));
    }
    return result;
}

// CASE: EVERY LOCK CODE, WRAPS AND RESTARTS FROM THE KEPT PHASE (P1)
// The natural lock code comes from a first training; the data is then
// moved by whole codes and the CDR loaded at the target, so it locks there.
Result lock_restart_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const double rate = std::fabs(settings.number("drift_ps_per_word"));
    const double total = settings.number("drift_ps");
    const long settle = settings.whole("settle_words");
    const long count = settings.whole("words");
    const long step = settings.whole("lock_code_step");
    if (rate == 0.0 || total <= 0.0 || step < 1 || step > 16)
        throw Error(settings.source + ": drift_ps_per_word non-zero, drift_ps positive, lock_code_step 1..16");

    int natural = 0;
    {
        Session session(set, base_options(settings));
        session.start(0.0, -1);
        if (!trained(session.train()))
            throw Error("the reference training failed");
        natural = session.link().codes().edge_code;
    }

    int passed_codes = 0;
    int tried_codes = 0;
    int corrected_outside = 0; // restarts whose corrected alignment left the search's 24..39
    for (int target = 0; target < code_count; target += static_cast<int>(step)) {
        ++tried_codes;
        const std::string label = "lock code " + std::to_string(target);
        const double shift = ((target - natural) % 16 + 16) % 16 * code_ps;
        Session session(set, base_options(settings));
        session.start(shift, target);
        std::uint16_t status = session.train();
        if (!trained(status)) {
            result.check(false, label + ": training stopped, " + status_text(status));
            continue;
        }
        const int lock = session.link().codes().edge_code;
        Result local;
        local.check(std::abs(circular(lock - target)) <= 2, label + ": locked at " + std::to_string(lock));
        session.wait_valid();
        session.compare();
        compare_window(session, count, label + ", trained", local);
        const auto trained_entry = static_cast<std::int8_t>(session.link().read_rx_register(rx_start_entry) & 0xFF);
        const int trained_alignment = session.link().read_rx_register(rx_alignment) & 0x3F;

        // Each leg: drift a wrap's worth, settle, compare, restart training, compare
        for (int direction : {1, -1}) {
            const std::string leg = label + (direction > 0 ? ", later" : ", earlier");
            session.comparison.on = false;
            session.link().set_drift(direction * rate);
            session.words(std::lround(total / rate));
            session.link().set_drift(0.0);
            session.words(settle);
            session.comparison.on = true;
            compare_window(session, count, leg + " after the wrap", local);
            session.comparison.on = false;
            session.link().write_rx_register(rx_control, 0x0001);
            status = session.train();
            if (!trained(status)) {
                local.check(false, leg + ": restart stopped, " + status_text(status));
                break;
            }
            session.wait_valid();
            session.comparison.on = true;
            compare_window(session, count, leg + " after the restart", local);
            const auto entry = static_cast<std::int8_t>(session.link().read_rx_register(rx_start_entry) & 0xFF);
            const int alignment = session.link().read_rx_register(rx_alignment) & 0x3F;
            const int fill = session.link().read_rx_register(rx_write_start) & 0xFF;
            if (alignment < 24 || alignment > 39)
                ++corrected_outside;

            // 270 ps is 69 codes: one or two entries later, then back to the trained entry or one from it
            const int moved = entry - trained_entry;
            local.check(direction > 0 ? moved == 1 || moved == 2 : std::abs(moved) <= 1,
                        leg + ": the start moved " + std::to_string(moved) + " entries from training");
            local.check(alignment - trained_alignment == 4 * moved,
                        leg + ": alignment " + std::to_string(alignment) + " against " + std::to_string(trained_alignment) +
                            " + 4 x " + std::to_string(moved));
            if (target % 16 == 0 || !local.passed)
                local.note(leg + ": start entry " + std::to_string(entry) + ", fill " + std::to_string(fill) +
                           " codes, alignment " + std::to_string(alignment));
        }
        if (local.passed)
            ++passed_codes;
        result.passed = result.passed && local.passed;
        result.notes.insert(result.notes.end(), local.notes.begin(), local.notes.end());
    }
    result.note(std::to_string(passed_codes) + " of " + std::to_string(tried_codes) + " lock codes kept the trained latency; " +
                std::to_string(corrected_outside) + " restarts left the alignment outside 24..39, where only the correction keeps it");
    return result;
}

// CASE: CONSTANT WORDS WITH THE PHASE HELD (S2)
// A drift first builds up the integral, so a phase that moved without
// votes would move by thousands of words times the integral.
Result constant_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const long constant_words = settings.whole("constant_words");
    const std::string word_text = settings.text("word");
    const std::uint16_t word = static_cast<std::uint16_t>(std::stoul(word_text, nullptr, 16));
    if (word != 0x0000 && word != 0xFFFF)
        throw Error(settings.source + ": a constant word has no transitions, so 0000 or FFFF");
    const double build_rate = settings.number("build_drift_ps_per_word");
    const long build_words = settings.whole("build_words");
    const long smallest_integral = settings.whole("smallest_integral");
    const long count = settings.whole("words");

    Session session(set, base_options(settings));
    session.start(0.0, -1);
    const std::uint16_t status = session.train();
    if (!trained(status)) {
        result.check(false, "training stopped, " + status_text(status));
        return result;
    }
    // Words are compared from the end of the drift, whose wraps are the wrap cases' subject
    session.wait_valid();
    const double fill_before = session.link().buffer_fill_ps();
    const long read_hazards_before = session.link().read_hazards();
    session.link().set_drift(build_rate);
    session.words(build_words);
    session.link().set_drift(0.0);
    session.words(64);
    result.note("buffer fill " + fixed(fill_before, 1) + " ps after training, " +
                fixed(session.link().buffer_fill_ps(), 1) + " ps after the drift, " +
                std::to_string(session.link().read_hazards() - read_hazards_before) + " read hazards");
    session.compare();
    const int integral = static_cast<std::int16_t>(session.link().read_rx_register(rx_integral));
    result.check(std::abs(integral) >= smallest_integral,
                 "integral " + std::to_string(integral) + " after the drift, below " + std::to_string(smallest_integral));

    // The constant words reach the CDR about 8 words after the TX takes them
    session.link().set_user_word(word);
    session.link().write_tx_register(tx_control, 0x0004);
    session.words(24);
    // Phase read every 64 words and unwrapped, so whole turns count too; a read takes a word
    const long turn = 256L * code_count;
    const long before = session.phase();
    long previous = before;
    long moved = 0;
    const long steps = (constant_words - 48) / 64;
    for (long step_index = 0; step_index < steps; ++step_index) {
        session.words(63);
        const long now = session.phase();
        long step = ((now - previous) % turn + turn) % turn;
        if (step > turn / 2)
            step -= turn;
        moved += step;
        previous = now;
    }
    const long after = previous;
    session.link().write_tx_register(tx_control, 0x0000);
    session.words(24);
    result.check(moved == 0, "phase moved " + fixed(moved / 256.0, 3) + " codes over the constant words");
    result.check(session.comparison.mismatched == 0, std::to_string(session.comparison.mismatched) +
                                                        " words differ at the trained latency around the constant words");
    compare_window(session, count, "PRBS after the constant words", result);
    result.note("integral " + std::to_string(integral) + ", phase " + fixed(before / 256.0, 3) + " to " + fixed(after / 256.0, 3) +
                " codes over " + std::to_string(64 * steps) + " words");
    return result;
}

// CASE: PATTERN REQUEST AT ITS WORST ROUND TRIP (S4)
// From the request leaving rx_logic to the alignment word in its word register
double round_trip_words(const Session &session)
{
    if (session.alignment_sent_ps < 0 || session.request_seen_ps < 0 || !session.comparison.have_latency)
        throw Error("no request, no alignment word or no latency seen, so no round trip");
    return (session.alignment_sent_ps - session.request_seen_ps + session.comparison.latency_ps) / word_clock_ps;
}

Result request_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const std::string expect = settings.text("expect");
    const long count = settings.whole("words");

    // "worst": a first run at 8 words gives the fixed part, and the delay fills the budget
    long delay = 0;
    if (settings.text("request_delay_words") == "worst") {
        LinkOptions probe_options = base_options(settings);
        probe_options.request_delay_words = 8;
        Session probe(set, probe_options);
        probe.watch_alignment = true;
        probe.start(0.0, -1);
        if (!trained(probe.train()))
            throw Error("training with the request 8 words late failed");
        probe.wait_valid();
        probe.compare();
        probe.words(16);
        const double fixed_part = round_trip_words(probe) - 8.0;
        const int budget = probe.link().read_rx_register(rx_round_trip);
        delay = static_cast<long>(std::floor(budget - fixed_part + 1e-9)) + settings.whole("beyond_words");
        if (delay < 1)
            throw Error("the fixed part of the round trip alone exceeds the budget");
    } else {
        delay = settings.whole("request_delay_words");
    }

    LinkOptions options = base_options(settings);
    options.request_delay_words = static_cast<int>(delay);
    Session session(set, options);
    session.watch_alignment = true;
    session.start(0.0, -1);
    const std::uint16_t status = session.train();
    if (expect == "error_align") {
        result.check(session.link().training_error() && ((status >> 4) & 0xF) == error_align,
                     "training ended with " + status_text(status) + ", not error " + std::to_string(error_align));
        return result;
    }
    if (expect != "trained" && expect != "checker_errors")
        throw Error(settings.source + ": expect is trained, checker_errors or error_align");
    if (!trained(status)) {
        result.check(false, "training stopped, " + status_text(status));
        return result;
    }
    session.wait_valid();
    session.compare();
    const std::uint32_t errors_before = session.prbs_errors();
    compare_window(session, count, "after training", result);
    const std::uint32_t errors = session.prbs_errors() - errors_before;
    if (expect == "checker_errors") {
        result = Result{};
        result.check(errors > 0, "no PRBS checker error with the round trip past its budget");
        result.note("request " + std::to_string(delay) + " words late, " + std::to_string(errors) + " checker errors");
        return result;
    }
    result.check(errors == 0, "PRBS checker " + std::to_string(errors) + " errors after word_valid");

    const int budget = session.link().read_rx_register(rx_round_trip);
    const double round_trip = round_trip_words(session);
    result.check(round_trip <= budget && round_trip > budget - 1,
                 "round trip " + fixed(round_trip, 2) + " words, not within the last word of the budget " + std::to_string(budget));
    result.note("request " + std::to_string(delay) + " words late, round trip " + fixed(round_trip, 2) + " words against " +
                std::to_string(budget));
    return result;
}

// CASE: OFFSETS BETWEEN TRIM STEPS (S6)
Result trim_between_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const TableSet &set = sets.get(settings.text("tables"));
    const std::vector<long> lower = settings.wholes("lower_trims");
    if (lower.size() != slicer_count)
        throw Error(settings.source + ": lower_trims needs one trim a slicer");
    const Slicer &table = set.tables.slicer;
    const double level = set.tables.amplifier.transfer(0.0);
    const std::vector<double> noises = settings.numbers("noise_levels_mv");
    const std::vector<long> extra = settings.wholes("extra_steps");
    if (extra.size() != noises.size())
        throw Error(settings.source + ": extra_steps needs one count a noise level");
    for (std::size_t index = 0; index < noises.size(); ++index) {
        const double noise = noises[index];
        LinkOptions options = base_options(settings);
        options.noise_mv = noise;
        Session session(set, options);
        std::vector<double> offsets;
        for (int slicer = 0; slicer < slicer_count; ++slicer) {
            const long trim = lower[slicer];
            if (trim < 1 || trim > trim_count - 3)
                throw Error(settings.source + ": lower trims must lie in 1..29, away from the rails");
            offsets.push_back(level - 0.5 * (table.shift_mv[trim] + table.shift_mv[trim + 1]));
            session.link().set_slicer_offset(slicer, offsets.back());
        }
        session.start(0.0, -1);
        const std::string label = "noise " + fixed(noise, 1) + " mV";
        const std::uint16_t status = session.train();
        result.check(trained(status), label + ": training ended with " + status_text(status));
        const Codes codes = session.link().codes();
        std::ostringstream trims;
        for (int slicer = 0; slicer < slicer_count; ++slicer) {
            trims << " " << codes.trim[slicer];
            const long low = lower[slicer] - extra[index];
            const long high = lower[slicer] + 1 + extra[index];
            result.check(codes.trim[slicer] >= low && codes.trim[slicer] <= high,
                         label + ": slicer " + std::to_string(slicer) + " trim " + std::to_string(codes.trim[slicer]) +
                             ", not in " + std::to_string(low) + ".." + std::to_string(high));
        }
        result.note(label + ": trims" + trims.str());
    }
    return result;
}

// CASE: ZCAL FROM ITS RESET CODE (L1)
// The expected code is the strongest one the replica does not call too
// strong: the pull-up at pull-down 8, then the pull-down at that pull-up.
int expected_code(const ZcalTable &zcal, int leg, int other, const std::string &name)
{
    int highest = -1;
    for (int code = 0; code < impedance_code_count; ++code) {
        const int decision = leg == 0 ? zcal.decision[0][code][other] : zcal.decision[1][other][code];
        if (decision == 0) {
            if (highest != code - 1)
                throw Error(name + ": the replica's decisions are not monotonic in the code");
            highest = code;
        }
    }
    return highest;
}

Result zcal_case(const Settings &settings, TableSets &sets)
{
    Result result;
    const std::string name = settings.text("tables");
    const ZcalTable &zcal = sets.zcal(name);
    const int reset = static_cast<int>(settings.whole("reset_code"));
    const int zp = expected_code(zcal, 0, reset, name);
    const int zn = expected_code(zcal, 1, zp, name);

    LinkOptions options;
    Link link(zcal, nullptr, options);
    std::set<std::pair<int, int>> before_done;
    std::set<std::pair<int, int>> seen;
    bool done = false;
    for (long word = 0; word < 8000 && !link.clock_running(); ++word) {
        const std::uint16_t status = link.read_tx_register(tx_status);
        if (word > 4 && !(status & 1u))
            before_done.insert({link.zp(), link.zn()});
        done = status & 1u;
        seen.insert({link.zp(), link.zn()});
    }
    result.check(link.clock_running(), "the forwarded clock did not start within 8000 words");
    result.check(done, "zcal not done when the clock started");
    result.check(before_done.size() == 1 && *before_done.begin() == std::make_pair(reset, reset),
                 "driver codes before zcal done were not only the reset code " + std::to_string(reset));
    result.check(link.zp() == zp && link.zn() == zn, "zp " + std::to_string(link.zp()) + " zn " + std::to_string(link.zn()) +
                                                         ", expected " + std::to_string(zp) + " and " + std::to_string(zn));
    result.check(!(link.read_tx_register(tx_status) & 4u), "zcal reported a code at the rail");
    result.note(name + ": zp " + std::to_string(link.zp()) + " zn " + std::to_string(link.zn()));
    return result;
}

// SELF TEST
// Known answers for the bench's own pieces, as pass and fail lines
int self_test()
{
    int failures = 0;
    auto expect = [&](bool condition, const std::string &name) {
        std::cout << (condition ? "pass: " : "fail: ") << "logic_bench_" << name << "\n";
        if (!condition)
            ++failures;
    };
    auto refuses = [](const std::function<void()> &action) {
        try {
            action();
        } catch (const Error &) {
            return true;
        }
        return false;
    };

    // Words: PRBS7 in 16-bit words, received 5.6 word clocks later
    const Bits bits = prbs(7, 6, 16 * 200);
    std::vector<std::uint16_t> words;
    for (int word = 0; word < 200; ++word) {
        std::uint16_t value = 0;
        for (int bit = 0; bit < 16; ++bit)
            value |= static_cast<std::uint16_t>(bits[16 * word + bit] << bit);
        words.push_back(value);
    }
    auto run = [&](const std::function<std::uint16_t(int)> &received, int delay) {
        Comparison comparison;
        comparison.on = true;
        for (int word = 0; word < 200; ++word) {
            comparison.transmitted({word * word_clock_ps, words[word], true});
            const int source = word - delay;
            if (source >= 0)
                comparison.received({(word + 0.6) * word_clock_ps, received(source), true});
        }
        return comparison;
    };
    Comparison clean = run([&](int source) { return words[source]; }, 5);
    expect(clean.have_latency && std::fabs(clean.latency_ps - 5600.0) < 1e-6 && clean.mismatched == 0 &&
               clean.compared == 195,
           "latency_found");
    Comparison rotated = run([&](int source) {
        const std::uint16_t word = words[source];
        return source == 100 ? static_cast<std::uint16_t>((word << 2) | (word >> 14)) : word;
    }, 5);
    expect(rotated.mismatched == 1, "rotated_word_caught");
    Comparison dropped = run([&](int source) { return source >= 120 ? words[source + 1] : words[source]; }, 5);
    expect(dropped.mismatched == 75, "dropped_word_caught");
    Comparison flipped = run([&](int source) {
        return source == 50 ? static_cast<std::uint16_t>(words[source] ^ 0x8000) : words[source];
    }, 5);
    expect(flipped.mismatched == 1 && flipped.details.size() == 1 &&
               flipped.details.front().find("8000") != std::string::npos,
           "flipped_bit_caught");
    Comparison stuck = run([&](int) { return static_cast<std::uint16_t>(0); }, 5);
    expect(!stuck.have_latency && stuck.mismatched == stuck.compared, "no_latency_from_constant_words");

    // Longest open run, both orders, and a closed eye
    const Run later = longest_open_run({-1, 1, 1, -1, 1, 1, 1, -1});
    const Run earlier = longest_open_run({-1, 1, 1, 1, -1, 1, 1, -1});
    expect(later.first == 4 && later.length == 3, "longest_run_later");
    expect(earlier.first == 1 && earlier.length == 3, "longest_run_earlier");
    expect(longest_open_run({-0.1, 0.0, -2}).length == 0, "closed_eye");

    // Runs on the circle of 16: across 15/0, equal to a straight run, longer than one
    auto circle = [](const std::string &open) {
        std::vector<double> margins;
        for (char mark : open)
            margins.push_back(mark == '+' ? 0.5 : -0.5);
        return longest_circular_run(margins);
    };
    const Run straddle = circle("++-----------+++");
    expect(straddle.first == 13 && straddle.length == 5 && run_centre(straddle) == 15, "circular_run_straddles");
    const Run past_zero = circle("++++++---------+");
    expect(past_zero.first == 15 && past_zero.length == 7 && run_centre(past_zero) == 2, "circular_centre_past_zero");
    expect(run_centre(circle("++----++++----++")) == 7, "circular_equal_keeps_straight");
    expect(run_centre(circle("++----++++---+++")) == 15, "circular_longer_takes_joined");
    expect(run_centre(circle("+-----+++++---++")) == 8, "circular_straight_longer");
    expect(run_centre(circle("++++++++++++++++")) == 8 && circle("----------------").length == 0, "circular_whole_and_none");
    expect(refuses([&] { longest_circular_run(std::vector<double>(17, 0.5)); }), "circular_run_needs_16");

    // Middle in time: even steps give the middle offset 7 of offsets 2..12; steps of 2 below
    // weight 8 and 6 from it (in 1/256 of a period) put it at 9 from an edge at code 0 (12 + 24)
    // and at 6 from an edge at code 8 (36 + 8)
    Phases even;
    Phases uneven;
    for (int code = 0; code < code_count; ++code)
        for (int k = 0; k < 4; ++k) {
            even.data[code][k] = std::fmod(code * 3.90625 + 62.5 * k, fixed_period_ps);
            double time = 0.0;
            for (int before = 0; before < code; ++before)
                time += before % 16 < 8 ? 2.0 : 6.0;
            uneven.data[code][k] = std::fmod(time * fixed_period_ps / 256.0 + 62.5 * k, fixed_period_ps);
        }
    const Run middle_run{2, 11};
    expect(run_time_centre(middle_run, even, 0) == run_centre(middle_run) && run_time_centre(middle_run, even, 5) == 7,
           "time_centre_even_steps");
    expect(run_time_centre(middle_run, uneven, 0) == 9, "time_centre_later_for_short_steps_first");
    expect(run_time_centre(middle_run, uneven, 8) == 6, "time_centre_earlier_for_long_steps_first");
    expect(run_time_centre(Run{14, 4}, uneven, 0) == 15 && run_time_centre(Run{0, 16}, uneven, 3) == 8,
           "time_centre_across_zero_and_whole");
    expect(circular16(15 - 0) == -1 && circular16(0 - 15) == 1 && circular16(12 - 4) == 8, "circular16");

    // Skewed phases stay inside one fixed period
    TableSet set;
    set.tables.phases.data[5][2] = 240.0;
    set.tables.phases.data[6][1] = 10.0;
    const TableSet later_set = skewed(set, 31.25);
    const TableSet earlier_set = skewed(set, -31.25);
    expect(std::fabs(later_set.tables.phases.data[5][2] - 21.25) < 1e-9 &&
               std::fabs(later_set.tables.phases.data[6][1] - 41.25) < 1e-9 &&
               std::fabs(earlier_set.tables.phases.data[6][1] - 228.75) < 1e-9 &&
               std::fabs(earlier_set.tables.phases.data[5][2] - 208.75) < 1e-9 &&
               later_set.tables.phases.edge[5][2] == 0.0,
           "skew_moves_data_clocks_only");

    // Dither about the lock code across the wrap
    const CodeSpread dither = edge_dither({63, 0, 1, 0}, 0);
    expect(dither.span == 2 && std::fabs(dither.rms - std::sqrt(0.5)) < 1e-9, "dither_across_wrap");

    // Circular code difference
    expect(circular(63 - 0) == -1 && circular(0 - 63) == 1 && circular(40 - 8) == -32, "circular");

    // Zcal expected codes: the strongest code not called too strong, each leg
    ZcalTable zcal;
    for (int zp = 0; zp < impedance_code_count; ++zp)
        for (int zn = 0; zn < impedance_code_count; ++zn) {
            zcal.decision[0][zp][zn] = zp >= 10;
            zcal.decision[1][zp][zn] = zn >= 7;
        }
    expect(expected_code(zcal, 0, 8, "test") == 9 && expected_code(zcal, 1, 9, "test") == 6, "zcal_expected");
    zcal.decision[0][3][8] = 1;
    expect(refuses([&] { expected_code(zcal, 0, 8, "test"); }), "zcal_not_monotonic_refused");

    // Case files and the miss list
    auto parse = [](const std::string &text) {
        std::istringstream input(text);
        return parse_settings(input, "test", "test");
    };
    const Settings good = parse("kind = wrap  # comment\nstart_shifts_ps = 0 15.625\n");
    expect(good.text("kind") == "wrap" && good.numbers("start_shifts_ps").size() == 2, "settings_read");
    expect(refuses([&] {
               const Settings spare = parse("kind = wrap\nspare = 1\n");
               spare.text("kind");
               spare.check_all_used();
           }),
           "unknown_key_refused");
    expect(refuses([&] { parse("kind = wrap\nwords = 12x\n").whole("words"); }), "garbled_number_refused");
    expect(refuses([&] { parse("kind = wrap\nwords = 1.5\n").whole("words"); }), "fraction_refused");
    expect(refuses([&] { parse("kind wrap\n"); }), "missing_equals_refused");
    expect(refuses([&] { parse("kind = wrap\nkind = zcal\n"); }), "repeated_key_refused");
    expect(refuses([&] { parse("# nothing\n"); }), "empty_case_refused");
    expect(refuses([&] { parse("kind = wrap\n").text("tables"); }), "missing_key_refused");
    auto misses = [](const std::string &text) {
        std::istringstream input(text);
        return parse_misses(input, "test");
    };
    expect(misses("# reasons\nwrap_earlier no elastic stage yet\n").size() == 1, "misses_read");
    expect(refuses([&] { misses("wrap_earlier too short\n"); }), "short_reason_refused");
    expect(refuses([&] { misses("a one two three\na four five six\n"); }), "repeated_miss_refused");
    return failures == 0 ? 0 : 1;
}

// BENCH
const std::map<std::string, std::function<Result(const Settings &, TableSets &)>> kinds = {
    {"training", training_case},
    {"calibration_failure", calibration_failure_case},
    {"scan_centre", scan_centre_case},
    {"skew_sweep", skew_sweep_case},
    {"drift", drift_case},
    {"wrap", wrap_case},
    {"lock_restart", lock_restart_case},
    {"constant_words", constant_case},
    {"request", request_case},
    {"trim_between", trim_between_case},
    {"zcal", zcal_case},
};

const char *const usage =
    "usage: logic_bench --cases DIR --misses FILE --synthetic DIR --corners DIR [--only NAME]\n"
    "       logic_bench --self-test\n";

int run(int argc, char **argv)
{
    if (argc == 2 && std::string(argv[1]) == "--self-test")
        return self_test();
    std::string cases_directory;
    std::string misses_file;
    std::string synthetic;
    std::string corners;
    std::string only;
    for (int index = 1; index < argc; ++index) {
        const std::string flag = argv[index];
        if (index + 1 >= argc)
            throw Error(flag + " needs a value");
        const std::string value = argv[++index];
        if (flag == "--cases")
            cases_directory = value;
        else if (flag == "--misses")
            misses_file = value;
        else if (flag == "--synthetic")
            synthetic = value;
        else if (flag == "--corners")
            corners = value;
        else if (flag == "--only")
            only = value;
        else
            throw Error("unknown argument " + flag);
    }
    if (cases_directory.empty() || misses_file.empty() || synthetic.empty() || corners.empty())
        throw Error("--cases, --misses, --synthetic and --corners are required");

    const std::vector<Settings> cases = read_cases(cases_directory);
    std::ifstream misses_input(misses_file);
    if (!misses_input)
        throw Error(misses_file + ": cannot read");
    const std::map<std::string, std::string> misses = parse_misses(misses_input, misses_file);
    std::set<std::string> names;
    for (const Settings &settings : cases)
        names.insert(settings.name);
    for (const auto &[name, reason] : misses)
        if (!names.count(name))
            throw Error(misses_file + ": '" + name + "' is no case");
    if (!only.empty() && !names.count(only))
        throw Error("--only: no case '" + only + "'");

    TableSets sets(synthetic, corners);
    int failures = 0;
    int listed = 0;
    int count = 0;
    std::vector<std::string> lines;
    std::vector<std::string> extra;
    for (const Settings &settings : cases) {
        if (!only.empty() && settings.name != only)
            continue;
        const std::clock_t start = std::clock();
        Result result;
        try {
            const std::string kind = settings.text("kind");
            const auto found = kinds.find(kind);
            if (found == kinds.end())
                throw Error(settings.source + ": unknown kind '" + kind + "'");
            result = found->second(settings, sets);
            settings.check_all_used();
        } catch (const std::exception &error) {
            result.check(false, error.what());
        }
        const double seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
        ++count;
        const bool listed_miss = misses.count(settings.name) != 0;
        if (listed_miss)
            ++listed;
        if (!result.passed && !listed_miss)
            ++failures;
        for (const std::string &note : result.notes)
            std::cerr << settings.name << ": " << note << "\n";
        std::cerr << settings.name << ": " << (result.passed ? "passed" : "failed") << " in " << fixed(seconds, 1)
                  << " CPU-s" << (listed_miss ? ", a listed miss: " + misses.at(settings.name) : std::string()) << "\n";
        if (listed_miss && result.passed)
            lines.push_back("note: listed miss " + settings.name + " now passes, so it can leave " + misses_file);
        lines.push_back("case " + settings.name + " = " + (result.passed ? "1" : "0"));
        for (const auto &[name, value] : result.figures)
            extra.push_back(name + " = " + fixed(value, 3));
    }
    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << count << "\n";
    std::cout << "listed_misses = " << listed << "\n";
    for (const std::string &line : extra)
        std::cout << line << "\n";
    for (const std::string &line : lines)
        std::cout << line << "\n";
    return 0;
}

} // namespace

int main(int argc, char **argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception &error) {
        std::cerr << "logic_bench: " << error.what() << "\n" << usage;
        return 1;
    }
}
