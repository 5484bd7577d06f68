#!/bin/bash
# Usage: benches/div2/test_swing.sh   (from the project root)
set -u
root=$(pwd)
measure=$root/benches/div2/swing.awk
failures=0
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

# A held reset, then square waves of 250 ps with 20 ps edges: i swings 0.35 V and q 0.30 V,
# with one low half cycle of q at 0.28 V; then a second reset. Before the reset takes hold both
# run free at 0.25 V, and the first half cycle of i after the start, at 0.20 V, is the start's:
# both are left out. Both orders of the columns.
awk 'function wave(t, phase, amplitude,   x) {
         x = (t - phase) % 250e-12; if (x < 0) x += 250e-12
         if (x < 20e-12) return amplitude * (x / 10e-12 - 1)
         if (x < 125e-12) return amplitude
         if (x < 145e-12) return amplitude * (1 - (x - 125e-12) / 10e-12)
         return -amplitude
     }
     BEGIN {
         print "time idiff qdiff rst"
         for (t = 0; t < 2.5e-9; t += 1e-12) {
             rst = (t < 0.54e-9 || t > 2.2e-9) ? 0.7 : 0
             if (t < 0.55e-9 || t > 2.2e-9) { i = -0.36; q = -0.31 }
             else {
                 i = wave(t, 0.55e-9, 0.35); q = wave(t, 0.6125e-9, 0.30)
                 if (t < 0.55e-9 + 145e-12 && i > 0) i = i * 0.20 / 0.35
                 if (t > 1.2e-9 && t < 1.45e-9 && q < 0) q = q * 0.28 / 0.30
             }
             # Free running at 0.25 V while the reset is high, before it takes hold
             if (t < 0.5e-9) { i = wave(t, 0, 0.25); q = wave(t, 0.0625e-9, 0.25) }
             printf "%.4e %.5f %.5f %.1f\n", t, i, q, rst
         }
     }' > "$work/good"
awk '{print $1, $3, $2, $4}' "$work/good" > "$work/swapped"

# expect LABEL FILE COLUMNS NAME VALUE
expect() {
    local found
    found=$(awk -v columns="$3" -v half=125e-12 -v gates=rst -v threshold=0.35 -f "$measure" "$2" 2> /dev/null \
        | awk -v name="$4" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}')
    if [ "$found" = "$5" ]; then
        echo "pass: div2 swing $1 $4"
    else
        echo "fail: div2 swing $1 $4: got $found, expected $5"
        failures=$((failures + 1))
    fi
}

# rejects LABEL FILE COLUMNS [GATES]
rejects() {
    if awk -v columns="$3" -v half=125e-12 -v gates="${4-rst}" -v threshold=0.35 -f "$measure" "$2" > /dev/null 2>&1; then
        echo "fail: div2 swing $1: accepted"
        failures=$((failures + 1))
    else
        echo "pass: div2 swing $1 rejected"
    fi
}

for file in good swapped; do
    expect "$file" "$work/$file" idiff,qdiff div2_swing_idiff_v 0.3500
    expect "$file" "$work/$file" idiff,qdiff div2_swing_qdiff_v 0.2800
    expect "$file" "$work/$file" idiff,qdiff div2_swing_v 0.2800
    expect "$file" "$work/$file" qdiff,idiff div2_swing_v 0.2800
done
# 6.6 periods of i from 0.55 to 2.2 ns: 13 whole half cycles, of which the first is the start's
expect "good" "$work/good" idiff div2_swing_half_cycles 12

# BAD INPUTS
sed '1s/qdiff/qq/' "$work/good" > "$work/missing"
sed '500s/ [-0-9.]*$/ 0.1x/' "$work/good" > "$work/garbled"
sed '600s/ [-0-9.]*$//' "$work/good" > "$work/short"
head -200 "$work/good" > "$work/held"
rejects "missing column" "$work/missing" idiff,qdiff
rejects "garbled number" "$work/garbled" idiff,qdiff
rejects "short line" "$work/short" idiff,qdiff
rejects "reset only" "$work/held" idiff,qdiff
rejects "no file" "$work/none" idiff,qdiff
rejects "no columns" "$work/good" ""
if awk -v columns=idiff -v half=125e-12 -v start=x -f "$measure" "$work/good" > /dev/null 2>&1; then
    echo "fail: div2 swing bad start: accepted"; failures=$((failures + 1))
else
    echo "pass: div2 swing bad start rejected"
fi
rejects "missing gate" "$work/good" idiff,qdiff hold
sed '700s/ [-0-9.]*$/ x/' "$work/good" > "$work/garbled_gate"
rejects "garbled gate" "$work/garbled_gate" idiff,qdiff
# Without the gate the free-running half cycles in reset count
found=$(awk -v columns=idiff -v half=125e-12 -f "$measure" "$work/good" 2> /dev/null | awk '$1 == "div2_swing_v" {print $3}')
# From a start after the free-running part, with no gate, the reset is left out again
expect_start=$(awk -v columns=idiff,qdiff -v half=125e-12 -v start=0.52e-9 -f "$measure" "$work/good" 2> /dev/null | awk '$1 == "div2_swing_v" {print $3}')
if [ "$expect_start" = "0.2800" ]; then
    echo "pass: div2 swing start leaves out the free-running part"
else
    echo "fail: div2 swing start: got '$expect_start', expected 0.2800"
    failures=$((failures + 1))
fi
if [ "$found" = "0.2500" ]; then
    echo "pass: div2 swing ungated counts the reset"
else
    echo "fail: div2 swing ungated: got '$found', expected 0.2500"
    failures=$((failures + 1))
fi

exit $((failures > 0))
