#!/bin/bash
# Usage: test_analyse.sh
# Checks analyse.awk on synthetic waveforms with known figures, and that bad input fails.
set -u -o pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    local name=$1 want=$2 tolerance=$3 file=$4 got
    got=$(awk -v name="$name" '$1 == name { print $3 }' "$file")
    if [ -z "$got" ]; then
        echo "fail: $name: missing"; failures=$((failures + 1)); return
    fi
    if awk -v got="$got" -v want="$want" -v tolerance="$tolerance" \
        'BEGIN { d = got - want; if (d < 0) d = -d; exit !(d <= tolerance) }'; then
        echo "pass: $name = $got"
    else
        echo "fail: $name: $got, want $want"; failures=$((failures + 1))
    fi
}

# Synthetic waves: clock slots of widths w0..w3 from 240 ps, data bits from the bits file with
# bit 0 of word w starting at 235 + 500 w + 505 ps, linear rise and fall ramps, a 0101 ser2 output.
make_waves() {
    local w0=$1 w1=$2 w2=$3 w3=$4 rise=$5 fall=$6 out=$7
    awk -v w0=$w0 -v w1=$w1 -v w2=$w2 -v w3=$w3 -v rise=$rise -v fall=$fall -v vdd=0.7 '
        function ramp(t, start, width) { if (t <= start) return 0; if (t >= start + width) return 1; return (t - start) / width }
        FNR == NR { bit[n++] = $1; next }
        END {
            print "time v(txdq) v(rxdq) v(rxclkp) v(rxclkn) v(lane0) v(ck0) v(ck2)"
            width[0] = w0; width[1] = w1; width[2] = w2; width[3] = w3
            for (i = 0; i <= 24000; i++) {
                t = i * 0.5
                # clock: high in slots 0 and 2; edges crossing mid-rail at the slot boundaries
                p = t - 240; cycle = int((p + 1000) / 250) - 4; local = p - 250 * cycle
                edge_time = 0; level = 0
                start = 0
                for (k = 0; k < 4; k++) { boundary[k] = start; start += width[k] }
                if (local < boundary[1]) level = 1; else if (local < boundary[2]) level = 0; else if (local < boundary[3]) level = 1; else level = 0
                clock = level * vdd
                # data: bit b of the stream starts at 740 + 62.5 b
                # the nearest bit boundary sets the ramp
                b = int((t - 740) / 62.5 + 0.5)
                d = (b >= 0 && b < n) ? bit[b] : 0
                bstart = 740 + 62.5 * b
                previous = (b >= 1 && b - 1 < n) ? bit[b - 1] : 0
                if (d == previous) v = d
                else if (d == 1) v = ramp(t, bstart - rise / 2, rise)
                else v = 1 - ramp(t, bstart - fall / 2, fall)
                # ser2 output toggling every 250 ps with 20 ps ramps
                s = int(t / 250); sstart = 250 * s
                if (s % 2 == 1) lane = ramp(t, sstart, 20); else lane = 1 - ramp(t, sstart, 20)
                if (s == 0) lane = 0
                # ck2 crossing mid-rail at 235 + 250 k, so the ser2 output follows it by 25 ps
                word_clock = (t >= 235 && int((t - 235) / 250) % 2 == 0) ? vdd : 0
                printf "%.4e %.6f %.6f %.6f %.6f %.6f 0 %.6f\n", t * 1e-12, v * vdd, v * vdd, clock, vdd - clock, lane * vdd, word_clock
            }
        }' "$work/bits.txt" /dev/null > "$out"
}

awk -v words=20 -v vdd=0.7 -v first=235 -v bits="$work/bits.txt" -f "$here/words.awk" > /dev/null || exit 1
# 1 pC and 2 pC over (12000 - 1235) ps of 62.5 ps slots
echo "charge ser2 -1e-12 mux -2e-12 driver -4e-12 clockmux -2e-12 clockdriver -6e-12" > "$work/charge.txt"

