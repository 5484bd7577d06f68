#!/bin/bash
# Usage: forward.sh CASE
# Prints a forwarded clock run (wrdata of time, v(ck0), v(rx_clkp), v(rx_clkn)) or a record
# with a known answer for benches/interp/test_period.sh.
set -u

# run DRIFT: three periods of 250 ps on a 0.5 ps grid. p = 0.35 + 0.2 sin(w t) + 0.05 sin(3 w t)
# + 0.01 cos(2 w t), n = 0.7 - p, ck0 = 0.35 + 0.3 sin(w (t - 50.25 ps)). DRIFT (ps a period)
# delays the pads by DRIFT * t / 250 ps.
run() {
    awk -v drift="$1" 'BEGIN {
        pi = atan2(0, -1)
        w = 2 * pi / 250e-12
        print "time v(ck0) v(rx_clkp) v(rx_clkn)"
        for (j = 0; j <= 1500; j++) {
            t = j * 0.5e-12
            s = t - drift * 1e-12 * t / 250e-12
            p = 0.35 + 0.2 * sin(w * s) + 0.05 * sin(3 * w * s) + 0.01 * cos(2 * w * s)
            printf "%.6e %.6e %.6e %.6e\n", t, 0.35 + 0.3 * sin(w * (t - 50.25e-12)), p, 0.7 - p
        }
    }'
}

# record: a record of two harmonics
record() {
    printf 'period 2.500000e-10\nfrom 5.000000000e-10\nck0 5.502500000e-10\nharmonics 2\n'
    printf 'harmonic 0 3.5e-01 0 3.5e-01 0\nharmonic 1 0 2.0e-01 0 -2.0e-01\nharmonic 2 1.0e-02 0 -1.0e-02 0\n'
}

case ${1:-} in
    periodic) run 0 ;;
    # 0.1 ps a period, twice the bound
    drifting) run 0.1 ;;
    # 0.02 ps a period, within it
    creeping) run 0.02 ;;
    short) run 0 | head -n 700 ;;
    garbled) run 0 | sed '1200s/^\([0-9.e+-]*\) [0-9.e+-]*/\1 x/' ;;
    no_column) run 0 | sed '1s/v(rx_clkn)/v(rx_clkq)/' ;;
    uneven) run 0 | sed '900d' ;;
    empty) ;;
    record) record ;;
    record_garbled) record | sed 's/^harmonic 1 0 2.0e-01/harmonic 1 0 2.0x-01/' ;;
    record_missing_harmonic) record | sed '/^harmonic 1 /d' ;;
    record_no_ck0) record | sed '/^ck0 /d' ;;
    record_extra) record; echo "phase 1" ;;
    *) echo "forward.sh: unknown case '${1:-}'" >&2; exit 2 ;;
esac
