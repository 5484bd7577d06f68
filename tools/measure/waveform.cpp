#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string lower(std::string text)
{
    for (char &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

} // namespace

bool read_number(const std::string &token, double &value)
{
    const char *begin = token.c_str();
    char *end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::vector<std::string> split_words(const std::string &line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

const std::vector<double> &Table::column(const std::string &name) const
{
    const std::string wanted = lower(name);
    std::size_t found = names.size();
    for (std::size_t index = 0; index < names.size(); ++index) {
        if (lower(names[index]) != wanted)
            continue;
        if (found != names.size())
            throw Error(source + ": column " + name + " appears more than once");
        found = index;
    }
    if (found == names.size()) {
        std::string known;
        for (const std::string &column : names)
            known += " " + column;
        throw Error(source + ": no column " + name + " (columns:" + known + ")");
    }
    return columns[found];
}

Table parse_table(std::istream &input, const std::string &source)
{
    Table table;
    table.source = source;
    std::string line;
    std::size_t number = 0;

    // HEADER
    while (std::getline(input, line)) {
        ++number;
        table.names = split_words(line);
        if (!table.names.empty())
            break;
    }
    if (table.names.empty())
        throw Error(source + ": empty file");
    double probe;
    if (read_number(table.names.front(), probe))
        throw Error(source + ":" + std::to_string(number) +
                    ": first line holds numbers, not column names (wrdata needs wr_vecnames)");
    if (table.names.size() < 2)
        throw Error(source + ": only one column");
    table.columns.assign(table.names.size(), {});

    // ROWS
    bool cut = false;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> tokens = split_words(line);
        if (tokens.empty())
            continue;
        // A last row without its line end was cut while written, maybe inside a number
        if (input.eof()) {
            cut = true;
            break;
        }
        if (tokens.size() != table.names.size())
            throw Error(source + ":" + std::to_string(number) + ": " +
                        std::to_string(tokens.size()) + " fields, header has " +
                        std::to_string(table.names.size()));
        for (std::size_t index = 0; index < tokens.size(); ++index) {
            double value;
            if (!read_number(tokens[index], value))
                throw Error(source + ":" + std::to_string(number) + ": cannot read '" +
                            tokens[index] + "' as a number");
            table.columns[index].push_back(value);
        }
        const std::vector<double> &time = table.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw Error(source + ":" + std::to_string(number) + ": time goes backwards");
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (cut)
        throw Error(source + ":" + std::to_string(number) +
                    ": last row has no line end, so the record was cut short");

    if (table.rows() < 2)
        throw Error(source + ": " + std::to_string(table.rows()) +
                    " data rows, a waveform needs at least 2");
    if (table.time().back() <= table.time().front())
        throw Error(source + ": time does not advance");
    return table;
}

Table read_table(const std::string &path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    return parse_table(input, path);
}

void require_span(const Table &table, double start, double stop)
{
    if (!(stop > start))
        throw Error("window stop must be later than its start");
    const double slack = 1e-6 * (table.time().back() - table.time().front());
    if (start < table.time().front() - slack || stop > table.time().back() + slack) {
        std::ostringstream message;
        message << table.source << ": window " << start << " to " << stop
                << " s lies outside the record " << table.time().front() << " to "
                << table.time().back() << " s";
        throw Error(message.str());
    }
}

double interpolate(const std::vector<double> &time, const std::vector<double> &value, double at)
{
    if (at <= time.front())
        return value.front();
    if (at >= time.back())
        return value.back();

    // Upper bound skips repeated time points, so the step below is never zero
    const std::size_t after = std::upper_bound(time.begin(), time.end(), at) - time.begin();
    const std::size_t before = after - 1;
    const double fraction = (at - time[before]) / (time[after] - time[before]);
    return value[before] + fraction * (value[after] - value[before]);
}

std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &value,
                              double threshold, Edge edge, double start, double stop)
{
    std::vector<double> found;
    for (std::size_t index = 0; index + 1 < time.size(); ++index) {
        const double first = value[index];
        const double second = value[index + 1];
        const bool rising = first < threshold && second >= threshold;
        const bool falling = first > threshold && second <= threshold;
        if (!(edge == Edge::rise ? rising : falling))
            continue;

        const double at = time[index] + (threshold - first) / (second - first) *
                                            (time[index + 1] - time[index]);
        if (at >= start && at <= stop)
            found.push_back(at);
    }
    return found;
}

} // namespace measure