# CASE 1: slot 0 long, rise faster than fall
make_waves 63.5 62 62.5 62 10 14 "$work/waves1.txt"
awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" \
    "$work/bits.txt" "$work/waves1.txt" > "$work/out1.txt" || { echo "fail: case 1: did not run"; exit 1; }
check prbs_errors 0 0 "$work/out1.txt"
check word_bit0_slot 0 0 "$work/out1.txt"
check latency_ck2_to_rx_pad_ps 505 0.6 "$work/out1.txt"
check clock_slot0_ps 63.5 0.05 "$work/out1.txt"
check clock_slot1_ps 62 0.05 "$work/out1.txt"
check slot_error_ps 1.0 0.05 "$work/out1.txt"
check duty_error_ps 0.5 0.05 "$work/out1.txt"
check rx_rise_10_90_ps 8 0.6 "$work/out1.txt"
check rx_fall_10_90_ps 11.2 0.6 "$work/out1.txt"
check rx_swing_v 0.7 0.001 "$work/out1.txt"
check ser2_valid_ps 233 1.1 "$work/out1.txt"
check ser2_clock_to_q_mean_ps 25 0.5 "$work/out1.txt"
check energy_ser2_pj_per_bit 0.004064 0.00005 "$work/out1.txt"
check energy_clock_driver_pj_per_bit 0.012193 0.00005 "$work/out1.txt"

# CASE 2: the other order, slot 3 long and fall faster than rise
make_waves 62.5 62 62 63.5 14 10 "$work/waves2.txt"
awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" \
    "$work/bits.txt" "$work/waves2.txt" > "$work/out2.txt" || { echo "fail: case 2: did not run"; exit 1; }
check clock_slot3_ps 63.5 0.05 "$work/out2.txt"
check slot_error_ps 1.0 0.05 "$work/out2.txt"
check duty_error_ps 0.25 0.05 "$work/out2.txt"
check rx_rise_10_90_ps 11.2 0.6 "$work/out2.txt"
check rx_fall_10_90_ps 8 0.6 "$work/out2.txt"

# CASE 3: a bit flipped in the stream is counted
awk 'NR == 60 { $1 = 1 - $1 } { print }' "$work/bits.txt" > "$work/bits_flipped.txt"
awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" \
    "$work/bits_flipped.txt" "$work/waves1.txt" > "$work/out3.txt" || { echo "fail: case 3: did not run"; exit 1; }
check prbs_errors 1 0 "$work/out3.txt"

# BAD INPUT MUST FAIL
expect_failure() {
    local what=$1; shift
    if "$@" > /dev/null 2>&1; then echo "fail: $what: accepted"; failures=$((failures + 1)); else echo "pass: $what fails"; fi
}
head -1000 "$work/waves1.txt" > "$work/short.txt"
awk 'NR == 5000 { $3 = "" } { print }' "$work/waves1.txt" > "$work/garbled.txt"
echo "charge ser2 nan" > "$work/badcharge.txt"
echo 2 > "$work/badbits.txt"
expect_failure "short waves" awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" "$work/bits.txt" "$work/short.txt"
expect_failure "garbled waves" awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" "$work/bits.txt" "$work/garbled.txt"
expect_failure "garbled charge" awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/badcharge.txt" -f "$here/analyse.awk" "$work/bits.txt" "$work/waves1.txt"
expect_failure "missing charge" awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/none.txt" -f "$here/analyse.awk" "$work/bits.txt" "$work/waves1.txt"
expect_failure "bad bits" awk -v vdd=0.7 -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" "$work/badbits.txt" "$work/waves1.txt"
expect_failure "no vdd" awk -v from=1235 -v first=235 -v charge="$work/charge.txt" -f "$here/analyse.awk" "$work/bits.txt" "$work/waves1.txt"
expect_failure "words of 1" awk -v words=1 -v vdd=0.7 -v first=235 -v bits="$work/b.txt" -f "$here/words.awk"
expect_failure "bad corner" "$here/run.sh" nokit "$work/run"

echo "failures = $failures"
[ $failures -eq 0 ]
