#!/bin/bash
# Usage: benches/interp/test_windows.sh   (from the project root)
set -u
root=$(pwd)
failures=0

source "$root/benches/interp/checks.sh" || exit 1

# PHASE WINDOWS
# ck0 rises every 250 ps from 0. In window k (0.5 ns from 1 ns) clock a rises 40 + 10k ps
# after ck0 and stays high 120 ps, clock b rises 200 ps after ck0 and stays high 130 ps.
crossings=$(awk 'BEGIN {
    for (n = 0; n < 24; n++) printf "ck0 rise %.6e\nck0 fall %.6e\n", n * 250e-12, n * 250e-12 + 125e-12
    for (n = 4; n < 20; n++) {
        k = int((n - 4) / 2)
        printf "a rise %.6e\na fall %.6e\n", n * 250e-12 + (40 + 10 * k) * 1e-12, n * 250e-12 + (160 + 10 * k) * 1e-12
        printf "b rise %.6e\nb fall %.6e\n", n * 250e-12 + 200e-12, n * 250e-12 + 330e-12
    }
}' | sort -g -k3)
windows() {
    printf '%s\n' "$crossings" | awk -v clocks=a,b -v reference=ck0 -v start=1e-9 -v window=0.5e-9 -v codes=8 "$@" \
        -f "$root/benches/interp/windows.awk"
}
table=$(windows -v duty=/dev/null)
check "windows header" "# code a b" "$(printf '%s\n' "$table" | head -1)"
check "windows code 0" "0 40.000 200.000" "$(printf '%s\n' "$table" | sed -n 2p)"
check "windows code 7" "7 110.000 200.000" "$(printf '%s\n' "$table" | sed -n 9p)"
duty=$(mktemp)
windows -v duty="$duty" > /dev/null
check "windows duty code 3" "3 -5.000 5.000" "$(sed -n 5p "$duty")"
rm -f "$duty"
rejects "windows missing clock" bash -c "printf '%s\n' \"\$0\" | grep -v '^b ' | awk -v clocks=a,b -v reference=ck0 -v start=1e-9 -v window=0.5e-9 -v codes=8 -f '$root/benches/interp/windows.awk'" "$crossings"
rejects "windows garbled line" bash -c "printf '%s\n' \"\$0\" | sed '7s/rise/rose/' | awk -v clocks=a,b -v reference=ck0 -v start=1e-9 -v window=0.5e-9 -v codes=8 -f '$root/benches/interp/windows.awk'" "$crossings"
rejects "windows too many codes" bash -c "printf '%s\n' \"\$0\" | awk -v clocks=a,b -v reference=ck0 -v start=1e-9 -v window=0.5e-9 -v codes=9 -f '$root/benches/interp/windows.awk'" "$crossings"

# SPREAD STEPS
# Two steps of 0.4 ns from 1 ns with a 150 ps settle. Clock a rises 40 ps after ck0 in step 0
# and 60 ps in step 1, high 120 ps; clock b rises 200 ps then 230 ps, high 130 ps. The
# measured a in step 0 and b in step 1 end their high pulse after the step, so their duty
# comes from the low pulse before the rise. Columns x and y take a and b in opposite orders.
spread=$(awk 'BEGIN {
    for (n = 0; n < 9; n++) printf "ck0 rise %.6e\nck0 fall %.6e\n", n * 250e-12, n * 250e-12 + 125e-12
    split("40 290 540 790 1040 1290 1560 1810", a, " ")
    split("200 450 700 950 1200 1480 1730 1980", b, " ")
    for (n = 1; n <= 8; n++) {
        printf "a rise %.6e\na fall %.6e\n", a[n] * 1e-12, (a[n] + 120) * 1e-12
        printf "b rise %.6e\nb fall %.6e\n", b[n] * 1e-12, (b[n] + 130) * 1e-12
    }
}' | sort -g -k3)
spread_windows() {
    printf '%s\n' "$spread" | awk -v clocks=a,b -v reference=ck0 -v start=1e-9 -v window=0.4e-9 -v settle=0.15e-9 \
        -v codes=2 "$@" -f "$root/benches/interp/windows.awk"
}
duty=$(mktemp)
table=$(spread_windows -v sources=x:a/b,y:b/a -v duty="$duty")
check "spread phases" "# code x y|0 40.000 200.000|1 60.000 230.000|2 200.000 40.000|3 230.000 60.000" \
    "$(printf '%s\n' "$table" | paste -sd '|')"
