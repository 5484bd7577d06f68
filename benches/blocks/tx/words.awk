# PRBS7 words for the tx bench: PWL sources for the four tx_ser2 and the bit list.
# Usage: awk -v words=N -v vdd=V -v first=PS -v bits=FILE -f words.awk > words.inc
# Word w is sampled on the ck2 rise at first + w*500 ps and changes 250 ps before it.

BEGIN {
    if (words !~ /^[0-9]+$/ || words < 2) { print "words.awk: words must be an integer of 2 or more" > "/dev/stderr"; exit 2 }
    if (vdd !~ /^[0-9.]+$/ || vdd <= 0) { print "words.awk: vdd must be a positive number" > "/dev/stderr"; exit 2 }
    if (first !~ /^[0-9.]+$/) { print "words.awk: first must be the first ck2 rise in ps" > "/dev/stderr"; exit 2 }
    if (bits == "") { print "words.awk: bits file not given" > "/dev/stderr"; exit 2 }

    # PRBS7, x^7 + x^6 + 1, from all ones
    state = 127
    for (n = 0; n < 8 * words; n++) {
        a = int(state / 64) % 2
        b = int(state / 32) % 2
        next_bit = (a + b) % 2
        state = (state * 2 + next_bit) % 128
        bit[n] = next_bit
        printf "%d\n", next_bit > bits
    }

    edge = 15
    for (lane = 0; lane < 4; lane++) {
        for (half = 0; half < 2; half++) {
            name = (half == 0 ? "even" : "odd") lane
            line = sprintf("V%s %ssource 0 PWL(0 %g", name, name, bit[lane + 4 * half] * vdd)
            for (w = 1; w < words; w++) {
                change = first + 500 * w - 250
                old = bit[8 * (w - 1) + lane + 4 * half] * vdd
                new = bit[8 * w + lane + 4 * half] * vdd
                line = line sprintf(" %gp %g %gp %g", change - edge / 2, old, change + edge / 2, new)
            }
            print line ")"
            printf "R%s %ssource %s 1k\n", name, name, name
            printf "C%s %s 0 0.15f\n", name, name
        }
    }
}
