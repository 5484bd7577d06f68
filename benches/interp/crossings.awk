# Threshold crossings of columns of an ngspice wrdata file (wr_singlescale, wr_vecnames).
# Usage: awk -v columns="NAME:THRESHOLD,..." -f crossings.awk FILE
# Prints "NAME rise|fall TIME" for every crossing, linearly interpolated, in time order.

function fail(message) {
    print "crossings.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (columns == "") fail("no columns given")
    wanted = split(columns, pair, ",")
    for (k = 1; k <= wanted; k++) {
        if (split(pair[k], part, ":") != 2 || part[2] !~ number) fail("bad column spec '" pair[k] "'")
        name[k] = part[1]
        threshold[k] = part[2] + 0
    }
}

# HEADER
NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (k = 1; k <= wanted; k++) {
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
    time = $1 + 0
    for (k = 1; k <= wanted; k++) {
        value = $(column[k])
        if (value !~ number) fail("not a number in line " NR ": " value)
        value = value - threshold[k]
        if (NR > 2) {
            if (last[k] < 0 && value >= 0)
                printf "%s rise %.6e\n", name[k], lasttime + (time - lasttime) * (-last[k]) / (value - last[k])
            else if (last[k] >= 0 && value < 0)
                printf "%s fall %.6e\n", name[k], lasttime + (time - lasttime) * last[k] / (last[k] - value)
        }
        last[k] = value
    }
    lasttime = time
}

END {
    if (failed) exit 2
    if (NR < 3) fail("fewer than two rows")
}
