#!/bin/bash
# Usage: benches/div2/test_start_edge.sh   (from the project root)
set -u
root=$(pwd)
cases=$root/tests/cases/interp/releases.sh
failures=0

# expect CASE NAME VALUE
expect() {
    local found
    found=$("$cases" "$1" | awk -v releases=2 -f "$root/benches/div2/start_edge.awk" 2> /dev/null \
        | awk -v name="$2" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}')
    if [ "$found" = "$3" ]; then
        echo "pass: start edge $1 $2"
    else
        echo "fail: start edge $1 $2: got $found, expected $3"
        failures=$((failures + 1))
    fi
}

# rejects CASE
rejects() {
    if "$cases" "$1" | awk -v releases=2 -f "$root/benches/div2/start_edge.awk" > /dev/null 2>&1; then
        echo "fail: start edge $1: accepted"
        failures=$((failures + 1))
    else
        echo "pass: start edge $1 rejected"
    fi
}

expect good div2_start_edge_min 2
expect good div2_start_edge_max 2
expect good div2_release_edges_max 3
expect good div2_force_after_rise_ps 20.00
expect good div2_force_margin_ps 42.50
expect good div2_start_edge_misses 0
expect late_first div2_start_edge_min 2
expect late_first div2_start_edge_max 3
expect late_second div2_start_edge_min 2
expect late_second div2_start_edge_max 3
expect dropped div2_start_edge_misses 1
expect dropped_first div2_start_edge_misses 1
expect dropped_first div2_start_edge_min 3
rejects garbled
rejects short

# CROSSINGS of a known ramp: 0 to 1 V over 0..10 ps, back to 0 at 30 ps
ramp=$(printf 'time a b\n0 0 1\n1e-11 1 1\n2e-11 1 1\n3e-11 0 1\n')
found=$(printf '%s\n' "$ramp" | awk -v columns=a:0.25 -f "$root/benches/interp/crossings.awk" 2> /dev/null | tr '\n' ' ')
if [ "$found" = "a rise 2.500000e-12 a fall 2.750000e-11 " ]; then
    echo "pass: crossings ramp"
else
    echo "fail: crossings ramp: got '$found'"
    failures=$((failures + 1))
fi
for bad in "$(printf '%s\n' "$ramp" | sed 's/^1e-11 1 1/1e-11 1/')" "$(printf '%s\n' "$ramp" | sed 's/^2e-11 1 1/2e-11 x 1/')" \
    "$(printf '%s\n' "$ramp" | sed '1s/ a / c /')"; do
    if printf '%s\n' "$bad" | awk -v columns=a:0.25 -f "$root/benches/interp/crossings.awk" > /dev/null 2>&1; then
        echo "fail: crossings bad input accepted"
        failures=$((failures + 1))
    else
        echo "pass: crossings bad input rejected"
    fi
done
[ $failures -eq 0 ]
