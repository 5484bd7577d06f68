# Settled swing of differential columns in each code window of a stepped run, from an
# ngspice wrdata file (wr_singlescale, wr_vecnames).
# Usage: awk -v columns="pi_di,..." -v start=S -v window=W -v codes=64 -f swing.awk FILE
# Prints "# code NAME ..." and, for each code, the smaller of max(v) and -min(v) over the
# second half of its window, in volts.

function fail(message) {
    print "swing.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (start !~ number || window !~ number || window <= 0) fail("start and window must be numbers")
    if (codes !~ /^[0-9]+$/ || codes < 1) fail("codes must be a positive count")
    wanted = split(columns, name, ",")
    if (wanted < 1 || columns == "") fail("no columns given")
}

NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (k = 1; k <= wanted; k++) {
        for (field = 2; field <= NF; field++) if ($field == name[k]) column[k] = field
        if (!(k in column)) fail("no column " name[k])
    }
    fields = NF
    next
}

{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    if ($1 !~ number) fail("not a number in line " NR ": " $1)
    code = int(($1 - start) / window)
    if ($1 < start || code >= codes) next
    if ($1 - start - code * window < window / 2) next
    for (k = 1; k <= wanted; k++) {
        value = $(column[k])
        if (value !~ number) fail("not a number in line " NR ": " value)
        value += 0
        if (!((k, code) in high) || value > high[k, code]) high[k, code] = value
        if (!((k, code) in low) || value < low[k, code]) low[k, code] = value
    }
}

END {
    if (failed) exit 2
    line = "# code"
    for (k = 1; k <= wanted; k++) line = line " " name[k]
    print line
    for (code = 0; code < codes; code++) {
        line = code
        for (k = 1; k <= wanted; k++) {
            if (!((k, code) in high)) fail("no samples in the window of code " code)
            swing = high[k, code] < -low[k, code] ? high[k, code] : -low[k, code]
            line = line sprintf(" %.4f", swing)
        }
        print line
    }
}
