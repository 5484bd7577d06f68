#!/bin/bash
# Usage: run.sh CORNER [RUNDIR]
# Runs the tx block bench at one corner and prints its figures.
set -u -o pipefail

corner=${1:-}
root=$(cd "$(dirname "$0")/../../.." && pwd)
here=$root/benches/blocks/tx
rundir=${2:-$root/build/tx/$corner}

case $corner in
    tt|ss|ff) ;;
    *) echo "run.sh: corner must be tt, ss or ff, got '$corner'" >&2; exit 2 ;;
esac
for file in "$root/benches/common/$corner.spice" "$root/cells/tx_ser2.sp" "$root/cells/tx_mux4.sp" \
    "$root/cells/tx_driver.sp" "$root/benches/channel/channel.sp" "$here/tx_prbs.sp" "$here/tx_edge.sp" "$here/ser2_aperture.sp" "$here/channel_step.sp" "$here/words.awk" "$here/analyse.awk"; do
    [ -f "$file" ] || { echo "run.sh: missing $file" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "run.sh: ngspice not found" >&2; exit 2; }

vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2 }' "$root/benches/common/$corner.spice")
[ -n "$vdd" ] || { echo "run.sh: no vdd in the $corner header" >&2; exit 2; }

# ck0 to ck2 delay of clkdiv at the corner, from its block bench
case $corner in
    tt) ck2delay=35.7 ;;
    ss) ck2delay=47.5 ;;
    ff) ck2delay=28.5 ;;
esac
first=$(awk -v delay=$ck2delay 'BEGIN { print 200 + delay }')

mkdir -p "$rundir"
rm -f "$rundir"/*.sp "$rundir"/*.log "$rundir"/figures.txt "$rundir"/words.inc "$rundir"/bits.txt "$rundir"/waves.txt "$rundir"/charge.txt

# WORDS
# 20 words; the first two fill the pipeline and the figures start after them.
words=20
awk -v words=$words -v vdd="$vdd" -v first=$first -v bits="$rundir/bits.txt" -f "$here/words.awk" > "$rundir/words.inc" || exit 2
from=1235
stop=$((250 + 500 * words + 1000))

for deck in tx_prbs tx_edge ser2_aperture channel_step; do
    sed -e "s|@ROOT@|$root|g" -e "s|@CORNER@|$corner|g" -e "s|@RUNDIR@|$rundir|g" -e "s|@VDD@|$vdd|g" -e "s|@CK2DELAY@|${ck2delay}p|g" \
        -e "s|@FROM@|${from}p|g" -e "s|@STOP@|${stop}p|g" "$here/$deck.sp" > "$rundir/$deck.sp"
done

# SIMULATIONS
for deck in channel_step tx_edge ser2_aperture tx_prbs; do
    "$root/benches/common/run_spice" "$rundir/$deck.sp" "$rundir/$deck.log" || exit 1
done
for file in waves.txt charge.txt; do
    [ -s "$rundir/$file" ] || { echo "run.sh: the simulation wrote no $file" >&2; exit 1; }
done

# FIGURES
echo "corner = $corner"
for deck in channel_step tx_edge ser2_aperture; do
    figures=$(grep -E "^[a-z0-9_]+ = [-+0-9.eE]+$" "$rundir/$deck.log")
    [ -n "$figures" ] || { echo "run.sh: no figures in $rundir/$deck.log" >&2; exit 1; }
    echo "$figures"
done | tee "$rundir/figures.txt"
awk -v vdd="$vdd" -v from=$from -v first=$first -v charge="$rundir/charge.txt" -f "$here/analyse.awk" \
    "$rundir/bits.txt" "$rundir/waves.txt" | tee -a "$rundir/figures.txt" || exit 1
