#include "model.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr long kept_points = 1L << 15; // 16 ns of history behind the amplifier
constexpr long drift_guard_points = 64; // lets later bits start up to 32 ps earlier

// Linear between grid points; only points base .. end - 1 exist
double interpolate(const std::vector<double> &values, long base, long end, double position, const char *what)
{
    const long below = static_cast<long>(std::floor(position));
    if (below < base || below + 1 >= end)
        throw Error(std::string(what) + " at " + std::to_string(position * grid_ps) + " ps is outside the record");
    const double fraction = position - static_cast<double>(below);
    const double low = values[static_cast<std::size_t>(below - base)];
    const double high = values[static_cast<std::size_t>(below + 1 - base)];
    return low + fraction * (high - low);
}

} // namespace

// CHANNEL
Channel::Channel(const Pulse &pulse, const Amplifier &amplifier, bool keep_all)
    : pulse_(pulse), amplifier_(amplifier), keep_all_(keep_all)
{
    start_index_ = std::lround(pulse.start_ps / grid_ps);
    if (pulse.data.size() != pulse.neighbour1.size() || pulse.data.size() != pulse.neighbour2.size())
        throw Error("pulse responses of unequal length");

    // Start the record before time 0 by the amplifier's delay, so its output exists from time 0
    const long delay_points = static_cast<long>(std::ceil(amplifier.delay_ps / grid_ps)) + 2;
    pad_base_ = std::min(0L, start_index_) - delay_points;
    processed_ = pad_base_;
    output_base_ = pad_base_;
    state_ = amplifier.transfer(pulse.baseline_mv - amplifier.vref_mv);
    previous_ = state_;
}

// Superposition of pulse responses: each one bit adds its source's response
void Channel::add_bit(bool data, bool neighbour1, bool neighbour2)
{
    const long first = start_index_ + next_bit_ * grid_per_unit_interval + shift_;
    if (first < processed_)
        throw Error("bit " + std::to_string(next_bit_) + " starts inside the processed record");
    const long last = first + static_cast<long>(pulse_.data.size());
    if (last - pad_base_ > static_cast<long>(pad_.size()))
        pad_.resize(static_cast<std::size_t>(last - pad_base_), 0.0);

    double *pad = pad_.data() + (first - pad_base_);
    const std::size_t length = pulse_.data.size();
    if (data)
        for (std::size_t index = 0; index < length; ++index)
            pad[index] += pulse_.data[index];
    if (neighbour1)
        for (std::size_t index = 0; index < length; ++index)
            pad[index] += pulse_.neighbour1[index];
    if (neighbour2)
        for (std::size_t index = 0; index < length; ++index)
            pad[index] += pulse_.neighbour2[index];
    ++next_bit_;
}

void Channel::add_offset(double delay_ps)
{
    shift_ += std::lround(delay_ps / grid_ps);
}

double Channel::final_until_ps() const
{
    return static_cast<double>(start_index_ + next_bit_ * grid_per_unit_interval + shift_ - 1 - drift_guard_points) *
           grid_ps;
}

// DC transfer, then the single pole; the delay is applied on reading
void Channel::advance()
{
    const long final_index = start_index_ + next_bit_ * grid_per_unit_interval + shift_ - 1 - drift_guard_points;
    if (final_index - pad_base_ >= static_cast<long>(pad_.size()))
        pad_.resize(static_cast<std::size_t>(final_index - pad_base_ + 1), 0.0);
    if (final_index - output_base_ >= static_cast<long>(output_.size()))
        output_.resize(static_cast<std::size_t>(final_index - output_base_ + 1), 0.0);
    for (; processed_ <= final_index; ++processed_) {
        const double in = pulse_.baseline_mv + pad_[static_cast<std::size_t>(processed_ - pad_base_)] -
                          amplifier_.vref_mv;
        const double transferred = amplifier_.transfer(in);
        state_ = amplifier_.pole_step(state_, previous_, transferred);
        previous_ = transferred;
        output_[static_cast<std::size_t>(processed_ - output_base_)] = state_;
    }
    if (!keep_all_)
        trim();
}

void Channel::trim()
{
    const long keep_from = processed_ - kept_points;
    if (keep_from - pad_base_ > kept_points) {
        pad_.erase(pad_.begin(), pad_.begin() + (keep_from - pad_base_));
        pad_base_ = keep_from;
    }
    if (keep_from - output_base_ > kept_points) {
        output_.erase(output_.begin(), output_.begin() + (keep_from - output_base_));
        output_base_ = keep_from;
    }
}

double Channel::pad_mv(double time_ps) const
{
    return pulse_.baseline_mv + interpolate(pad_, pad_base_, processed_, time_ps / grid_ps, "pad level");
}

double Channel::output_mv(double time_ps) const
{
    return interpolate(output_, output_base_, processed_, (time_ps - amplifier_.delay_ps) / grid_ps,
                       "amplifier output");
}

std::vector<double> Channel::output_record(double start_ps, double stop_ps, double step_ps) const
{
    if (!keep_all_)
        throw Error("the channel keeps no whole record");
    std::vector<double> record;
    for (double time = start_ps; time <= stop_ps + 1e-9; time += step_ps)
        record.push_back(output_mv(time));
    return record;
}

// WHOLE PATTERNS
double Wave::at(double time_ps) const
{
    const double position = time_ps / step_ps;
    const long below = static_cast<long>(std::floor(position));
    if (below < 0 || below + 1 >= static_cast<long>(mv.size()))
        throw Error("wave at " + std::to_string(time_ps) + " ps is outside its " +
                    std::to_string(stop_ps()) + " ps");
    const double fraction = position - static_cast<double>(below);
    return mv[below] + fraction * (mv[below + 1] - mv[below]);
}

Wave synthesise(const Pulse &pulse, const Amplifier &amplifier, const Bits &data,
                const Bits &neighbour1, const Bits &neighbour2)
{
    if (data.empty())
        throw Error("no data bits to synthesise");
    if (neighbour1.size() < data.size() || neighbour2.size() < data.size())
        throw Error("neighbour patterns hold fewer bits than the data pattern (" +
                    std::to_string(neighbour1.size()) + ", " + std::to_string(neighbour2.size()) +
                    " against " + std::to_string(data.size()) + ")");
    Channel channel(pulse, amplifier, true);
    for (std::size_t index = 0; index < data.size(); ++index)
        channel.add_bit(data[index], neighbour1[index], neighbour2[index]);
    channel.advance();

    Wave wave;
    const double stop = channel.final_until_ps() + amplifier.delay_ps - grid_ps;
    wave.mv = channel.output_record(0.0, stop, grid_ps);
    return wave;
}

} // namespace model
