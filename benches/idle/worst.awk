# Largest figure of each group, from lines "NAME = VALUE".
# Usage: awk -v prefix=P -v groups="GROUP:NAME/NAME/...,..." -f worst.awk FILE...
# Figure NAME is read as P_NAME_ps. Prints "P_GROUP_ps = X" for each group, the largest of its
# names, then "P_ps = X", the largest of all. Every name must appear exactly once.

function fail(message) {
    print "worst.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (prefix == "") fail("no prefix given")
    if (groups == "") fail("no groups given")
    count = split(groups, entry, ",")
    for (g = 1; g <= count; g++) {
        if (split(entry[g], part, ":") != 2 || part[1] == "" || part[2] == "") fail("bad group '" entry[g] "'")
        group[g] = part[1]
        members[g] = split(part[2], list, "/")
        for (m = 1; m <= members[g]; m++) {
            if (list[m] == "") fail("empty name in group '" entry[g] "'")
            member[g, m] = prefix "_" list[m] "_ps"
            wanted[member[g, m]] = 1
        }
    }
}

NF == 3 && $2 == "=" && ($1 in wanted) {
    if ($3 !~ number) fail("not a number for " $1 ": " $3)
    if ($1 in value) fail("two values for " $1)
    value[$1] = $3 + 0
}

END {
    if (failed) exit 2
    for (g = 1; g <= count; g++) {
        for (m = 1; m <= members[g]; m++) {
            if (!(member[g, m] in value)) fail("no " member[g, m])
            if (m == 1 || value[member[g, m]] > largest) largest = value[member[g, m]]
        }
        printf "%s_%s_ps = %.1f\n", prefix, group[g], largest
        if (g == 1 || largest > all) all = largest
    }
    printf "%s_ps = %.1f\n", prefix, all
}