check "spread duty" "# code x y|0 -5.000 5.000|1 -5.000 5.000|2 5.000 -5.000|3 5.000 -5.000" "$(paste -sd '|' "$duty")"
rm -f "$duty"
check "spread without sources" "1 60.000 230.000" "$(spread_windows | sed -n 3p)"
rejects "spread settle longer than the window allows" spread_windows -v settle=0.2e-9
rejects "spread unequal source lists" spread_windows -v sources=x:a/b,y:b
rejects "spread source not a clock" spread_windows -v sources=x:a/c,y:b/a

# TABLE REMAP
steps=$(printf '# code p q\n0 0.3 0.4\n1 0.31 0.41\n')
check "table remap" "# code p q|0 0.3000 0.4000|1 0.3100 0.4100|2 0.4000 0.3000|3 0.4100 0.3100" \
    "$(printf '%s\n' "$steps" | awk -v table=1 -v codes=2 -v sources=p:p/q,q:q/p -f "$root/benches/interp/windows.awk" | paste -sd '|')"
rejects "table short row" bash -c "printf '%s\n' \"\$0\" | sed '3s/ 0.41//' | awk -v table=1 -v codes=2 -v sources=p:p/q,q:q/p -f '$root/benches/interp/windows.awk'" "$steps"
rejects "table missing step" bash -c "printf '%s\n' \"\$0\" | awk -v table=1 -v codes=3 -v sources=p:p/q,q:q/p -f '$root/benches/interp/windows.awk'" "$steps"
rejects "table garbled value" bash -c "printf '%s\n' \"\$0\" | sed '2s/0.4/x/' | awk -v table=1 -v codes=2 -v sources=p:p/q,q:q/p -f '$root/benches/interp/windows.awk'" "$steps"
rejects "table missing column" bash -c "printf '%s\n' \"\$0\" | awk -v table=1 -v codes=2 -v sources=p:p/r,q:q/p -f '$root/benches/interp/windows.awk'" "$steps"

# SWING
# Code 0 swings +-0.30 V, code 1 +0.35/-0.32 V (smaller side 0.32); first halves carry a larger glitch.
waves=$(printf 'time pi\n0 0.9\n1e-10 0\n3e-10 0.30\n4e-10 -0.30\n5e-10 -0.9\n6e-10 0\n8e-10 0.35\n9e-10 -0.32\n9.9e-10 0\n')
check "swing" "# code pi|0 0.3000|1 0.3200" "$(printf '%s\n' "$waves" | awk -v columns=pi -v start=0 -v window=0.5e-9 -v codes=2 -f "$root/benches/interp/swing.awk" | paste -sd '|')"
rejects "swing missing column" bash -c "printf '%s\n' \"\$0\" | awk -v columns=po -v start=0 -v window=0.5e-9 -v codes=2 -f '$root/benches/interp/swing.awk'" "$waves"
rejects "swing short run" bash -c "printf '%s\n' \"\$0\" | awk -v columns=pi -v start=0 -v window=0.5e-9 -v codes=3 -f '$root/benches/interp/swing.awk'" "$waves"
rejects "swing garbled row" bash -c "printf '%s\n' \"\$0\" | sed '4s/0.30/x/' | awk -v columns=pi -v start=0 -v window=0.5e-9 -v codes=2 -f '$root/benches/interp/swing.awk'" "$waves"
[ $failures -eq 0 ]
