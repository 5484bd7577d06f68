# Tail headroom and current of CML tails, from an ngspice wrdata file (wr_singlescale,
# wr_vecnames) with columns NAME_vds, NAME_vdsat and NAME_ids for each tail.
# Usage: awk -v tails="NAME:BLOCK:FINS,..." -v reference=NAME -v start=S -f headroom.awk FILE
# Over the samples from S on it prints, for each tail, its least vds - vdsat in mV and its
# mean current over FINS times the reference tail's mean current per fin; then the least
# headroom of each block and of all tails.

function fail(message) {
    print "headroom.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (start !~ number) fail("start must be a number")
    if (tails == "") fail("no tails given")
    count = split(tails, spec, ",")
    for (k = 1; k <= count; k++) {
        if (split(spec[k], part, ":") != 3 || part[1] == "" || part[2] !~ /^[a-z0-9_]+$/ || part[3] !~ /^[1-9][0-9]*$/)
            fail("bad tail spec '" spec[k] "'")
        if (part[1] in index_of) fail("tail " part[1] " given twice")
        name[k] = part[1]
        block[k] = part[2]
        fins[k] = part[3] + 0
        index_of[part[1]] = k
    }
    if (!(reference in index_of)) fail("reference tail '" reference "' is not among the tails")
}

# HEADER
NR == 1 {
    if ($1 != "time") fail("no vector names in the first line")
    for (field = 2; field <= NF; field++) column_of[$field] = field
    for (k = 1; k <= count; k++) {
        for (quantity = 1; quantity <= 3; quantity++) {
            label = name[k] "_" (quantity == 1 ? "vds" : quantity == 2 ? "vdsat" : "ids")
            if (!(label in column_of)) fail("no column " label)
            column[k, quantity] = column_of[label]
        }
    }
    fields = NF
    next
}

{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    if ($1 !~ number) fail("not a number in line " NR ": " $1)
    if ($1 + 0 < start + 0) next
    samples++
    for (k = 1; k <= count; k++) {
        vds = $(column[k, 1]); vdsat = $(column[k, 2]); ids = $(column[k, 3])
        if (vds !~ number || vdsat !~ number || ids !~ number) fail("not a number in line " NR " for tail " name[k])
        headroom = vds - vdsat
        if (samples == 1 || headroom < least[k]) least[k] = headroom
        current[k] += ids
    }
}

END {
    if (failed) exit 2
    if (samples < 2) fail("fewer than 2 samples from " start " s on")
    reference_k = index_of[reference]
    unit = current[reference_k] / samples / fins[reference_k]
    if (unit <= 0) fail("reference tail " reference " carries no current")
    printf "tail_unit_ua = %.2f\n", unit * 1e6
    for (k = 1; k <= count; k++) {
        printf "tail_%s_headroom_mv = %.1f\n", name[k], least[k] * 1e3
        printf "tail_%s_current = %.3f\n", name[k], current[k] / samples / (fins[k] * unit)
        if (!(block[k] in worst) || least[k] < worst[block[k]]) worst[block[k]] = least[k]
        if (!seen[block[k]]++) order[++blocks] = block[k]
        if (k == 1 || least[k] < overall) { overall = least[k]; overall_name = name[k] }
    }
    for (b = 1; b <= blocks; b++) printf "tail_headroom_%s_mv = %.1f\n", order[b], worst[order[b]] * 1e3
    printf "tail_headroom_mv = %.1f\n", overall * 1e3
    printf "# least headroom: %s\n", overall_name
}
