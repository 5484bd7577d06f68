#!/bin/bash
# Checks analyse.awk on phase sets with known answers and on bad input.
set -u
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Writes 64 result lines; DELAY is an awk expression of code c, in ps.
make_results() {
    awk "BEGIN { for (c = 0; c < 64; c++) { d = $1; print \"pi_result\", c, d, 0.35 - 0.001 * (c == 20), 3e-4, 0.4 } }"
}

figure() {
    awk -v name="$1" '$1 == name { print $3 }' "$2"
}

expect() {
    local label=$1 name=$2 low=$3 high=$4 file=$5 value
    value=$(figure "$name" "$file")
    if [ -z "$value" ] || ! awk -v v="$value" -v l="$low" -v h="$high" 'BEGIN { exit !(v >= l && v <= h) }'; then
        echo "fail: $label $name: '$value', expected $low .. $high"
        failures=$((failures + 1))
    else
        echo "pass: $label $name"
    fi
}

# IDEAL LINE, starting at 30 degrees (20.833 ps) and crossing the period
make_results "20.833 + c * 250 / 64" > "$work/ideal.txt"
awk -f "$here/analyse.awk" "$work/ideal.txt" > "$work/ideal.out"
expect ideal inl_deg 0 0.01 "$work/ideal.out"
expect ideal dnl_lsb 0 0.01 "$work/ideal.out"
expect ideal nonmonotonic_steps 0 0 "$work/ideal.out"
expect ideal turns 0.999 1.001 "$work/ideal.out"
expect ideal phase_deg_0 29.99 30.01 "$work/ideal.out"
expect ideal phase_deg_63 24.37 24.38 "$work/ideal.out"
expect ideal swing_min_v 0.349 0.349 "$work/ideal.out"

# ONE CODE 20 DEGREES LATE: INL near 20, not 10 or 40
make_results "20.833 + c * 250 / 64 + (c == 40) * 250 * 20 / 360" > "$work/bump.txt"
awk -f "$here/analyse.awk" "$work/bump.txt" > "$work/bump.out"
expect bump inl_deg 19.6 19.8 "$work/bump.out"
expect bump nonmonotonic_steps 1 1 "$work/bump.out"
expect bump dnl_lsb 3.5 3.6 "$work/bump.out"

# TWO CODES SWAPPED: one backward step
make_results "20.833 + (c + (c == 10) - (c == 11)) * 250 / 64" > "$work/swap.txt"
awk -f "$here/analyse.awk" "$work/swap.txt" > "$work/swap.out"
expect swap nonmonotonic_steps 1 1 "$work/swap.out"
expect swap dnl_lsb 1.99 2.01 "$work/swap.out"

# REVERSED SIGN: every step backward
make_results "20.833 - c * 250 / 64" > "$work/reverse.txt"
awk -f "$here/analyse.awk" "$work/reverse.txt" > "$work/reverse.out"
expect reverse nonmonotonic_steps 64 64 "$work/reverse.out"

# BOW OF 8 DEGREES: the ideal-slope INL sees it, the same either way round
make_results "20.833 + c * 250 / 64 + 250 * 8 / 360 * sin(3.14159265 * c / 63)" > "$work/bow.txt"
awk -f "$here/analyse.awk" "$work/bow.txt" > "$work/bow.out"
make_results "20.833 + c * 250 / 64 - 250 * 8 / 360 * sin(3.14159265 * c / 63)" > "$work/bowdown.txt"
awk -f "$here/analyse.awk" "$work/bowdown.txt" > "$work/bowdown.out"
expect bow inl_deg 4.5 5.5 "$work/bow.out"
expect bowdown inl_deg 4.5 5.5 "$work/bowdown.out"

# BAD INPUT MUST FAIL
head -63 "$work/ideal.txt" > "$work/short.txt"
sed '5s/.*/pi_result 4 nan 0.35 3e-4 0.4/' "$work/ideal.txt" > "$work/garbled.txt"
sed '5s/.*/pi_result 3 10 0.35 3e-4 0.4/' "$work/ideal.txt" > "$work/twice.txt"
: > "$work/empty.txt"
for bad in short garbled twice empty missing; do
    if awk -f "$here/analyse.awk" "$work/$bad.txt" > /dev/null 2>&1; then
        echo "fail: $bad input: accepted"
        failures=$((failures + 1))
    else
        echo "pass: $bad input rejected"
    fi
done

echo "analyse_failures = $failures"
[ "$failures" -eq 0 ]
