#!/bin/bash
# Usage: run_bias.sh CORNER OUTDIR
# Runs bias.sp at one corner and prints its figures as name = value.
set -u
corner=${1:?usage: run_bias.sh CORNER OUTDIR}
outdir=${2:?usage: run_bias.sh CORNER OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)

case $corner in
    tt|ss|ff) ;;
    *) echo "run_bias.sh: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac

mkdir -p "$outdir"
deck=$outdir/bias_$corner.sp
log=$outdir/bias_$corner.log
sed "s#^\.include benches/common/tt\.spice#.include benches/common/$corner.spice#" "$here/bias.sp" > "$deck"
grep -qxF ".include benches/common/$corner.spice" "$deck" || { echo "run_bias.sh: could not set the corner in $deck" >&2; exit 1; }

cd "$root"
benches/common/run_spice "$deck" "$log" || exit 1

status=0
for figure in vref_error_mv nbias_v pair_swing_v unit_current_ua unit_current_times_rfactor_ua bias_supply_ua; do
    value=$(awk -v n="$figure" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$log")
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "run_bias.sh: no figure $figure in $log" >&2
        status=1
        continue
    fi
    printf 'bias_%s = %.4g\n' "$figure" "$value"
done
exit $status
