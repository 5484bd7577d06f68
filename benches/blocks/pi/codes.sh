#!/bin/bash
# Usage: codes.sh CODE
# Prints the interpolator lines for CODE (0..63) as "si sq t0 .. t15", 1 for high.
set -u

code=${1:-}
if ! [[ $code =~ ^[0-9]+$ ]] || [ "$code" -gt 63 ]; then
    echo "codes.sh: code must be an integer from 0 to 63, got '$code'" >&2
    exit 2
fi
code=$((10#$code))

quadrant=$((code / 16))
weight=$((code % 16))

# I weight, I sign, Q sign by quadrant
case $quadrant in
    0) count=$((16 - weight)); si=0; sq=0 ;;
    1) count=$weight;          si=1; sq=0 ;;
    2) count=$((16 - weight)); si=1; sq=1 ;;
    3) count=$weight;          si=0; sq=1 ;;
esac

# Thermometer lines
lines="$si $sq"
for k in $(seq 0 15); do
    if [ "$k" -lt "$count" ]; then lines="$lines 1"; else lines="$lines 0"; fi
done
echo "$lines"
