#!/bin/bash
# Usage: swing_case.sh CASE
# Prints a wrdata file of known clocks, 1 ps a sample from 0 to 2 ns, for
# benches/idle/test_idle.sh. The tails are enabled at 100 ps; the periods are 250 ps.
#   good: cmos is parked low, then toggles 0 to 0.7 V from its first rise at 400 ps;
#         diff toggles at +-0.1 V until 600 ps, then at +-0.3 V
#   dip: cmos as good, but its high pulse from 900 ps reaches only 0.5 V
#   slow: diff's level still rises by 4% over the last half of the record
#   flat: cmos never moves
#   backwards: one time is earlier than the one before it
set -u
awk -v name="${1:-}" 'BEGIN {
    if (name !~ /^(good|dip|slow|flat|backwards)$/) { print "swing_case.sh: unknown case " name > "/dev/stderr"; exit 2 }
    print " time           cmos           diff"
    for (k = 0; k <= 2000; k++) {
        t = k
        if (name == "backwards" && k == 1500) t = 1498.5
        cmos = 0
        if (name != "flat" && t >= 400 && (t - 400) % 250 < 125) cmos = (name == "dip" && t >= 900 && t < 1025) ? 0.5 : 0.7
        level = t < 600 ? 0.1 : 0.3
        if (name == "slow" && t >= 1000) level = 0.3 * (1 + 0.04 * (t - 1000) / 1000)
        diff = (t % 250 < 125) ? level : -level
        printf " %.7e  %.7e  %.7e\n", t * 1e-12, cmos, diff
    }
}'
