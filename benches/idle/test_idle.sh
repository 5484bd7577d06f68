#!/bin/bash
# Usage: benches/idle/test_idle.sh   (from the project root)
set -u
root=$(pwd)
cases=$root/tests/cases/idle
failures=0

# check NAME EXPECTED FOUND
check() {
    if [ "$3" = "$2" ]; then
        echo "pass: idle $1"
    else
        echo "fail: idle $1: got '$3', expected '$2'"
        failures=$((failures + 1))
    fi
}

# figure NAME: the value of NAME in "NAME = VALUE" lines on stdin, or error
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" {print $3; found = 1} END {if (!found) print "error"}'
}

# rejects NAME COMMAND...: the command must fail with a message on stderr
rejects() {
    local name=$1 message
    shift
    if message=$("$@" 2>&1 > /dev/null); then
        echo "fail: idle $name: accepted"
        failures=$((failures + 1))
    elif [ -z "$message" ]; then
        echo "fail: idle $name: rejected without a message"
        failures=$((failures + 1))
    else
        echo "pass: idle $name rejected"
    fi
}

# CURRENTS: the mean before 100 ps, the largest of a group in either order
currents() {
    awk -v until=100e-12 -v groups="$2" -f "$root/benches/idle/currents.awk" "$cases/$1"
}
check "current of one cell" 2.000 "$(currents currents.data one:current_a | figure idle_current_one_ua)"
check "current, largest of b then c" 3.000 "$(currents currents.data cells:current_b/current_c | figure idle_current_cells_ua)"
check "current, largest of c then b" 3.000 "$(currents currents.data cells:current_c/current_b | figure idle_current_cells_ua)"
check "current, largest of a then b" 2.000 "$(currents currents.data cells:current_a/current_b | figure idle_current_cells_ua)"
for file in currents_garbled.data currents_short_row.data currents_no_header.data currents_empty.data currents_one_sample.data; do
    rejects "currents $file" currents "$file" one:current_a
done
rejects "currents missing column" currents currents_no_column.data one:current_c
rejects "currents missing file" currents no_such.data one:current_a
rejects "currents bad group" currents currents.data one
check "current from 50 ps" 2.000 "$(awk -v from=50e-12 -v until=100e-12 -v groups=one:current_a -f "$root/benches/idle/currents.awk" "$cases/currents.data" | figure idle_current_one_ua)"
check "current from 50 ps to 250 ps, four samples" 501.000 "$(awk -v from=50e-12 -v until=250e-12 -v groups=one:current_a -f "$root/benches/idle/currents.awk" "$cases/currents.data" | figure idle_current_one_ua)"
rejects "currents from after until" awk -v from=200e-12 -v until=100e-12 -v groups=one:current_a -f "$root/benches/idle/currents.awk" "$cases/currents.data"
rejects "currents one sample from 60 ps" awk -v from=60e-12 -v until=100e-12 -v groups=one:current_a -f "$root/benches/idle/currents.awk" "$cases/currents.data"
rejects "currents no until" awk -v groups=one:current_a -f "$root/benches/idle/currents.awk" "$cases/currents.data"

