#!/bin/bash
# Usage: run.sh CORNER OUTDIR FREQUENCY_HZ [HALF]
# Runs chain.sp at one corner and input frequency and prints its figures as name = value.
set -u
corner=${1:?usage: run.sh CORNER OUTDIR FREQUENCY_HZ [HALF]}
outdir=${2:?usage: run.sh CORNER OUTDIR FREQUENCY_HZ [HALF]}
frequency=${3:?usage: run.sh CORNER OUTDIR FREQUENCY_HZ [HALF]}
half=${4:-0}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)

case $corner in
    tt|ss|ff) ;;
    *) echo "run.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
if ! [[ $frequency =~ ^[0-9]+(\.[0-9]+)?([eE][0-9]+)?$ ]]; then
    echo "run.sh: frequency '$frequency' is not a number in Hz" >&2; exit 2
fi
case $half in
    0|1) ;;
    *) echo "run.sh: half must be 0 or 1, not '$half'" >&2; exit 2 ;;
esac

# DECK
mkdir -p "$outdir"
name=chain_${corner}_${frequency}_${half}
deck=$outdir/$name.sp
log=$outdir/$name.log
sed -e "s#^\.include benches/common/tt\.spice#.include benches/common/$corner.spice#" \
    -e "s#^\.param fclock=.*#.param fclock=$frequency#" \
    -e "s#^\.param halfrate=.*#.param halfrate=$half#" \
    "$here/chain.sp" > "$deck"
for line in ".include benches/common/$corner.spice" ".param fclock=$frequency" ".param halfrate=$half"; do
    grep -qxF "$line" "$deck" || { echo "run.sh: could not set '$line' in $deck" >&2; exit 1; }
done

# RUN
cd "$root"
benches/common/run_spice "$deck" "$log" || exit 1

# FIGURES
figures="start_edge reset_holds clkrx_duty_error_ps clkrx_swing_v div2_frequency_ghz
div2_duty_error_ps quadrature_error_ps div2_swing_v c2c_duty_error_ps c2c_b_duty_error_ps
c2c_q_duty_error_ps c2c_quadrature_error_ps bias_current_ua clkrx_current_ua div2_current_ua
c2c_current_ua clock_energy_pj_per_bit c2c_energy_pj_per_bit"
status=0
for figure in $figures; do
    value=$(awk -v n="$figure" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$log")
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "run.sh: no figure $figure in $log" >&2
        status=1
        continue
    fi
    printf '%s = %.4g\n' "$figure" "$value"
done
exit $status
