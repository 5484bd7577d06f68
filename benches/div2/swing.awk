# Settled swing of div2's outputs, from an ngspice wrdata file (wr_singlescale, wr_vecnames).
# Usage: awk -v columns="idiff,qdiff" -v half=H [-v start=S] [-v gates="hold" -v threshold=V] -f swing.awk FILE
# A half cycle is the time between two zero crossings of a column. A half cycle of 0.75 H to
# 1.25 H is judged when no gate column rose above the threshold within it and the half cycle
# before it was judged or would have been, which leaves out the reset and the first half cycle
# of each start. Samples before S are skipped. Prints each column's least peak |v| over its
# judged half cycles, the least of all (div2_swing_v) and the count.

function fail(message) {
    print "swing.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function judge(k, length_,   previous) {
    previous = regular[k]
    regular[k] = length_ >= 0.75 * half && length_ <= 1.25 * half && !gated[k]
    gated[k] = 0
    if (!regular[k] || !previous) return
    judged[k]++
    if (judged[k] == 1 || peak[k] < least[k]) least[k] = peak[k]
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (half !~ number || half <= 0) fail("half must be a positive number")
    if (columns == "") fail("no columns given")
    wanted = split(columns, name, ",")
    if (start == "") start = 0
    if (start !~ number) fail("start must be a number")
    gating = gates == "" ? 0 : split(gates, gate_name, ",")
    if (gating && threshold !~ number) fail("gates need a numeric threshold")
}

# HEADER
NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (k = 1; k <= wanted; k++) {
        for (field = 2; field <= NF; field++) if ($field == name[k]) column[k] = field
        if (!(k in column)) fail("no column " name[k])
    }
    for (g = 1; g <= gating; g++) {
        for (field = 2; field <= NF; field++) if ($field == gate_name[g]) gate_column[g] = field
        if (!(g in gate_column)) fail("no column " gate_name[g])
    }
    fields = NF
    next
}

{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    if ($1 !~ number) fail("not a number in line " NR ": " $1)
    time = $1 + 0
    if (time < start + 0) next
    high = 0
    for (g = 1; g <= gating; g++) {
        value = $(gate_column[g])
        if (value !~ number) fail("not a number in line " NR ": " value)
        if (value + 0 > threshold + 0) high = 1
    }
    for (k = 1; k <= wanted; k++) {
        value = $(column[k])
        if (value !~ number) fail("not a number in line " NR ": " value)
        value += 0
        if ((k in last) && (last[k] < 0) != (value < 0) && value != last[k]) {
            crossing = last_time + (time - last_time) * (0 - last[k]) / (value - last[k])
            if (k in since) judge(k, crossing - since[k])
            since[k] = crossing
            peak[k] = 0
        }
        if (high) gated[k] = 1
        magnitude = value < 0 ? -value : value
        if (magnitude > peak[k]) peak[k] = magnitude
        last[k] = value
    }
    last_time = time
}

END {
    if (failed) exit 2
    for (k = 1; k <= wanted; k++) {
        if (judged[k] < 2) fail("fewer than 2 judged half cycles of " name[k])
        printf "div2_swing_%s_v = %.4f\n", name[k], least[k]
        if (k == 1 || least[k] < overall) overall = least[k]
        count += judged[k]
    }
    printf "div2_swing_v = %.4f\n", overall
    printf "div2_swing_half_cycles = %d\n", count
}
