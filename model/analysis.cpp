#include "model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <utility>

namespace model {

namespace {

constexpr double scan_step_ps = 0.05;

std::vector<double> instants(const Wave &wave, const Sampling &sampling, double guard_ps)
{
    if (!(sampling.stop_ps > sampling.start_ps))
        throw Error("sampling window stop must be later than its start");
    if (sampling.start_ps - guard_ps < 0 || sampling.stop_ps + guard_ps > wave.stop_ps())
        throw Error("sampling window " + std::to_string(sampling.start_ps) + ".." +
                    std::to_string(sampling.stop_ps) + " ps with " + std::to_string(guard_ps) +
                    " ps each side is outside the wave's 0.." + std::to_string(wave.stop_ps()) + " ps");
    std::vector<double> times;
    const double first = std::ceil((sampling.start_ps - sampling.instant_ps) / sampling.period_ps);
    for (double m = first;; m += 1.0) {
        const double time = sampling.instant_ps + m * sampling.period_ps;
        if (time > sampling.stop_ps)
            break;
        times.push_back(time);
    }
    if (times.size() < 2)
        throw Error("sampling window holds fewer than 2 samples");
    return times;
}

// Sign of the bit each sample should decide: +1 for a one, -1 for a zero, 0 outside the pattern
std::vector<int> expected(const Bits &bits, const std::vector<double> &times, long lag)
{
    std::vector<int> signs;
    for (double time : times) {
        const long index = std::lround(time / unit_interval_ps) - lag;
        if (index < 0 || index >= static_cast<long>(bits.size()))
            signs.push_back(0);
        else
            signs.push_back(bits[index] ? 1 : -1);
    }
    return signs;
}

double worst_vertical(const Wave &wave, const std::vector<double> &times, const std::vector<int> &signs,
                      double threshold, double offset)
{
    double worst = std::numeric_limits<double>::infinity();
    for (std::size_t index = 0; index < times.size(); ++index)
        worst = std::min(worst, signs[index] * (wave.at(times[index] + offset) - threshold));
    return worst;
}

// Distance from offset 0 to where value(offset) first falls to 0 or below, walking by step in direction
template <typename Function>
double first_failure(Function value, double direction, double limit, double step)
{
    double previous = value(0.0);
    for (double distance = step; distance <= limit + 1e-9; distance += step) {
        const double current = value(direction * distance);
        if (current <= 0.0)
            return distance - step + step * previous / (previous - current);
        previous = current;
    }
    return limit;
}

} // namespace

// BIT ALIGNMENT
long best_lag(const Wave &wave, const Bits &bits, const Sampling &sampling, long most_lag)
{
    const std::vector<double> times = instants(wave, sampling, 0.0);
    long best = -1;
    double best_margin = -std::numeric_limits<double>::infinity();
    for (long lag = 0; lag <= most_lag; ++lag) {
        const std::vector<int> signs = expected(bits, times, lag);
        if (std::find(signs.begin(), signs.end(), 0) != signs.end())
            continue;
        const double margin = worst_vertical(wave, times, signs, sampling.threshold_mv, 0.0);
        if (margin > best_margin) {
            best_margin = margin;
            best = lag;
        }
    }
    if (best < 0)
        throw Error("no bit lag up to " + std::to_string(most_lag) + " keeps the samples inside the pattern");
    return best;
}

// SAMPLING MARGIN AT THE INSTANT
// Twice the distance from the actual instant to the nearer eye edge at the
// slicer threshold, so a late instant shrinks the margin even in a wide eye.
Margin clean_margin(const Wave &wave, const Bits &bits, const Sampling &sampling, long most_lag)
{
    Margin margin;
    margin.lag_bits = best_lag(wave, bits, sampling, most_lag);
    const std::vector<double> times = instants(wave, sampling, unit_interval_ps);
    const std::vector<int> signs = expected(bits, times, margin.lag_bits);
    if (std::find(signs.begin(), signs.end(), 0) != signs.end())
        throw Error("sampling window reaches outside the pattern");
    auto vertical = [&](double offset) {
        return worst_vertical(wave, times, signs, sampling.threshold_mv, offset);
    };

    margin.vertical_mv = vertical(0.0);
    margin.open = margin.vertical_mv > 0.0;
    if (margin.open) {
        margin.right_ps = first_failure(vertical, 1.0, unit_interval_ps, scan_step_ps);
        margin.left_ps = first_failure(vertical, -1.0, unit_interval_ps, scan_step_ps);
        margin.margin_ui = 2.0 * std::min(margin.left_ps, margin.right_ps) / unit_interval_ps;
        return margin;
    }

    // Closed at the instant: minus twice the distance to the nearest open instant
    auto closed = [&](double offset) { return -vertical(offset); };
    const double right = first_failure(closed, 1.0, unit_interval_ps, scan_step_ps);
    const double left = first_failure(closed, -1.0, unit_interval_ps, scan_step_ps);
    margin.right_ps = -right;
    margin.left_ps = -left;
    margin.margin_ui = -2.0 * std::min(left, right) / unit_interval_ps;
    return margin;
}

// Q FROM THE BIT ERROR RATE
double rate_from_q(double q)
{
    return 0.5 * std::erfc(q / std::sqrt(2.0));
}

double q_from_rate(double rate)
{
    if (!(rate > 0.0 && rate < 0.5))
        throw Error("error rate must lie between 0 and 0.5");
    double low = 0.0;
    double high = 40.0;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        if (rate_from_q(middle) > rate)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// STATISTICAL EYE
// Each sample's error probability is Q(distance from threshold / noise);
// their mean against the instant is convolved with the Gaussian jitter and
// summed over the dither's shifts, which are both linear in the mean.
Bathtub statistical_margin(const Wave &wave, const Bits &bits, const Sampling &sampling, long lag,
                           double noise_mv, double jitter_ps, const std::vector<Dither> &dither,
                           double target_rate, double span_ps, double step_ps)
{
    if (noise_mv < 0 || jitter_ps < 0)
        throw Error("noise and jitter must not be negative");
    if (!(step_ps > 0) || !(span_ps > 0))
        throw Error("bathtub span and step must be positive");
    if (!(target_rate > 0 && target_rate < 0.5))
        throw Error("target error rate must lie between 0 and 0.5");
    double total = 0.0;
    double reach = 0.0;
    for (const Dither &shift : dither) {
        if (shift.probability < 0)
            throw Error("dither probability is negative");
        total += shift.probability;
        reach = std::max(reach, std::fabs(shift.shift_ps));
    }
    if (dither.empty() || std::fabs(total - 1.0) > 1e-6)
        throw Error("dither probabilities must sum to 1");

    // MEAN ERROR PROBABILITY AGAINST THE INSTANT
    const double kernel_reach = 8.0 * jitter_ps;
    const long kernel_points = jitter_ps > 0 ? static_cast<long>(std::ceil(kernel_reach / step_ps)) : 0;
    const long points = static_cast<long>(std::ceil((span_ps + reach) / step_ps)) + kernel_points + 2;
    const double guard = static_cast<double>(points) * step_ps;
    const std::vector<double> times = instants(wave, sampling, guard);
    const std::vector<int> signs = expected(bits, times, lag);
    if (std::find(signs.begin(), signs.end(), 0) != signs.end())
        throw Error("sampling window reaches outside the pattern");

    std::vector<double> mean(static_cast<std::size_t>(2 * points + 1), 0.0);
    for (std::size_t sample = 0; sample < times.size(); ++sample) {
        for (long index = -points; index <= points; ++index) {
            const double distance =
                signs[sample] * (wave.at(times[sample] + index * step_ps) - sampling.threshold_mv);
            double probability = 0.0;
            if (noise_mv > 0)
                probability = distance > 12.0 * noise_mv ? 0.0 : rate_from_q(distance / noise_mv);
            else
                probability = distance > 0 ? 0.0 : (distance < 0 ? 1.0 : 0.5);
            mean[index + points] += probability;
        }
    }
    for (double &value : mean)
        value /= static_cast<double>(times.size());

    auto mean_at = [&](double offset) {
        const double position = offset / step_ps + static_cast<double>(points);
        const long below = static_cast<long>(std::floor(position));
        if (below < 0 || below + 1 >= static_cast<long>(mean.size()))
            throw Error("bathtub reaches outside its record");
        const double fraction = position - static_cast<double>(below);
        return mean[below] + fraction * (mean[below + 1] - mean[below]);
    };

    // JITTER KERNEL
    std::vector<double> weights;
    std::vector<double> offsets;
    if (kernel_points == 0) {
        weights.push_back(1.0);
        offsets.push_back(0.0);
    } else {
        double sum = 0.0;
        for (long index = -kernel_points; index <= kernel_points; ++index) {
            const double offset = index * step_ps;
            const double weight = std::exp(-0.5 * offset * offset / (jitter_ps * jitter_ps));
            weights.push_back(weight);
            offsets.push_back(offset);
            sum += weight;
        }
        for (double &weight : weights)
            weight /= sum;
    }

    // BATHTUB
    Bathtub bathtub;
    const long half = static_cast<long>(std::floor(span_ps / step_ps));
    for (long index = -half; index <= half; ++index) {
        const double offset = index * step_ps;
        double rate = 0.0;
        for (const Dither &shift : dither)
            for (std::size_t point = 0; point < weights.size(); ++point)
                rate += shift.probability * weights[point] * mean_at(offset + shift.shift_ps + offsets[point]);
        bathtub.offset_ps.push_back(offset);
        bathtub.error_rate.push_back(rate);
    }

    // MARGIN AT THE TARGET RATE
    // Distances are interpolated on the logarithm of the rate.
    const double floor_rate = 1e-300;
    auto excess = [&](long index) {
        return std::log10(target_rate) - std::log10(std::max(bathtub.error_rate[index + half], floor_rate));
    };
    auto walk = [&](long direction, bool want_open) {
        double previous = want_open ? excess(0) : -excess(0);
        for (long step = 1; step <= half; ++step) {
            const double current = want_open ? excess(direction * step) : -excess(direction * step);
            if (current <= 0.0)
                return (static_cast<double>(step - 1) + previous / (previous - current)) * step_ps;
            previous = current;
        }
        return static_cast<double>(half) * step_ps;
    };
    bathtub.rate_at_instant = bathtub.error_rate[half];
    bathtub.open = excess(0) > 0;
    if (bathtub.open) {
        bathtub.right_ps = walk(1, true);
        bathtub.left_ps = walk(-1, true);
        bathtub.margin_ui = 2.0 * std::min(bathtub.left_ps, bathtub.right_ps) / unit_interval_ps;
    } else {
        bathtub.right_ps = -walk(1, false);
        bathtub.left_ps = -walk(-1, false);
        bathtub.margin_ui = 2.0 * std::max(bathtub.left_ps, bathtub.right_ps) / unit_interval_ps;
    }
    return bathtub;
}

// PEAK DISTORTION
// The worst one has every other bit that pulls it down set; the worst zero
// every bit that lifts it. Each neighbour is an independent stream.
WorstLevels peak_distortion(const Responses &responses, double time_ps)
{
    if (responses.data.empty() || responses.data.size() != responses.neighbour1.size() ||
        responses.data.size() != responses.neighbour2.size())
        throw Error("peak distortion needs three responses of equal length");
    const double span = responses.step_ps * static_cast<double>(responses.data.size() - 1);
    auto at = [&](const std::vector<double> &values, double time) {
        const double position = (time - responses.start_ps) / responses.step_ps;
        if (position < 0 || position > static_cast<double>(values.size() - 1))
            return 0.0;
        const std::size_t below = std::min(static_cast<std::size_t>(position), values.size() - 2);
        const double fraction = position - static_cast<double>(below);
        return values[below] + fraction * (values[below + 1] - values[below]);
    };

    WorstLevels levels;
    levels.one = at(responses.data, time_ps);
    const long before = static_cast<long>(std::ceil((time_ps - responses.start_ps) / unit_interval_ps)) + 1;
    const long after = static_cast<long>(std::ceil((responses.start_ps + span - time_ps) / unit_interval_ps)) + 1;
    for (long bit = -after; bit <= before; ++bit) {
        const double time = time_ps - static_cast<double>(bit) * unit_interval_ps;
        if (bit != 0) {
            const double data = at(responses.data, time);
            levels.one += std::min(0.0, data);
            levels.zero += std::max(0.0, data);
        }
        for (const std::vector<double> *neighbour : {&responses.neighbour1, &responses.neighbour2}) {
            const double value = at(*neighbour, time);
            levels.one += std::min(0.0, value);
            levels.zero += std::max(0.0, value);
        }
    }
    return levels;
}

// Worst-case patterns by peak distortion: the signs of the pulse responses
// through the pole pick each bit, and the patterns then run through the whole
// amplifier, whose limiting comes ahead of its pole.
WorstEye worst_eye(const Pulse &pulse, const Amplifier &amplifier)
{
    Responses responses;
    responses.start_ps = pulse.start_ps + amplifier.delay_ps;
    responses.step_ps = grid_ps;
    auto filter = [&](const std::vector<double> &values) {
        std::vector<double> filtered(values.size());
        double state = 0.0;
        double previous = 0.0;
        for (std::size_t index = 0; index < values.size(); ++index) {
            state = amplifier.pole_step(state, previous, values[index]);
            previous = values[index];
            filtered[index] = state;
        }
        return filtered;
    };
    responses.data = filter(pulse.data);
    responses.neighbour1 = filter(pulse.neighbour1);
    responses.neighbour2 = filter(pulse.neighbour2);
    auto at = [&](const std::vector<double> &values, double time) {
        const double position = (time - responses.start_ps) / responses.step_ps;
        if (position < 0 || position > static_cast<double>(values.size() - 1))
            return 0.0;
        return values[static_cast<std::size_t>(std::lround(position))];
    };

    // Cursor bit in the middle of a pattern that covers the whole response
    const double span = grid_ps * static_cast<double>(pulse.data.size()) + amplifier.delay_ps;
    const long reach = static_cast<long>(std::ceil((span + std::fabs(pulse.start_ps)) / unit_interval_ps)) + 2;
    const long cursor = reach;
    const std::size_t length = static_cast<std::size_t>(2 * reach + 1);

    const std::size_t peak = static_cast<std::size_t>(
        std::max_element(responses.data.begin(), responses.data.end()) - responses.data.begin());
    const double peak_time = responses.start_ps + static_cast<double>(peak) * grid_ps;
    WorstEye eye;
    eye.height_mv = -std::numeric_limits<double>::infinity();
    for (double time = peak_time - 0.5 * unit_interval_ps; time <= peak_time + 0.5 * unit_interval_ps; time += 1.0) {
        Bits one(length, 0), zero(length, 0);
        Bits one1(length, 0), zero1(length, 0), one2(length, 0), zero2(length, 0);
        for (std::size_t bit = 0; bit < length; ++bit) {
            const double offset = time - (static_cast<double>(bit) - cursor) * unit_interval_ps;
            const double data = at(responses.data, offset);
            one[bit] = static_cast<long>(bit) == cursor || data < 0;
            zero[bit] = static_cast<long>(bit) != cursor && data > 0;
            one1[bit] = at(responses.neighbour1, offset) < 0;
            zero1[bit] = at(responses.neighbour1, offset) > 0;
            one2[bit] = at(responses.neighbour2, offset) < 0;
            zero2[bit] = at(responses.neighbour2, offset) > 0;
        }
        const double instant = static_cast<double>(cursor) * unit_interval_ps + time;
        const double height = synthesise(pulse, amplifier, one, one1, one2).at(instant) -
                              synthesise(pulse, amplifier, zero, zero1, zero2).at(instant);
        if (height > eye.height_mv) {
            eye.height_mv = height;
            eye.instant_ps = time;
        }
    }
    return eye;
}

// TRAINED CODE AGAINST THE MARGIN SCAN
ScanDistance scan_distance(const std::vector<double> &margins_ui, int data_code)
{
    if (margins_ui.size() != static_cast<std::size_t>(code_count))
        throw Error("margin scan: " + std::to_string(margins_ui.size()) + " codes, not " + std::to_string(code_count));
    if (data_code < 0 || data_code >= code_count)
        throw Error("margin scan: data code " + std::to_string(data_code) + " outside 0..63");
    ScanDistance result;
    result.widest_margin_ui = -std::numeric_limits<double>::infinity();
    for (int code = 0; code < code_count; ++code) {
        if (!std::isfinite(margins_ui[code]))
            throw Error("margin scan: code " + std::to_string(code) + " has no finite margin");
        if (margins_ui[code] > result.widest_margin_ui) {
            result.widest_margin_ui = margins_ui[code];
            result.widest_code = code;
        }
    }
    if (result.widest_margin_ui <= 0.0)
        throw Error("margin scan: the eye is closed at every code");
    const int unit = code_count / 4;
    const int difference = ((data_code - result.widest_code) % unit + unit) % unit;
    result.distance_codes = std::min(difference, unit - difference);
    return result;
}

// SEEDS
SeedSpread worst_over_seeds(const std::vector<double> &values)
{
    if (values.empty())
        throw Error("no seeds to take the worst of");
    SeedSpread result;
    double best = values.front();
    result.worst = values.front();
    for (std::size_t index = 0; index < values.size(); ++index) {
        if (!std::isfinite(values[index]))
            throw Error("seed " + std::to_string(index + 1) + " gave no finite value");
        if (values[index] < result.worst) {
            result.worst = values[index];
            result.worst_seed = static_cast<int>(index);
        }
        best = std::max(best, values[index]);
    }
    result.spread = best - result.worst;
    return result;
}

// TX REGISTER TO LINE
LinePlacement line_placement(const std::vector<SentByte> &bytes, const Bits &line, double expected_ps,
                             double most_ps)
{
    const auto slots = [](double time_ps, const std::string &what) {
        const double count = time_ps / unit_interval_ps;
        if (!std::isfinite(count) || count < 0.0 || std::fabs(count - std::round(count)) > 1e-9)
            throw Error("line placement: " + what + " " + std::to_string(time_ps) + " ps is not a whole slot from 0");
        return std::lround(count);
    };
    const long most = slots(most_ps, "the longest lag");
    const long expected = slots(expected_ps, "the expected lag");
    if (expected > most)
        throw Error("line placement: the expected lag lies beyond the longest");

    // Bytes whose slots lie on the line at every lag
    std::vector<std::pair<long, std::uint8_t>> placed;
    for (const SentByte &sent : bytes) {
        const long first = slots(sent.rise_ps, "a rise at");
        if (first + most + 8 <= static_cast<long>(line.size()))
            placed.push_back({first, sent.byte});
    }
    if (placed.size() < 16)
        throw Error("line placement: " + std::to_string(placed.size()) + " bytes on the line, too few to place");

    const auto misplaced = [&](long lag) {
        long count = 0;
        for (const auto &[first, byte] : placed)
            for (int bit = 0; bit < 8; ++bit)
                if (line[first + lag + bit] != ((byte >> bit) & 1u)) {
                    ++count;
                    break;
                }
        return count;
    };
    LinePlacement result;
    result.compared = static_cast<long>(placed.size());
    long fewest = result.compared + 1;
    for (long lag = 0; lag <= most; ++lag) {
        const long count = misplaced(lag);
        if (lag == expected)
            result.misplaced = count;
        if (count < fewest) {
            fewest = count;
            result.offset_ps = unit_interval_ps * static_cast<double>(lag);
        }
    }
    return result;
}

} // namespace model
