#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace measure {

namespace {

const char *usage =
    "usage: measure COMMAND [--option value ...]\n"
    "\n"
    "Times and voltages are in seconds and volts and take SPICE suffixes (62.5p, 1.2n, 350m).\n"
    "Waveforms are ngspice wrdata files written with wr_singlescale and wr_vecnames,\n"
    "columns are named as in their header (v(outp), i(vdd)), and bit files hold one\n"
    "character 0 or 1 a bit. Figures are printed as 'name = value'.\n"
    "\n"
    "  prbs --order 7|9|11 --bits N [--seed S] [--out FILE]\n"
    "      PRBS bits (x^7+x^6+1, x^9+x^5+1, x^11+x^9+1), seed 1 to 2^order-1, all ones by default.\n"
    "      Without --out the bits go to standard output. Prints written_bits.\n"
    "  sample --file F --clock COL --threshold V --data COL[,COL...] [--edge rise|fall]\n"
    "         [--delay S] [--data-threshold V] [--start S] [--stop S] [--out FILE]\n"
    "      Samples the data columns at each clock crossing plus the delay, one bit a column\n"
    "      in the order given for every edge. Prints sampled_edges, sampled_bits, skipped_edges.\n"
    "  compare --sent FILE --received FILE [--skip N] [--window N] [--min-bits N]\n"
    "      Skips N received bits (0), aligns the rest to the sent stream at the offset in\n"
    "      0 to window-1 (128) with the fewest errors, then counts errors over every bit\n"
    "      that overlaps. Fails below min-bits (127). Prints prbs_errors, prbs_bits, prbs_offset.\n"
    "  eye --file F --pos COL [--neg COL] --ui S --start S --stop S --bits FILE\n"
    "      [--threshold V] [--phases N] [--fold FILE] [--prefix NAME]\n"
    "      Eye of pos - neg (or pos against the threshold, then required) aligned to the sent\n"
    "      bits. Threshold 0 by default, 64 phases a UI. Prints PREFIX_mv, PREFIX_ui,\n"
    "      PREFIX_phase_ps (after --start), PREFIX_offset_bits and PREFIX_samples, where\n"
    "      PREFIX is eye unless given. --fold writes time_ps value_mv traces 2 UI long.\n"
    "  energy --file F --current COL[,COL...] --vdd V|COL[,V|COL...] --start S --stop S --bits N\n"
    "      Energy drawn from each supply (positive while the source delivers) over the window,\n"
    "      per bit. --vdd gives each current its own supply voltage, a number or a voltage column,\n"
    "      in the same order. Prints energy_pj_per_bit and energy_pj_per_bit_COLUMN for each column.\n"
    "  margin --file F --pos COL [--neg COL] --ui S --start S --stop S --bits FILE\n"
    "         --clock COL[,COL...] --clock-threshold V [--edge rise|fall] [--decision S]\n"
    "         [--threshold V] [--phases N] [--prefix NAME]\n"
    "      Sampling margin at each clock's instant (its crossings plus the decision time):\n"
    "      twice the distance from the mean instant to the nearer edge of the eye at the\n"
    "      threshold, in UI. Prints PREFIX_ui (the worst clock), PREFIX_eye_ui, and for each\n"
    "      clock PREFIX_ui_COLUMN and PREFIX_offset_ps_COLUMN (instant minus eye centre,\n"
    "      positive when late), where PREFIX is margin unless given.\n"
    "  table --file F --columns NAME[,NAME...] [--rows N]\n"
    "      Checks a '# name ...' table of numbers for the link model. Prints table_rows.\n"
    "  figures --file F --names NAME[,NAME...]\n"
    "      Checks a file of 'name = value' lines and prints the named figures.\n"
    "  phase --file F --signal COL --reference COL --threshold V --period S [--edge rise|fall]\n"
    "        [--start S] [--stop S] [--prefix NAME]\n"
    "      Delay of the signal's crossings after the reference's, modulo the period. Prints\n"
    "      PREFIX_delay_ps, PREFIX_spread_ps (rms), PREFIX_duty_error_ps (high time minus half\n"
    "      the period), PREFIX_period_ps and PREFIX_edges, where PREFIX is phase unless given.\n"
    "  votes --data FILE --edge FILE\n"
    "      Bang-bang votes, edge bit n taken between data bits n-1 and n. Prints votes_early,\n"
    "      votes_late and vote_balance = (late - early) / (late + early).\n"
    "  help\n";

struct Usage : Error {
    using Error::Error;
};

// OPTIONS

class Options {
public:
    Options(const std::vector<std::string> &args, const std::set<std::string> &known)
    {
        for (std::size_t index = 1; index < args.size(); ++index) {
            const std::string &word = args[index];
            if (word.rfind("--", 0) != 0)
                throw Usage("unexpected argument '" + word + "'");
            const std::string name = word.substr(2);
            if (known.count(name) == 0)
                throw Usage("unknown option " + word);
            if (index + 1 >= args.size())
                throw Usage(word + " needs a value");
            if (!values_.emplace(name, args[++index]).second)
                throw Usage(word + " given twice");
        }
    }

