#include "measure.hpp"

#include <algorithm>

namespace measure {

double supply_energy(const std::vector<double> &time, const std::vector<double> &current,
                     double vdd, double start, double stop)
{
    if (!(stop > start))
        throw Error("energy window stop must be later than its start");
    if (!(vdd > 0.0))
        throw Error("supply voltage must be positive");

    // TRAPEZOIDS OVER THE WINDOW
    double charge = 0.0;
    double last_time = start;
    double last_current = interpolate(time, current, start);
    const std::size_t first = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    for (std::size_t index = first; index < time.size() && time[index] < stop; ++index) {
        charge += 0.5 * (last_current + current[index]) * (time[index] - last_time);
        last_time = time[index];
        last_current = current[index];
    }
    const double end_current = interpolate(time, current, stop);
    charge += 0.5 * (last_current + end_current) * (stop - last_time);

    // A voltage source's branch current is negative while it delivers, so drawn energy is -V*Q
    return -vdd * charge;
}

} // namespace measure
