#!/bin/bash
# Usage: releases.sh CASE
# Prints crossing lines of two div2 releases with a known start edge, for
# benches/div2/test_start_edge.sh. ckp rises every 125 ps from 10 ps.
set -u

# releases LATE1 LATE2 DROP: i starts LATE more ckp rises late; DROP names a release whose
# first stage never falls
releases() {
    awk -v late1="$1" -v late2="$2" -v drop="$3" 'BEGIN {
        for (k = 0; k < 40; k++) {
            printf "ckdiff rise %.6e\n", (10 + 125 * k) * 1e-12
            printf "ckdiff fall %.6e\n", (72.5 + 125 * k) * 1e-12
        }
        for (r = 1; r <= 2; r++) {
            late = (r == 1 ? late1 : late2)
            base = (r == 1 ? 0 : 2500)
            fall = base + 200 + 16 * r
            printf "rst fall %.6e\n", fall * 1e-12
            printf "rst rise %.6e\n", (fall + 1500) * 1e-12
            # first stage falls 20 ps after the rise at 260 ps, hold one rise later, i one more
            if (r != drop) printf "first fall %.6e\n", (base + 280) * 1e-12
            printf "first rise %.6e\n", (base + 1780) * 1e-12
            printf "hold fall %.6e\n", (base + 405) * 1e-12
            printf "hold rise %.6e\n", (base + 1905) * 1e-12
            start = base + 520 + 125 * late
            for (t = start; t < fall + 1500; t += 250) printf "idiff rise %.6e\n", t * 1e-12
        }
    }' | sort -g -k3
}

case ${1:-} in
    good) releases 0 0 0 ;;
    late_second) releases 0 1 0 ;;
    late_first) releases 1 0 0 ;;
    dropped) releases 0 0 2 ;;
    dropped_first) releases 0 1 1 ;;
    garbled) releases 0 0 0 | sed '5s/$/ 1e-12/' ;;
    short) releases 0 0 0 | grep -v '^rst fall 2.7' ;;
    *) echo "releases.sh: unknown case '${1:-}'" >&2; exit 2 ;;
esac
