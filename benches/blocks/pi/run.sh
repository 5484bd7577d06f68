#!/bin/bash
# Usage: run.sh CORNER [RUNDIR]
# Runs the pi block bench over the 64 codes (two ngspice processes at a time) and prints figures.
set -u -o pipefail

corner=${1:-}
root=$(cd "$(dirname "$0")/../../.." && pwd)
here=$root/benches/blocks/pi
rundir=${2:-$root/build/pi/bench_$corner}

case $corner in
    tt|ss|ff) ;;
    *) echo "run.sh: corner must be tt, ss or ff, got '$corner'" >&2; exit 2 ;;
esac
for file in "$root/benches/common/$corner.spice" "$root/cells/pi.sp" "$root/cells/c2c.sp" "$root/cells/rx_bias.sp" "$here/pi_code.sp" "$here/codes.sh" "$here/analyse.awk"; do
    [ -f "$file" ] || { echo "run.sh: missing $file" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "run.sh: ngspice not found" >&2; exit 2; }

mkdir -p "$rundir"
rm -f "$rundir"/code_*.sp "$rundir"/code_*.log "$rundir"/results.txt

# LOAD AND BIAS
# The real c2c and rx_bias
loadinclude=".include $root/cells/c2c.sp\n.include $root/cells/rx_bias.sp"
load="Vload vddload 0 {vdd}\nXload outp outn en loadout loadoutb vddload 0 c2c"
bias="Xbias vref nbias vdd 0 rx_bias"

# DECKS
for code in $(seq 0 63); do
    lines=$("$here/codes.sh" "$code") || exit 2
    read -r si sq t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 <<< "$lines"
    params=".param line_si=$si line_sq=$sq"
    params="$params\n.param line_t0=$t0 line_t1=$t1 line_t2=$t2 line_t3=$t3 line_t4=$t4 line_t5=$t5 line_t6=$t6 line_t7=$t7"
    params="$params\n.param line_t8=$t8 line_t9=$t9 line_t10=$t10 line_t11=$t11 line_t12=$t12 line_t13=$t13 line_t14=$t14 line_t15=$t15"
    sed -e "s|@ROOT@|$root|g" -e "s|@CORNER@|$corner|g" -e "s|@CODE@|$code|g" \
        -e "s|@LINES@|$params|" -e "s|@LOADINCLUDE@|$loadinclude|" -e "s|@LOAD@|$load|" -e "s|@BIAS@|$bias|" \
        "$here/pi_code.sp" > "$rundir/code_$code.sp"
done

# SIMULATIONS
# Each run_spice fails on an error in its log; xargs then exits non-zero.
if ! seq 0 63 | xargs -P 2 -I{} "$root/benches/common/run_spice" "$rundir/code_{}.sp" "$rundir/code_{}.log"; then
    echo "run.sh: at least one code failed to simulate, see $rundir" >&2
    exit 1
fi

# FIGURES
for code in $(seq 0 63); do
    grep -h "^pi_result " "$rundir/code_$code.log" | tail -1
done > "$rundir/results.txt"
awk -f "$here/analyse.awk" "$rundir/results.txt"
