#!/bin/bash
# Usage: tables.sh CASE
# Prints a phase table with a known answer for benches/interp/test_linearity.sh.
set -u

# ideal CODE: phase of an ideal interpolator in ps, 3.90625 ps a code from 17 ps
ideal() {
    awk -v code="$1" -v shift="${2:-0}" 'BEGIN {printf "%.4f", (17 + shift + code * 3.90625) % 250}'
}

# table BUMPCODE0 BUMP0 BUMPCODE1 BUMP1: d0 and d90 ideal but for one bump each, in degrees
table() {
    echo "# code d0 d90"
    for code in $(seq 0 63); do
        awk -v code="$code" -v c0="$1" -v b0="$2" -v c1="$3" -v b1="$4" 'BEGIN {
            d0 = 17 + code * 3.90625 + (code == c0 ? b0 * 250 / 360 : 0)
            d90 = 79.5 + code * 3.90625 + (code == c1 ? b1 * 250 / 360 : 0)
            printf "%d %.4f %.4f\n", code, d0 % 250, d90 % 250
        }'
    done
}

# table_half BUMPCODE BUMP: d0 and d90 of a 500 ps clock, ideal but for one bump on d0, in degrees
table_half() {
    echo "# code d0 d90"
    for code in $(seq 0 63); do
        awk -v code="$code" -v c0="$1" -v b0="$2" 'BEGIN {
            d0 = 34 + code * 7.8125 + (code == c0 ? b0 * 500 / 360 : 0)
            d90 = 159 + code * 7.8125
            printf "%d %.4f %.4f\n", code, d0 % 500, d90 % 500
        }'
    done
}

case ${1:-} in
    ideal) table -1 0 -1 0 ;;
    # 20 degrees at code 20 of d0: INL 20 - 20/64 = 19.6875
    bump_d0) table 20 20 -1 0 ;;
    # worst of two clocks in both orders: 10 and 20 degrees
    bump_both) table 20 10 40 20 ;;
    bump_both_swapped) table 20 20 40 10 ;;
    # one code late by 1.5 steps: one nonmonotonic step on d0, two on d90 in both orders
    steps_both)
        echo "# code d0 d90"
        for code in $(seq 0 63); do
            late0=0; late90=0
            [ "$code" = 10 ] && late0=-8.4
            { [ "$code" = 30 ] || [ "$code" = 50 ]; } && late90=-8.4
            echo "$code $(ideal "$code" "$late0") $(ideal "$code" "$(awk -v l="$late90" 'BEGIN {print 62.5 + l}')")"
        done ;;
    steps_both_swapped)
        echo "# code d0 d90"
        for code in $(seq 0 63); do
            late0=0; late90=0
            { [ "$code" = 30 ] || [ "$code" = 50 ]; } && late0=-8.4
            [ "$code" = 10 ] && late90=-8.4
            echo "$code $(ideal "$code" "$late0") $(ideal "$code" "$(awk -v l="$late90" 'BEGIN {print 62.5 + l}')")"
        done ;;
    # phases that fall with the code: every step backwards
    reversed)
        echo "# code d0 d90"
        for code in $(seq 0 63); do echo "$code $(ideal $(( 63 - code ))) $(ideal $(( 63 - code )) 62.5)"; done ;;
    # half rate: a 500 ps period, 7.8125 ps a code, and the same 20 degrees at code 20 of d0
    ideal_half) table_half -1 0 ;;
    bump_d0_half) table_half 20 20 ;;
    missing_row) table -1 0 -1 0 | sed '/^33 /d' ;;
    garbled_row) table -1 0 -1 0 | sed 's/^33 \([0-9.]*\) /33 x\1 /' ;;
    short_row) table -1 0 -1 0 | sed 's/^33 \([0-9.]*\) .*/33 \1/' ;;
    duplicate_row) table -1 0 -1 0 | sed 's/^33 /32 /' ;;
    no_column) table -1 0 -1 0 | sed '1s/d90/e90/' ;;
    *) echo "tables.sh: unknown case '${1:-}'" >&2; exit 2 ;;
esac
