#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace measure {

CircularMean circular_mean(std::vector<double> values, double period)
{
    if (values.empty())
        throw Error("circular_mean: no values");
    const double anchor = values.front();
    double sum = 0.0;
    for (double &value : values) {
        value -= period * std::round((value - anchor) / period);
        sum += value;
    }
    const double mean = sum / static_cast<double>(values.size());
    double square = 0.0;
    for (double value : values)
        square += (value - mean) * (value - mean);
    return {mean, std::sqrt(square / static_cast<double>(values.size()))};
}

Phase measure_phase(const std::vector<double> &time, const std::vector<double> &signal,
                    const std::vector<double> &reference, double threshold, Edge edge,
                    double period, double start, double stop)
{
    if (!(period > 0.0))
        throw Error("period must be positive");

    const std::vector<double> signal_edges = crossings(time, signal, threshold, edge, start, stop);
    const std::vector<double> reference_edges =
        crossings(time, reference, threshold, edge, -INFINITY, stop);

    // DELAY
    std::vector<double> delays;
    for (double at : signal_edges) {
        const auto after = std::upper_bound(reference_edges.begin(), reference_edges.end(), at);
        if (after == reference_edges.begin())
            continue;
        const double delay = std::fmod(at - *(after - 1), period);
        delays.push_back(delay);
    }
    if (delays.size() < 2)
        throw Error(std::to_string(delays.size()) +
                    " signal crossings follow a reference crossing in the window, 2 are needed");

    // Unwrapped, so a phase near 0 or one period averages correctly
    const CircularMean average = circular_mean(delays, period);

    Phase phase;
    phase.edges = delays.size();
    phase.delay = average.mean - period * std::floor(average.mean / period);
    phase.spread = average.spread;

    // PERIOD AND DUTY CYCLE
    phase.period = (signal_edges.back() - signal_edges.front()) /
                       static_cast<double>(signal_edges.size() - 1);

    const std::vector<double> rises = crossings(time, signal, threshold, Edge::rise, start, stop);
    const std::vector<double> falls = crossings(time, signal, threshold, Edge::fall, start, stop);
    double high = 0.0;
    std::size_t pulses = 0;
    for (double rise : rises) {
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        if (fall == falls.end())
            break;
        high += *fall - rise;
        ++pulses;
    }
    if (pulses == 0)
        throw Error("no complete high pulse of the signal in the window");
    phase.duty_error = high / static_cast<double>(pulses) - 0.5 * period;
    return phase;
}

} // namespace measure
