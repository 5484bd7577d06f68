# Idle supply currents from an ngspice wrdata file (wr_singlescale, wr_vecnames) whose
# columns are supply currents in amperes, positive into the block.
# Usage: awk [-v from=S] -v until=T -v groups="NAME:COLUMN/COLUMN/...,..." -f currents.awk FILE
# Each column is averaged over the samples from S (default 0) to before T (seconds), and each
# group prints the largest of its columns in uA as "idle_current_NAME_ua = X".

function fail(message) {
    print "currents.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (until !~ number || until <= 0) fail("until must be a positive time, got '" until "'")
    if (from == "") from = 0
    if (from !~ number || from >= until) fail("from must be a time before until, got '" from "'")
    if (groups == "") fail("no groups given")
    count = split(groups, entry, ",")
    for (g = 1; g <= count; g++) {
        if (split(entry[g], part, ":") != 2 || part[1] == "" || part[2] == "") fail("bad group '" entry[g] "'")
        group[g] = part[1]
        members[g] = split(part[2], list, "/")
        for (m = 1; m <= members[g]; m++) {
            if (list[m] == "") fail("empty column in group '" entry[g] "'")
            member[g, m] = list[m]
        }
    }
}

# HEADER
NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (field = 2; field <= NF; field++) column[$field] = field
    for (g = 1; g <= count; g++)
        for (m = 1; m <= members[g]; m++)
            if (!(member[g, m] in column)) fail("no column " member[g, m])
    fields = NF
    next
}

# ROWS
{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    for (field = 1; field <= NF; field++)
        if ($field !~ number) fail("not a number in line " NR ": " $field)
    if ($1 < from || $1 >= until) next
    samples++
    for (field = 2; field <= NF; field++) sum[field] += $field
}

END {
    if (failed) exit 2
    if (NR < 1) fail("empty input")
    if (samples < 2) fail("fewer than two samples from " from " s to " until " s")
    for (g = 1; g <= count; g++) {
        for (m = 1; m <= members[g]; m++) {
            value = sum[column[member[g, m]]] / samples
            if (m == 1 || value > largest) largest = value
        }
        printf "idle_current_%s_ua = %.3f\n", group[g], largest * 1e6
    }
}
