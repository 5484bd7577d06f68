# Phase table of a stepped run, from crossing lines "NAME rise|fall TIME" (seconds).
# Usage: awk -v clocks="d0,d90,..." -v reference=ck0 -v start=S -v window=W -v codes=N
#            [-v settle=T] [-v period=250e-12] [-v duty=FILE] [-v sources=LIST] -f windows.awk CROSSINGS
# Step k holds from start + k*window. Each clock's phase in step k is its first rise at least
# settle (default half a window) after the step began, after the last rise of the reference,
# in ps modulo the period. The window must hold the settle and one period.
# With -v duty=FILE it also writes each clock's high time less half the period, in ps, to
# FILE: the high pulse of that rise if it ends inside the step, else one period less the low
# pulse that ends at that rise.
# With -v sources="NAME:CLOCK/CLOCK/...,..." the N steps give N codes per listed clock, and
# column NAME at code c is the listed clock number int(c/N) at step c mod N; every column
# lists as many clocks. Without it the columns are the clocks and step k is code k.
# With -v table=1 the input is instead a table "# step NAME ..." of N rows, and the output
# is that table remapped by sources in the same way.

function fail(message) {
    print "windows.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (codes !~ /^[0-9]+$/ || codes < 1) fail("codes must be a positive count")
    if (sources != "") {
        columns = split(sources, entry, ",")
        for (k = 1; k <= columns; k++) {
            if (split(entry[k], part, ":") != 2 || part[1] == "" || part[2] == "") fail("bad source '" entry[k] "'")
            column[k] = part[1]
            listed = split(part[2], list, "/")
            if (k > 1 && listed != cells) fail("column " part[1] " lists " listed " clocks, not " cells)
            cells = listed
            for (c = 1; c <= listed; c++) {
                if (list[c] == "") fail("empty clock in source '" entry[k] "'")
                source[k, c - 1] = list[c]
                needed[list[c]] = 1
            }
        }
    }
    if (table && sources == "") fail("table mode needs sources")
    if (!table) check_crossings()
}

function check_crossings(    k, name) {
    if (period == "") period = 250e-12
    if (start !~ number || window !~ number || window <= 0 || period !~ number || period <= 0)
        fail("start, window and period must be numbers")
    if (settle == "") settle = window / 2
    if (settle !~ number || settle < 0) fail("settle must be a number")
    # A hair of slack, so that a step of exactly the settle and one period passes
    if (window - settle < period * (1 - 1e-9)) fail("a window must hold the settle and one period")
    if (clocks == "" || reference == "") fail("no clocks or reference given")
    wanted = split(clocks, clock, ",")
    for (k = 1; k <= wanted; k++) known[clock[k]] = 1
    for (name in needed) if (!(name in known)) fail("source " name " is not among the clocks")
    known[reference] = 1
    if (sources == "") {
        columns = wanted
        cells = 1
        for (k = 1; k <= wanted; k++) {
            column[k] = clock[k]
            source[k, 0] = clock[k]
        }
    }
}

# TABLE MODE
table && NF == 0 { next }
table && !header {
    if ($1 != "#" || $2 != "step" && $2 != "code") fail("no header '# step NAME ...' in the table")
    for (field = 3; field <= NF; field++) at[$field] = field - 1
    for (name in needed) if (!(name in at)) fail("no column " name " in the table")
    fields = NF - 1
    header = 1
    next
}
table {
    if (NF != fields) fail("row " NR " has " NF " fields, expected " fields)
    if ($1 != rows + 0) fail("row " NR " is step " $1 ", expected " rows)
    for (field = 2; field <= NF; field++) if ($field !~ number) fail("not a number in row " NR ": " $field)
    for (name in at) value[name, rows + 0] = $(at[name])
    rows++
    next
}

# CROSSINGS
NF == 0 { next }
{
    if (NF != 3 || ($2 != "rise" && $2 != "fall") || $3 !~ number) fail("garbled line " NR ": " $0)
    if (!($1 in known)) next
    if ($2 == "fall") {
        falls[$1]++
        fallat[$1, falls[$1]] = $3 + 0
        next
    }
    count[$1]++
    at[$1, count[$1]] = $3 + 0
}

END {
    if (failed) exit 2
    if (table) {
        if (!header) fail("empty table")
        if (rows != codes) fail("table has " rows " steps, expected " codes)
        print_table("", value, 4)
        exit 0
    }
    for (name in known) if (count[name] < 2) fail("fewer than two rises of " name)

    for (step = 0; step < codes; step++) {
        from = start + step * window
        to = from + window
        for (k = 1; k <= wanted; k++) {
            name = clock[k]
            edge = -1
            for (e = 1; e <= count[name]; e++) {
                if (at[name, e] < from + settle) continue
                if (at[name, e] < to) edge = at[name, e]
                break
            }
            if (edge < 0) fail("no rise of " name " between the settle and the end of step " step)
            base = -1
            for (e = 1; e <= count[reference]; e++) {
                if (at[reference, e] > edge) break
                base = at[reference, e]
            }
            if (base < 0) fail("no rise of " reference " before " name " in step " step)
            phase = (edge - base) * 1e12
            phase -= (period * 1e12) * int(phase / (period * 1e12))
            phases[name, step] = phase
            # Duty from the pulse after the rise, or from the low pulse before it
            high = -1
            for (f = 1; f <= falls[name] && fallat[name, f] <= edge; f++) continue
            if (f <= falls[name] && fallat[name, f] < to) high = fallat[name, f] - edge
            else if (f > 1 && fallat[name, f - 1] >= from + settle) high = period - (edge - fallat[name, f - 1])
            if (duty != "" && high < 0) fail("no settled pulse of " name " next to its rise in step " step)
            duties[name, step] = (high - period / 2) * 1e12
        }
    }
    print_table("", phases, 3)
    if (duty != "") print_table(duty, duties, 3)
}

# Rows of code and each column's value from VALUES[clock, step], to FILE or stdout
function print_table(file, values, digits,    line, code, k, name) {
    line = "# code"
    for (k = 1; k <= columns; k++) line = line " " column[k]
    if (file == "") print line; else print line > file
    for (code = 0; code < codes * cells; code++) {
        line = code
        for (k = 1; k <= columns; k++) {
            name = source[k, int(code / codes)]
            line = line sprintf(" %." digits "f", values[name, code % codes])
        }
        if (file == "") print line; else print line > file
    }
}
