#!/bin/bash
# Known answers for benches/tails/headroom.awk
set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
here=$root/tests/cases/tails
measure=$root/benches/tails/headroom.awk
failures=0

# expect LABEL TAILS REFERENCE NAME VALUE [FILE]
expect() {
    local found
    found=$(awk -v tails="$2" -v reference="$3" -v start=50e-12 -f "$measure" "${6:-$here/known.data}" 2> /dev/null \
        | awk -v name="$4" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}')
    if [ "$found" = "$5" ]; then
        echo "pass: headroom $1 $4"
    else
        echo "fail: headroom $1 $4: got $found, expected $5"
        failures=$((failures + 1))
    fi
}

# rejects LABEL TAILS REFERENCE FILE
rejects() {
    if awk -v tails="$2" -v reference="$3" -v start=50e-12 -f "$measure" "$4" > /dev/null 2>&1; then
        echo "fail: headroom $1: accepted"
        failures=$((failures + 1))
    else
        echo "pass: headroom $1 rejected"
    fi
}

# KNOWN ANSWERS, the worst in both orders
for order in "a:x:4,b:y:8" "b:y:8,a:x:4"; do
    expect "$order" "$order" a tail_a_headroom_mv 100.0
    expect "$order" "$order" a tail_b_headroom_mv -50.0
    expect "$order" "$order" a tail_headroom_x_mv 100.0
    expect "$order" "$order" a tail_headroom_y_mv -50.0
    expect "$order" "$order" a tail_headroom_mv -50.0
    expect "$order" "$order" a tail_unit_ua 10.00
    expect "$order" "$order" a tail_a_current 1.000
    expect "$order" "$order" a tail_b_current 0.750
done
# The same with b's columns ahead of a's in the file
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
awk '{print $1, $5, $6, $7, $2, $3, $4}' "$here/known.data" > "$work/swapped"
expect "b first in the file" "a:x:4,b:y:8" a tail_headroom_mv -50.0 "$work/swapped"
expect "b first in the file" "a:x:4,b:y:8" a tail_a_headroom_mv 100.0 "$work/swapped"
expect "b first in the file" "a:x:4,b:y:8" a tail_b_current 0.750 "$work/swapped"
# b as the reference: 7.5 uA a fin, so a carries 4/3 of its unit
expect "reference b" "a:x:4,b:y:8" b tail_a_current 1.333
# Both tails in one block: the block's figure is the lesser
expect "one block" "a:x:4,b:x:8" a tail_headroom_x_mv -50.0

# BAD INPUTS
sed '1s/ b_vdsat / b_vdsatx /' "$here/known.data" > "$work/missing"
sed '3s/ 0.25 / 0.2x /' "$here/known.data" > "$work/garbled"
sed '4s/ 60e-6$//' "$here/known.data" > "$work/short"
sed '1s/^time/t/' "$here/known.data" > "$work/header"
head -2 "$here/known.data" > "$work/one"
awk 'NR == 1 {print; next} {$4 = 0; $7 = 0; print}' "$here/known.data" > "$work/idle"
rejects "missing column" "a:x:4,b:y:8" a "$work/missing"
rejects "garbled number" "a:x:4,b:y:8" a "$work/garbled"
rejects "short line" "a:x:4,b:y:8" a "$work/short"
rejects "no header" "a:x:4,b:y:8" a "$work/header"
rejects "one sample" "a:x:4,b:y:8" a "$work/one"
rejects "reference without current" "a:x:4,b:y:8" a "$work/idle"
rejects "no file" "a:x:4,b:y:8" a "$work/none"
rejects "unknown reference" "a:x:4,b:y:8" c "$here/known.data"
rejects "bad fins" "a:x:0,b:y:8" a "$here/known.data"
rejects "bad spec" "a:x,b:y:8" a "$here/known.data"
rejects "tail twice" "a:x:4,a:y:8" a "$here/known.data"
rejects "no tails" "" a "$here/known.data"

exit $((failures > 0))
