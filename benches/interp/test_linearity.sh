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
rejects missing_row
rejects garbled_row
rejects short_row
rejects duplicate_row
rejects no_column
[ $failures -eq 0 ]
