#include "measure.hpp"

#include <algorithm>

namespace measure {

double supply_energy(const std::vector<double> &time, const std::vector<double> &current,
                     double vdd, double start, double stop)
{
    if (!(vdd > 0.0))
        throw Error("supply voltage must be positive");
    return supply_energy(time, current, std::vector<double>(time.size(), vdd), start, stop);
}

double supply_energy(const std::vector<double> &time, const std::vector<double> &current,
                     const std::vector<double> &voltage, double start, double stop)
{
    if (!(stop > start))
        throw Error("energy window stop must be later than its start");
    if (voltage.size() != time.size() || current.size() != time.size())
        throw Error("supply voltage and current must have one value a time point");

    // TRAPEZOIDS OF V*I OVER THE WINDOW
    auto power = [&](double at) { return interpolate(time, voltage, at) * interpolate(time, current, at); };
    double energy = 0.0;
    double last_time = start;
    double last_power = power(start);
    const std::size_t first = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    for (std::size_t index = first; index < time.size() && time[index] < stop; ++index) {
        const double now = voltage[index] * current[index];
        energy += 0.5 * (last_power + now) * (time[index] - last_time);
        last_time = time[index];
        last_power = now;
    }
    energy += 0.5 * (last_power + power(stop)) * (stop - last_time);

    // A voltage source's branch current is negative while it delivers, so drawn energy is -V*I*t
    return -energy;
}

} // namespace measure
