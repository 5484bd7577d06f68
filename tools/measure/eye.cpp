#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace measure {

namespace {

struct Levels {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    std::size_t ones = 0;
    std::size_t zeros = 0;

    double height() const
    {
        if (ones == 0 || zeros == 0)
            return -std::numeric_limits<double>::infinity();
        return lowest_one - highest_zero;
    }

    double margin(double threshold) const
    {
        return std::min(lowest_one - threshold, threshold - highest_zero);
    }
};

long floor_divide(long numerator, long denominator)
{
    long quotient = numerator / denominator;
    if (numerator % denominator != 0 && (numerator < 0) != (denominator < 0))
        --quotient;
    return quotient;
}

} // namespace

Eye measure_eye(const std::vector<double> &time, const std::vector<double> &value,
                const Bits &bits, double ui, double start, double stop, double threshold,
                int phases)
{
    if (!(ui > 0.0))
        throw Error("unit interval must be positive");
    if (phases < 4)
        throw Error("at least 4 phases a UI are needed");
    if (!(stop > start))
        throw Error("eye window stop must be later than its start");

    // UNIFORM GRID
    const long per_ui = phases;
    const double step = ui / static_cast<double>(per_ui);
    const long last = static_cast<long>(std::floor((stop - start) / step + 1e-9));
    if (last < 2 * per_ui)
        throw Error("eye window holds fewer than 2 UI");
    std::vector<double> grid(static_cast<std::size_t>(last) + 1);
    for (long index = 0; index <= last; ++index)
        grid[index] = interpolate(time, value, start + static_cast<double>(index) * step);

    const long most_samples = last / per_ui + 1;
    const long bit_count = static_cast<long>(bits.size());
    if (bit_count < most_samples)
        throw Error("eye window spans " + std::to_string(most_samples) + " UI but only " +
                    std::to_string(bit_count) + " sent bits were given");

    // Sample k of phase index p lies at grid point p + k * per_ui and carries sent bit offset + k
    auto levels = [&](long offset, long phase) {
        Levels found;
        const long first = std::max(floor_divide(-phase + per_ui - 1, per_ui), -offset);
        for (long k = first;; ++k) {
            const long point = phase + k * per_ui;
            const long bit = offset + k;
            if (point > last || bit >= bit_count)
                break;
            const double sample = grid[point];
            if (bits[bit]) {
                found.lowest_one = std::min(found.lowest_one, sample);
                ++found.ones;
            } else {
                found.highest_zero = std::max(found.highest_zero, sample);
                ++found.zeros;
            }
        }
        return found;
    };

    // ALIGNMENT
    double best = -std::numeric_limits<double>::infinity();
    long best_offset = -1;
    long best_phase = 0;
    for (long offset = 0; offset + most_samples <= bit_count; ++offset) {
        for (long phase = 0; phase < per_ui; ++phase) {
            const double height = levels(offset, phase).height();
            if (height > best) {
                best = height;
                best_offset = offset;
                best_phase = phase;
            }
        }
    }
    if (best_offset < 0)
        throw Error("sent bits hold no ones or no zeros in the eye window");

    // A flat top gives a run of equal heights; take its centre
    const double swing = *std::max_element(grid.begin(), grid.end()) -
                         *std::min_element(grid.begin(), grid.end());
    const double tolerance = 1e-6 * swing;
    long low = best_phase;
    long high = best_phase;
    while (low > best_phase - per_ui && levels(best_offset, low - 1).height() >= best - tolerance)
        --low;
    while (high < best_phase + per_ui && levels(best_offset, high + 1).height() >= best - tolerance)
        ++high;
    const long centre = floor_divide(low + high, 2);

    Eye eye;
    eye.height = best;
    eye.offset = best_offset - floor_divide(centre, per_ui);
    eye.phase = static_cast<double>(centre - per_ui * floor_divide(centre, per_ui)) * step;
    eye.samples = levels(best_offset, centre).ones + levels(best_offset, centre).zeros;

    // WIDTH
    const double centre_margin = levels(best_offset, centre).margin(threshold);
    if (centre_margin >= 0.0) {
        double right = static_cast<double>(centre + per_ui);
        double previous = centre_margin;
        for (long phase = centre + 1; phase <= centre + per_ui; ++phase) {
            const double margin = levels(best_offset, phase).margin(threshold);
            if (margin < 0.0) {
                right = static_cast<double>(phase - 1) + previous / (previous - margin);
                break;
            }
            previous = margin;
        }

        double left = static_cast<double>(centre - per_ui);
        previous = centre_margin;
        for (long phase = centre - 1; phase >= centre - per_ui; --phase) {
            const double margin = levels(best_offset, phase).margin(threshold);
            if (margin < 0.0) {
                left = static_cast<double>(phase + 1) - previous / (previous - margin);
                break;
            }
            previous = margin;
        }
        eye.width_ui = std::min(1.0, (right - left) / static_cast<double>(per_ui));
        const double shift = static_cast<double>(per_ui * floor_divide(centre, per_ui));
        eye.left = (left - shift) * step;
        eye.right = (right - shift) * step;
    } else {
        eye.left = eye.phase;
        eye.right = eye.phase;
    }

    // FOLDED TRACES
    for (long point = 0; point <= last; ++point) {
        const long from_left = point - centre + per_ui;
        const long trace = floor_divide(from_left, 2 * per_ui);
        const long position = from_left - trace * 2 * per_ui - per_ui;
        eye.fold.push_back({static_cast<std::size_t>(trace - floor_divide(-centre + per_ui, 2 * per_ui)),
                            static_cast<double>(position) * step, grid[point]});
    }
    return eye;
}

// MARGIN AT THE SAMPLING INSTANT

Margin sampling_margin(const Eye &eye, const std::vector<double> &instants, double ui,
                       double start)
{
    if (!(ui > 0.0))
        throw Error("unit interval must be positive");
    if (instants.empty())
        throw Error("no sampling instants");

    // Each instant is taken to the UI around the eye's centre, so its distance from the
    // centre is signed and at most half a UI
    std::vector<double> offsets;
    for (double instant : instants) {
        const double from_centre = instant - start - eye.phase;
        offsets.push_back(from_centre - ui * std::round(from_centre / ui));
    }

    const CircularMean average = circular_mean(offsets, ui);

    Margin margin;
    margin.instants = offsets.size();
    margin.offset = average.mean - ui * std::round(average.mean / ui);
    margin.spread = average.spread;

    // Twice the distance to the nearer eye edge; an instant outside the open eye has none
    const double at = eye.phase + margin.offset;
    const double nearer = std::min(at - eye.left, eye.right - at);
    margin.margin_ui = eye.width_ui > 0.0 ? std::clamp(2.0 * nearer / ui, 0.0, 1.0) : 0.0;
    return margin;
}

} // namespace measure
