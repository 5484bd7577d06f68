#!/bin/bash
# Usage: benches/interp/test_linearity.sh   (from the project root)
set -u
root=$(pwd)
tables=$root/tests/cases/interp/tables.sh
failures=0

# figure CASE NAME: the figure NAME from the analysis of CASE, or "error"
figure() {
    "$tables" "$1" | awk -v clocks=d0,d90 -f "$root/benches/interp/linearity.awk" 2> /dev/null \
        | awk -v name="$2" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}'
}

# figure_half CASE NAME: the same at half rate, a 500 ps period and the half names
figure_half() {
    "$tables" "$1" | awk -v clocks=d0,d90 -v period=500 -v names=half -f "$root/benches/interp/linearity.awk" 2> /dev/null \
        | awk -v name="$2" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}'
}

# expect_half CASE NAME VALUE TOLERANCE
expect_half() {
    local found
    found=$(figure_half "$1" "$2")
    if [ "$found" != error ] && awk -v f="$found" -v v="$3" -v t="$4" 'BEGIN {exit !(f - v <= t && v - f <= t)}'; then
        echo "pass: linearity half $1 $2"
    else
        echo "fail: linearity half $1 $2: got $found, expected $3"
        failures=$((failures + 1))
    fi
}

# expect CASE NAME VALUE TOLERANCE
expect() {
    local found
    found=$(figure "$1" "$2")
    if [ "$found" != error ] && awk -v f="$found" -v v="$3" -v t="$4" 'BEGIN {exit !(f - v <= t && v - f <= t)}'; then
        echo "pass: linearity $1 $2"
    else
        echo "fail: linearity $1 $2: got $found, expected $3"
        failures=$((failures + 1))
    fi
}

# rejects CASE: the analysis must exit non-zero
rejects() {
    if "$tables" "$1" | awk -v clocks=d0,d90 -f "$root/benches/interp/linearity.awk" > /dev/null 2>&1; then
        echo "fail: linearity $1: accepted"
        failures=$((failures + 1))
    else
        echo "pass: linearity $1 rejected"
    fi
}

expect ideal inl_deg 0 0.01
expect ideal nonmonotonic_steps 0 0
expect bump_d0 inl_deg 19.6875 0.01
expect bump_d0 inl_deg_d90 0 0.01
expect bump_both inl_deg 19.6875 0.01
expect bump_both_swapped inl_deg 19.6875 0.01
expect steps_both nonmonotonic_steps 2 0
expect steps_both_swapped nonmonotonic_steps 2 0
expect steps_both nonmonotonic_steps_d0 1 0
expect reversed nonmonotonic_steps 64 0
expect_half ideal_half inl_half_deg 0 0.01
expect_half ideal_half nonmonotonic_steps_half 0 0
expect_half bump_d0_half inl_half_deg 19.6875 0.01
expect_half bump_d0_half inl_half_deg_d90 0 0.01
expect_half bump_d0_half nonmonotonic_steps_half_d0 1 0
# The full-rate period on a half-rate table doubles every step: 2.8125 degrees a code too many
expect ideal_half inl_deg 177.1875 0.01
# The half names only with names=half, and no other names
[ "$(figure ideal_half inl_half_deg)" = error ] && echo "pass: linearity no half names at full rate" \
    || { echo "fail: linearity half names at full rate"; failures=$((failures + 1)); }
if "$tables" ideal_half | awk -v clocks=d0,d90 -v period=500 -v names=quarter -f "$root/benches/interp/linearity.awk" > /dev/null 2>&1; then
    echo "fail: linearity names=quarter: accepted"; failures=$((failures + 1))
else
    echo "pass: linearity names=quarter rejected"
fi
rejects missing_row
rejects garbled_row
rejects short_row
rejects duplicate_row
rejects no_column
[ $failures -eq 0 ]