    bool has(const std::string &name) const { return values_.count(name) != 0; }

    const std::string &text(const std::string &name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw Usage("--" + name + " is required");
        if (found->second.empty())
            throw Usage("--" + name + " is empty");
        return found->second;
    }

    double number(const std::string &name) const { return parse_number(name, text(name)); }

    double number(const std::string &name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::size_t count(const std::string &name) const { return parse_count(name, text(name)); }

    std::size_t count(const std::string &name, std::size_t fallback) const
    {
        return has(name) ? count(name) : fallback;
    }

    Edge edge() const
    {
        if (!has("edge"))
            return Edge::rise;
        const std::string &word = text("edge");
        if (word == "rise")
            return Edge::rise;
        if (word == "fall")
            return Edge::fall;
        throw Usage("--edge must be rise or fall, not '" + word + "'");
    }

    std::vector<std::string> list(const std::string &name) const
    {
        std::vector<std::string> items;
        std::string item;
        for (char c : text(name) + ",") {
            if (c != ',') {
                item.push_back(c);
                continue;
            }
            if (item.empty())
                throw Usage("--" + name + " has an empty column name");
            items.push_back(item);
            item.clear();
        }
        return items;
    }

    static double parse_number(const std::string &name, const std::string &word)
    {
        const char *begin = word.c_str();
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || errno == ERANGE)
            throw Usage("--" + name + " takes a number, not '" + word + "'");

        std::string suffix(end);
        for (char &c : suffix)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        static const std::map<std::string, double> scales = {
            {"", 1.0},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
            {"m", 1e-3},   {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
        const auto scale = scales.find(suffix);
        if (scale == scales.end())
            throw Usage("--" + name + " takes a number, not '" + word + "'");
        value *= scale->second;
        if (!std::isfinite(value))
            throw Usage("--" + name + " takes a finite number, not '" + word + "'");
        return value;
    }

private:
    static std::size_t parse_count(const std::string &name, const std::string &word)
    {
        if (word.size() > 12 || word.find_first_not_of("0123456789") != std::string::npos)
            throw Usage("--" + name + " takes a whole number, not '" + word + "'");
        return static_cast<std::size_t>(std::stoull(word));
    }

    std::map<std::string, std::string> values_;
};

// OUTPUT

std::string format(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void figure(std::ostream &out, const std::string &name, double value)
{
    out << name << " = " << format(value) << "\n";
}

void figure(std::ostream &out, const std::string &name, std::size_t value)
{
    out << name << " = " << value << "\n";
}

// The file appears whole or not at all, so a failed run never leaves a truncated one behind
void write_file(const std::string &path, const std::string &text)
{
    const std::string partial = path + ".partial";
    {
        std::ofstream output(partial, std::ios::binary | std::ios::trunc);
        if (!output)
            throw Error("cannot write " + partial);
        output << text;
        output.close();
        if (!output)
            throw Error("cannot write " + partial);
    }
    if (std::rename(partial.c_str(), path.c_str()) != 0) {
        std::remove(partial.c_str());
        throw Error("cannot rename " + partial + " to " + path);
    }
}

std::string sanitise(const std::string &name)
{
    std::string clean;
    for (char c : name) {
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_')
            clean.push_back(c);
        else if (!clean.empty() && clean.back() != '_')
            clean.push_back('_');
    }
    while (!clean.empty() && clean.back() == '_')
        clean.pop_back();
    return clean;
}

std::string prefix(const Options &options, const std::string &fallback)
{
    if (!options.has("prefix"))
        return fallback;
    const std::string &word = options.text("prefix");
    if (sanitise(word) != word)
        throw Usage("--prefix takes letters, digits and single underscores, not '" + word + "'");
    return word;
}

// COMMANDS

void command_prbs(const Options &options, std::ostream &out)
{
    const std::size_t order = options.count("order");
    if (order != 7 && order != 9 && order != 11)
        throw Usage("--order must be 7, 9 or 11");
    const std::size_t count = options.count("bits");
    if (count == 0)
        throw Usage("--bits must be at least 1");
    const int width = static_cast<int>(order);
    std::size_t seed = options.count("seed", prbs_full_seed(width));
    if (seed == 0 || seed > prbs_full_seed(width))
        throw Usage("--seed must lie in 1 to " + std::to_string(prbs_full_seed(width)));

    const std::string text = bits_text(prbs(width, count, static_cast<std::uint32_t>(seed)));
    if (!options.has("out")) {
        out << text;
        return;
    }
    write_file(options.text("out"), text);
    figure(out, "written_bits", count);
}

void command_sample(const Options &options, std::ostream &out)
{
    const Table table = read_table(options.text("file"));
    const double threshold = options.number("threshold");
    const double start = options.number("start", table.time().front());
    const double stop = options.number("stop", table.time().back());
    if (!(stop > start))
        throw Usage("--stop must be later than --start");

    const Sampling result = sample(table, options.text("clock"), threshold, options.edge(),
                                   options.number("delay", 0.0), options.list("data"),
                                   options.number("data-threshold", threshold), start, stop);
    if (!options.has("out")) {
        out << bits_text(result.bits);
        return;
    }
    write_file(options.text("out"), bits_text(result.bits));
    figure(out, "sampled_edges", result.edges);
    figure(out, "sampled_bits", result.bits.size());
    figure(out, "skipped_edges", result.skipped);
}

void command_compare(const Options &options, std::ostream &out)
{
    const Bits sent = read_bits(options.text("sent"));
    const Bits received = read_bits(options.text("received"));
    const Comparison result = compare(sent, received, options.count("skip", 0),
                                      options.count("window", 128),
                                      options.count("min-bits", 127));
    figure(out, "prbs_errors", result.errors);
    figure(out, "prbs_bits", result.bits);
    figure(out, "prbs_offset", result.offset);
}

// Eye of --pos less --neg (or --pos against --threshold), shared by eye and margin
Eye eye_from_options(const Options &options, const Table &table, double ui, double start, double stop)
{
    std::vector<double> value = table.column(options.text("pos"));
    if (options.has("neg")) {
        const std::vector<double> &negative = table.column(options.text("neg"));
        for (std::size_t index = 0; index < value.size(); ++index)
            value[index] -= negative[index];
    } else if (!options.has("threshold")) {
        throw Usage("--threshold is required for a single-ended eye");
    }

    const std::size_t phases = options.count("phases", 64);
    if (phases < 4 || phases > 4096)
        throw Usage("--phases must lie in 4 to 4096");
    return measure_eye(table.time(), value, read_bits(options.text("bits")), ui, start, stop,
                       options.number("threshold", 0.0), static_cast<int>(phases));
}

void command_eye(const Options &options, std::ostream &out)
{
    const Table table = read_table(options.text("file"));
    const std::string name = prefix(options, "eye");
    const double start = options.number("start");
    const double stop = options.number("stop");
    require_span(table, start, stop);

    const Eye eye = eye_from_options(options, table, options.number("ui"), start, stop);

    if (options.has("fold")) {
        std::string text = "# time_ps value_mv\n";
        for (std::size_t index = 0; index < eye.fold.size(); ++index) {
            if (index > 0 && eye.fold[index].trace != eye.fold[index - 1].trace)
                text += "\n";
            text += format(eye.fold[index].time * 1e12) + " " +
                    format(eye.fold[index].value * 1e3) + "\n";
        }
        write_file(options.text("fold"), text);
    }

    figure(out, name + "_mv", eye.height * 1e3);
    figure(out, name + "_ui", eye.width_ui);
    figure(out, name + "_phase_ps", eye.phase * 1e12);
    out << name << "_offset_bits = " << eye.offset << "\n";
    figure(out, name + "_samples", eye.samples);
}

void command_energy(const Options &options, std::ostream &out)
{
    const Table table = read_table(options.text("file"));
    const std::vector<std::string> columns = options.list("current");
    const std::vector<std::string> supplies = options.list("vdd");
    if (supplies.size() != columns.size())
        throw Usage("--vdd gives " + std::to_string(supplies.size()) + " voltages for " +
                    std::to_string(columns.size()) + " currents; give one for each");
    const double start = options.number("start");
    const double stop = options.number("stop");
    const std::size_t bits = options.count("bits");
    if (bits == 0)
        throw Usage("--bits must be at least 1");
    require_span(table, start, stop);

    std::set<std::string> names;
    std::vector<std::pair<std::string, double>> parts;
    double total = 0.0;
    for (std::size_t index = 0; index < columns.size(); ++index) {
        const std::string &column = columns[index];
        const std::string name = sanitise(column);
        if (name.empty() || !names.insert(name).second)
            throw Usage("column " + column + " gives an empty or repeated figure name");
        std::vector<double> voltage;
        double level;
        if (std::isdigit(static_cast<unsigned char>(supplies[index].front())) ||
            supplies[index].front() == '.') {
            level = Options::parse_number("vdd", supplies[index]);
            if (!(level > 0.0))
                throw Usage("--vdd voltages must be positive, not '" + supplies[index] + "'");
            voltage.assign(table.rows(), level);
        } else {
            voltage = table.column(supplies[index]);
        }
        const double energy =
            supply_energy(table.time(), table.column(column), voltage, start, stop) /
            static_cast<double>(bits);
        parts.emplace_back(name, energy);
        total += energy;
    }

    figure(out, "energy_pj_per_bit", total * 1e12);
    for (const auto &part : parts)
        figure(out, "energy_pj_per_bit_" + part.first, part.second * 1e12);
}

void command_margin(const Options &options, std::ostream &out)
{
    const Table table = read_table(options.text("file"));
    const std::string name = prefix(options, "margin");
    const double start = options.number("start");
    const double stop = options.number("stop");
    const double ui = options.number("ui");
    require_span(table, start, stop);

    const Eye eye = eye_from_options(options, table, ui, start, stop);

    // EACH CLOCK'S INSTANTS
    const double clock_threshold = options.number("clock-threshold");
    const double decision = options.number("decision", 0.0);
    std::set<std::string> names;
    std::vector<std::pair<std::string, Margin>> found;
    for (const std::string &clock : options.list("clock")) {
        const std::string label = sanitise(clock);
        if (label.empty() || !names.insert(label).second)
            throw Usage("clock " + clock + " gives an empty or repeated figure name");
        std::vector<double> instants =
            crossings(table.time(), table.column(clock), clock_threshold, options.edge(), start, stop);
        if (instants.empty())
            throw Error(table.source + ": no crossing of " + clock + " at " +
                        format(clock_threshold) + " V in the window");
        for (double &instant : instants)
            instant += decision;
        found.emplace_back(label, sampling_margin(eye, instants, ui, start));
    }

    double worst = found.front().second.margin_ui;
    for (const auto &entry : found)
        worst = std::min(worst, entry.second.margin_ui);
    figure(out, name + "_ui", worst);
    figure(out, name + "_eye_ui", eye.width_ui);
    for (const auto &entry : found) {
        figure(out, name + "_ui_" + entry.first, entry.second.margin_ui);
        figure(out, name + "_offset_ps_" + entry.first, entry.second.offset * 1e12);
    }
}

void command_table(const Options &options, std::ostream &out)
{
    const DataTable table = read_data_table(options.text("file"), options.list("columns"));
    if (options.has("rows") && table.rows.size() != options.count("rows"))
        throw Error(table.source + ": " + std::to_string(table.rows.size()) + " rows, " +
                    std::to_string(options.count("rows")) + " expected");
    figure(out, "table_rows", table.rows.size());
}

void command_figures(const Options &options, std::ostream &out)
{
    const std::string path = options.text("file");
    const auto figures = read_figures(path);
    for (const std::string &wanted : options.list("names")) {
        const auto entry = std::find_if(figures.begin(), figures.end(),
                                        [&wanted](const auto &item) { return item.first == wanted; });
        if (entry == figures.end())
            throw Error(path + ": no figure " + wanted);
        figure(out, wanted, entry->second);
    }
}

void command_phase(const Options &options, std::ostream &out)
{
    const Table table = read_table(options.text("file"));
    const std::string name = prefix(options, "phase");
    const double start = options.number("start", table.time().front());
    const double stop = options.number("stop", table.time().back());
    if (!(stop > start))
        throw Usage("--stop must be later than --start");

    const Phase phase = measure_phase(table.time(), table.column(options.text("signal")),
                                      table.column(options.text("reference")),
                                      options.number("threshold"), options.edge(),
                                      options.number("period"), start, stop);
    figure(out, name + "_delay_ps", phase.delay * 1e12);
    figure(out, name + "_spread_ps", phase.spread * 1e12);
    figure(out, name + "_duty_error_ps", phase.duty_error * 1e12);
    figure(out, name + "_period_ps", phase.period * 1e12);
    figure(out, name + "_edges", phase.edges);
}

void command_votes(const Options &options, std::ostream &out)
{
    const Votes votes = count_votes(read_bits(options.text("data")), read_bits(options.text("edge")));
    figure(out, "votes_early", votes.early);
    figure(out, "votes_late", votes.late);
    figure(out, "vote_balance", votes.balance);
}

struct Command {
    void (*function)(const Options &, std::ostream &);
    std::set<std::string> options;
};

const std::map<std::string, Command> commands = {
    {"prbs", {command_prbs, {"order", "bits", "seed", "out"}}},
    {"sample",
     {command_sample,
      {"file", "clock", "threshold", "edge", "delay", "data", "data-threshold", "start", "stop",
       "out"}}},
    {"compare", {command_compare, {"sent", "received", "skip", "window", "min-bits"}}},
    {"eye",
     {command_eye,
      {"file", "pos", "neg", "ui", "start", "stop", "bits", "threshold", "phases", "fold",
       "prefix"}}},
    {"energy", {command_energy, {"file", "current", "vdd", "start", "stop", "bits"}}},
    {"phase",
     {command_phase,
      {"file", "signal", "reference", "threshold", "edge", "period", "start", "stop", "prefix"}}},
    {"votes", {command_votes, {"data", "edge"}}},
    {"margin",
     {command_margin,
      {"file", "pos", "neg", "ui", "start", "stop", "bits", "threshold", "phases", "clock",
       "clock-threshold", "edge", "decision", "prefix"}}},
    {"table", {command_table, {"file", "columns", "rows"}}},
    {"figures", {command_figures, {"file", "names"}}},
};

} // namespace

int run(const std::vector<std::string> &args, std::ostream &out, std::ostream &err)
{
    if (args.empty()) {
        err << usage;
        return 2;
    }
    const std::string &name = args.front();
    if (name == "help" || name == "--help" || name == "-h") {
        out << usage;
        return 0;
    }
    const auto command = commands.find(name);
    if (command == commands.end()) {
        err << "measure: unknown command '" << name << "'\n" << usage;
        return 2;
    }

    // Figures are held back until the command succeeds, so a failure prints none
    std::ostringstream figures;
    try {
        const Options options(args, command->second.options);
        command->second.function(options, figures);
    } catch (const Usage &error) {
        err << "measure " << name << ": " << error.what() << "\n";
        return 2;
    } catch (const std::exception &error) {
        err << "measure " << name << ": " << error.what() << "\n";
        return 1;
    }
    out << figures.str();
    return 0;
}

} // namespace measure
