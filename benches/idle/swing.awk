# Time from tail enable to full clock swing, from an ngspice wrdata file (wr_singlescale,
# wr_vecnames, evenly spaced after linearize).
# Usage: awk -v enable=T -v signals="NAME:MODE:PERIOD[:judged],..." -f swing.awk FILE
# The swing at time t is taken over the window [t - PERIOD, t]: MODE peak is the largest
# |v| (a differential CML clock, or one held by a reset), MODE range is max - min (a CMOS
# clock). The settled swing is the mean swing over the last PERIOD of the record. It
# counts as settled only if the mean over the period that ends a quarter of the record
# after T earlier (at least one period) is within 1% of it, so a slow recovery cut short
# fails. A signal is at full swing from the first time after which its swing stays within
# 5% of the settled swing.
# Prints "swing_NAME_v = S" and "tail_enable_to_swing_NAME_ps = D" for each signal, D the
# full-swing time less T, and "tail_enable_to_swing_ps", the largest D of the judged signals.

function fail(message) {
    print "swing.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function absolute(x) {
    return x < 0 ? -x : x
}

# swing_at(K, ROW): swing of signal K over the window ending at sample ROW
function swing_at(k, row,    first, j, v, high, low) {
    first = row - window[k]
    if (first < 1) first = 1
    for (j = first; j <= row; j++) {
        v = value[k, j]
        if (mode[k] == "peak") v = absolute(v)
        if (j == first || v > high) high = v
        if (j == first || v < low) low = v
    }
    return mode[k] == "peak" ? high : high - low
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (enable !~ number || enable < 0) fail("enable must be a time, got '" enable "'")
    if (signals == "") fail("no signals given")
    count = split(signals, entry, ",")
    for (k = 1; k <= count; k++) {
        parts = split(entry[k], part, ":")
        if (parts != 3 && !(parts == 4 && part[4] == "judged")) fail("bad signal '" entry[k] "'")
        judged[k] = (parts == 4)
        if (judged[k]) judgedcount++
        if (part[2] != "peak" && part[2] != "range") fail("bad mode '" part[2] "' of " part[1])
        if (part[3] !~ number || part[3] <= 0) fail("bad period '" part[3] "' of " part[1])
        name[k] = part[1]
        mode[k] = part[2]
        period[k] = part[3] + 0
    }
}

# HEADER
NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (k = 1; k <= count; k++) {
        for (field = 2; field <= NF; field++)
            if ($field == name[k]) column[k] = field
        if (!(k in column)) fail("no column " name[k])
    }
    fields = NF
    next
}

# ROWS
{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    if ($1 !~ number) fail("not a number in line " NR ": " $1)
    rows++
    time[rows] = $1 + 0
    if (rows > 1 && time[rows] <= time[rows - 1]) fail("time does not rise at line " NR)
    for (k = 1; k <= count; k++) {
        if ($(column[k]) !~ number) fail("not a number in line " NR ": " $(column[k]))
        value[k, rows] = $(column[k]) + 0
    }
}

END {
    if (failed) exit 2
    if (NR < 1) fail("empty input")
    if (rows < 3) fail("fewer than three samples")
    step = (time[rows] - time[1]) / (rows - 1)
    for (k = 1; k <= count; k++) {
        window[k] = int(period[k] / step + 0.5)
        if (window[k] < 4) fail("period of " name[k] " is under four samples")
        if (time[rows] - 3 * period[k] < enable) fail("the record ends less than three periods of " name[k] " after the enable")

        # SETTLED SWING over the last period, checked against an earlier one
        back = (time[rows] - enable) / 4
        if (back < period[k]) back = period[k]
        last = 0; before = 0; lastcount = 0; beforecount = 0
        for (row = rows; row >= 1 && time[row] > time[rows] - back - period[k]; row--) {
            if (time[row] > time[rows] - period[k]) { last += swing_at(k, row); lastcount++ }
            else if (time[row] <= time[rows] - back) { before += swing_at(k, row); beforecount++ }
        }
        if (lastcount == 0 || beforecount == 0) fail("no samples in the last periods of " name[k])
        settled = last / lastcount
        if (settled <= 0) fail("no swing at " name[k])
        if (absolute(before / beforecount - settled) > 0.01 * settled)
            fail(name[k] " has not settled by the end of the record")

        # FULL SWING: the first sample after which every swing stays within 5%
        full = 0
        for (row = rows; row >= 1 && time[row] >= enable; row--) {
            if (absolute(swing_at(k, row) - settled) > 0.05 * settled) break
            full = row
        }
        if (full == 0) fail(name[k] " is not within 5% at the end of the record")
        printf "swing_%s_v = %.4f\n", name[k], settled
        delay = (time[full] - enable) * 1e12
        printf "tail_enable_to_swing_%s_ps = %.1f\n", name[k], delay
        if (judged[k] && (!found || delay > worst)) { worst = delay; found = 1 }
    }
    if (judgedcount == 0) fail("no judged signal")
    printf "tail_enable_to_swing_ps = %.1f\n", worst
}
