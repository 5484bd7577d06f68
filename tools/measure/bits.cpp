#include "measure.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace measure {

// PRBS

namespace {

int prbs_tap(int order)
{
    switch (order) {
    case 7:
        return 6;
    case 9:
        return 5;
    case 11:
        return 9;
    default:
        throw Error("PRBS order " + std::to_string(order) + " is not 7, 9 or 11");
    }
}

} // namespace

std::uint32_t prbs_full_seed(int order)
{
    prbs_tap(order);
    return (1u << order) - 1u;
}

Bits prbs(int order, std::size_t count, std::uint32_t seed)
{
    const int tap = prbs_tap(order);
    const std::uint32_t mask = (1u << order) - 1u;
    if (seed == 0 || (seed & ~mask) != 0)
        throw Error("PRBS" + std::to_string(order) + " seed must lie in 1 to " +
                    std::to_string(mask));

    // Fibonacci register: the feedback bit is both the output and the new bit 0
    Bits bits;
    bits.reserve(count);
    std::uint32_t state = seed;
    for (std::size_t index = 0; index < count; ++index) {
        const std::uint32_t feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | feedback) & mask;
        bits.push_back(static_cast<std::uint8_t>(feedback));
    }
    return bits;
}

// BIT FILES

Bits parse_bits(std::istream &input, const std::string &source)
{
    Bits bits;
    std::size_t line = 1;
    char c;
    while (input.get(c)) {
        if (c == '0' || c == '1')
            bits.push_back(static_cast<std::uint8_t>(c - '0'));
        else if (c == '\n')
            ++line;
        else if (c != ' ' && c != '\t' && c != '\r')
            throw Error(source + ":" + std::to_string(line) + ": '" + std::string(1, c) +
                        "' is not a bit");
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (bits.empty())
        throw Error(source + ": no bits");
    return bits;
}

Bits read_bits(const std::string &path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    return parse_bits(input, path);
}

std::string bits_text(const Bits &bits)
{
    std::string text;
    text.reserve(bits.size() + 1);
    for (std::uint8_t bit : bits)
        text.push_back(bit ? '1' : '0');
    text.push_back('\n');
    return text;
}

// SAMPLING

Sampling sample(const Table &table, const std::string &clock, double clock_threshold, Edge edge,
                double delay, const std::vector<std::string> &data, double data_threshold,
                double start, double stop)
{
    if (data.empty())
        throw Error("no data columns");
    const std::vector<double> &time = table.time();
    const std::vector<double> &clock_values = table.column(clock);
    std::vector<const std::vector<double> *> columns;
    for (const std::string &name : data)
        columns.push_back(&table.column(name));

    Sampling result;
    for (double crossing : crossings(time, clock_values, clock_threshold, edge, start, stop)) {
        const double at = crossing + delay;
        if (at < time.front() || at > time.back()) {
            ++result.skipped;
            continue;
        }
        ++result.edges;
        for (const std::vector<double> *column : columns)
            result.bits.push_back(interpolate(time, *column, at) > data_threshold ? 1 : 0);
    }
    if (result.edges == 0)
        throw Error(table.source + ": no " + std::string(edge == Edge::rise ? "rising" : "falling") +
                    " crossing of " + clock + " with its sample inside the record");
    return result;
}

// COMPARISON

Comparison compare(const Bits &sent, const Bits &received, std::size_t skip, std::size_t window,
                   std::size_t min_bits)
{
    if (window == 0)
        throw Error("search window must be at least 1");
    if (min_bits == 0)
        throw Error("minimum bit count must be at least 1");
    if (skip >= received.size())
        throw Error("received stream has " + std::to_string(received.size()) +
                    " bits, none left after skipping " + std::to_string(skip));
    const std::size_t count = received.size() - skip;
    if (count < min_bits)
        throw Error("received stream has " + std::to_string(count) + " bits after the skip, " +
                    std::to_string(min_bits) + " were asked for");
    if (sent.size() < window)
        throw Error("sent stream has " + std::to_string(sent.size()) +
                    " bits, fewer than the search window of " + std::to_string(window));

    // Every offset is scored over the same length, so none gains by comparing fewer bits
    const std::size_t scored = std::min(count, sent.size() - (window - 1));
    auto errors = [&](std::size_t offset, std::size_t length) {
        std::size_t total = 0;
        for (std::size_t index = 0; index < length; ++index)
            total += sent[offset + index] != received[skip + index];
        return total;
    };

    Comparison result;
    std::size_t fewest = scored + 1;
    for (std::size_t offset = 0; offset < window; ++offset) {
        const std::size_t found = errors(offset, scored);
        if (found < fewest) {
            fewest = found;
            result.offset = offset;
        }
    }

    // Received bits past the end of the sent stream have nothing to be checked against
    if (count > sent.size() - result.offset)
        throw Error("received stream runs " + std::to_string(count - (sent.size() - result.offset)) +
                    " bits past the end of the sent stream at offset " +
                    std::to_string(result.offset) + "; send more bits or stop sampling earlier");
    result.bits = count;
    result.errors = errors(result.offset, result.bits);
    return result;
}

// VOTES

Votes count_votes(const Bits &data, const Bits &edge)
{
    if (data.size() != edge.size())
        throw Error("data stream has " + std::to_string(data.size()) + " bits, edge stream " +
                    std::to_string(edge.size()));

    // Edge bit n sits between data bits n - 1 and n
    Votes votes;
    for (std::size_t index = 1; index < data.size(); ++index) {
        if (data[index] == data[index - 1])
            continue;
        if (edge[index] == data[index])
            ++votes.late;
        else
            ++votes.early;
    }
    if (votes.early + votes.late == 0)
        throw Error("no transitions in the data stream, so no votes");
    votes.balance = (static_cast<double>(votes.late) - static_cast<double>(votes.early)) /
                    static_cast<double>(votes.early + votes.late);
    return votes;
}

} // namespace measure