# SWING: known full-swing times after the enable at 100 ps
swing() {
    "$cases/swing_case.sh" "$1" | awk -v enable=100e-12 -v signals="$2" -f "$root/benches/idle/swing.awk"
}
both="cmos:range:250e-12:judged,diff:peak:250e-12:judged"
check "swing cmos" 300.0 "$(swing good "$both" | figure tail_enable_to_swing_cmos_ps)"
check "swing cmos level" 0.7000 "$(swing good "$both" | figure swing_cmos_v)"
check "swing diff" 500.0 "$(swing good "$both" | figure tail_enable_to_swing_diff_ps)"
check "swing diff level" 0.3000 "$(swing good "$both" | figure swing_diff_v)"
check "swing worst, cmos first" 500.0 "$(swing good "$both" | figure tail_enable_to_swing_ps)"
check "swing worst, diff first" 500.0 "$(swing good "diff:peak:250e-12:judged,cmos:range:250e-12:judged" | figure tail_enable_to_swing_ps)"
check "swing worst of the judged only" 300.0 "$(swing good "diff:peak:250e-12,cmos:range:250e-12:judged" | figure tail_enable_to_swing_ps)"
check "swing stays within 5%" 1050.0 "$(swing dip "$both" | figure tail_enable_to_swing_cmos_ps)"
check "swing measured from the enable" 200.0 "$("$cases/swing_case.sh" good | awk -v enable=200e-12 -v signals="$both" -f "$root/benches/idle/swing.awk" | figure tail_enable_to_swing_cmos_ps)"
rejects "swing not settled" swing slow "$both"
rejects "swing flat" swing flat "$both"
rejects "swing time backwards" swing backwards "$both"
rejects "swing missing column" swing good "cmos:range:250e-12:judged,other:peak:250e-12"
rejects "swing bad mode" swing good "cmos:average:250e-12:judged"
rejects "swing bad period" swing good "cmos:range:0:judged"
rejects "swing no judged signal" swing good "cmos:range:250e-12"
rejects "swing record too short" swing good "cmos:range:700e-12:judged"
rejects "swing garbled" sh -c "'$cases/swing_case.sh' good | sed '500s/e-01/e-0x/' | awk -v enable=100e-12 -v signals='$both' -f '$root/benches/idle/swing.awk'"
rejects "swing short row" sh -c "'$cases/swing_case.sh' good | sed '500s/  [^ ]*\$//' | awk -v enable=100e-12 -v signals='$both' -f '$root/benches/idle/swing.awk'"
rejects "swing empty" sh -c ": | awk -v enable=100e-12 -v signals='$both' -f '$root/benches/idle/swing.awk'"

# WORST of the groups, in either order
worst() {
    printf '%s\n' "$@" | awk -v prefix=tail_enable_to_swing -v groups="div2:div2_i/div2_q,c2c:c2c_d0/c2c_f0" -f "$root/benches/idle/worst.awk"
}
figures_a=("tail_enable_to_swing_div2_i_ps = 3820.0" "tail_enable_to_swing_div2_q_ps = 3795.0" "tail_enable_to_swing_c2c_d0_ps = 228.0" "tail_enable_to_swing_c2c_f0_ps = 150.0")
figures_b=("tail_enable_to_swing_div2_q_ps = 3795.0" "tail_enable_to_swing_div2_i_ps = 3820.0" "tail_enable_to_swing_c2c_f0_ps = 150.0" "tail_enable_to_swing_c2c_d0_ps = 228.0")
check "worst div2, i first" 3820.0 "$(worst "${figures_a[@]}" | figure tail_enable_to_swing_div2_ps)"
check "worst div2, q first" 3820.0 "$(worst "${figures_b[@]}" | figure tail_enable_to_swing_div2_ps)"
check "worst c2c, d0 first" 228.0 "$(worst "${figures_a[@]}" | figure tail_enable_to_swing_c2c_ps)"
check "worst c2c, f0 first" 228.0 "$(worst "${figures_b[@]}" | figure tail_enable_to_swing_c2c_ps)"
check "worst of all" 3820.0 "$(worst "${figures_a[@]}" | figure tail_enable_to_swing_ps)"
check "worst of all, c2c later" 400.0 "$(worst "tail_enable_to_swing_div2_i_ps = 300.0" "tail_enable_to_swing_div2_q_ps = 200.0" "tail_enable_to_swing_c2c_d0_ps = 400.0" "tail_enable_to_swing_c2c_f0_ps = 100.0" | figure tail_enable_to_swing_ps)"
rejects "worst missing figure" worst "${figures_a[@]:0:3}"
rejects "worst twice" worst "${figures_a[@]}" "tail_enable_to_swing_c2c_f0_ps = 150.0"
rejects "worst garbled" worst "tail_enable_to_swing_div2_i_ps = 38x0" "${figures_a[@]:1}"

[ $failures -eq 0 ]
