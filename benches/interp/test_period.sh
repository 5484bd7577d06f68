#!/bin/bash
# Usage: benches/interp/test_period.sh   (from the project root)
set -u
root=$(pwd)
cases=$root/tests/cases/interp/forward.sh
failures=0

source "$root/benches/interp/checks.sh" || exit 1

period() {
    "$cases" "$1" | awk -v period=250e-12 -v threshold=0.35 -v harmonics=4 -f "$root/benches/interp/period.awk"
}
replay() {
    "$cases" "$1" | awk -f "$root/benches/interp/replay.awk"
}

# RECORD
# The last period starts at 500 ps; ck0 rises 50.25 ps into it. p carries 0.35 V, 0.2 V of
# sin, 0.01 V of cos at twice the frequency and 0.05 V of sin at three times; n is 0.7 V - p.
record=$(period periodic 2> /dev/null)
check "record start" "from 5.000000000e-10" "$(printf '%s\n' "$record" | grep '^from ')"
check "record ck0" "550.250" "$(printf '%s\n' "$record" | awk '$1 == "ck0" {printf "%.3f", $2 * 1e12}')"
check "record harmonics" "0.35000 0.00000 0.35000 0.00000|0.00000 0.20000 0.00000 -0.20000|0.01000 0.00000 -0.01000 0.00000|0.00000 0.05000 0.00000 -0.05000|0.00000 0.00000 0.00000 0.00000" \
    "$(printf '%s\n' "$record" | awk '$1 == "harmonic" {printf "%.5f %.5f %.5f %.5f\n", $3, $4, $5, $6}' | sed 's/-0.00000/0.00000/g' | paste -sd '|')"
check "record within the repeat bound" "5" "$(period creeping 2> /dev/null | grep -c '^harmonic ')"
check "record with a crossing at its start, within the repeat bound" "5" "$(period boundary 2> /dev/null | grep -c '^harmonic ')"
rejects "record drifting by 0.1 ps a period" period drifting
rejects "record of fewer than two periods" period short
rejects "record garbled value" period garbled
rejects "record missing column" period no_column
rejects "record uneven grid" period uneven
rejects "record empty run" period empty
rejects "record too few harmonics" bash -c "'$cases' periodic | awk -v period=250e-12 -v threshold=0.35 -v harmonics=2 -f '$root/benches/interp/period.awk'"

# REPLAY
sources=$(replay record)
check "replay p" "Bpad_p rx_clkp 0 v = 3.500000000e-01" "$(printf '%s\n' "$sources" | sed -n 1p)"
check "replay p harmonic 1" "+ +0.000000000e+00*cos(2.513274123e+10*(time-5.000000000e-10)) +2.000000000e-01*sin(2.513274123e+10*(time-5.000000000e-10))" \
    "$(printf '%s\n' "$sources" | sed -n 2p)"
check "replay n harmonic 2" "+ -1.000000000e-02*cos(5.026548246e+10*(time-5.000000000e-10)) +0.000000000e+00*sin(5.026548246e+10*(time-5.000000000e-10))" \
    "$(printf '%s\n' "$sources" | sed -n 6p)"
check "replay lines" "6" "$(printf '%s\n' "$sources" | wc -l)"
rejects "replay garbled record" replay record_garbled
rejects "replay missing harmonic" replay record_missing_harmonic
rejects "replay no ck0" replay record_no_ck0
rejects "replay unknown line" replay record_extra
rejects "replay empty record" replay empty
[ $failures -eq 0 ]
