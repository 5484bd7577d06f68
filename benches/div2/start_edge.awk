# div2 start after each release, from crossing lines "NAME rise|fall TIME" of
# ckdiff (ckp - ckn), idiff (i - ib), rst, first (the synchroniser's first stage) and hold.
# Usage: awk -v releases=N -f start_edge.awk CROSSINGS
#
# The start edge counts ckp rises after the one that the first stage took the release on,
# up to and including the one that makes i rise. A release that finds no such edge, a start
# that is not followed by a rise of i two ckp rises later, or a rise of i while the force
# is on counts as a miss.

function fail(message) {
    print "start_edge.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

# Index of the first crossing of list NAME after time T, or 0
function after(list, t,    k) {
    for (k = 1; k <= count[list]; k++)
        if (at[list, k] > t) return k
    return 0
}

# Number of ckp rises in the open interval (FROM, TO)
function rises_between(from, to,    k, n) {
    n = 0
    for (k = 1; k <= count["ckrise"]; k++)
        if (at["ckrise", k] > from && at["ckrise", k] < to) n++
    return n
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (releases !~ /^[0-9]+$/ || releases < 1) fail("releases must be a positive count")
    known["ckdiff"] = known["idiff"] = known["rst"] = known["first"] = known["hold"] = 1
}

# READ
NF == 0 { next }
{
    if (NF != 3 || !($1 in known) || ($2 != "rise" && $2 != "fall") || $3 !~ number)
        fail("garbled line " NR ": " $0)
    list = ($1 == "ckdiff" ? "ck" : $1) $2
    count[list]++
    at[list, count[list]] = $3 + 0
    if (count[list] > 1 && at[list, count[list]] < at[list, count[list] - 1]) fail("crossings out of order in line " NR)
}

END {
    if (failed) exit 2
    if (count["rstfall"] != releases) fail("expected " releases " releases, found " count["rstfall"] + 0)
    if (count["ckrise"] < 4) fail("fewer than four ckp rises")
    period = (at["ckrise", count["ckrise"]] - at["ckrise", 1]) / (count["ckrise"] - 1)

    misses = 0
    for (r = 1; r <= releases; r++) {
        release = at["rstfall", r]
        # The next release ends the search for this one's capture and force
        k = after("rstfall", release)
        window = k ? at["rstfall", k] : 1e9

        k = after("firstfall", release)
        if (!k || at["firstfall", k] > window) { misses++; print "note release " r ": first stage never fell"; continue }
        taken = at["firstfall", k]

        # The capturing ckp rise is the last one before the first stage fell
        capture = -1
        for (e = 1; e <= count["ckrise"]; e++) if (at["ckrise", e] < taken) capture = at["ckrise", e]
        if (capture < 0) { misses++; print "note release " r ": no ckp rise before the first stage fell"; continue }

        k = after("holdfall", taken)
        if (!k || at["holdfall", k] > window) { misses++; print "note release " r ": force never fell"; continue }
        forced = at["holdfall", k]

        # i must start and divide before the force returns
        k = after("holdrise", forced)
        if (k && at["holdrise", k] < window) window = at["holdrise", k]

        k = after("idiffrise", forced)
        if (!k || at["idiffrise", k] > window) { misses++; print "note release " r ": i never rose"; continue }
        start = at["idiffrise", k]
        if (k + 1 > count["idiffrise"] || at["idiffrise", k + 1] > window) {
            misses++; print "note release " r ": no second rise of i"; continue
        }
        if (rises_between(start, at["idiffrise", k + 1]) != 2) {
            misses++; print "note release " r ": i did not divide by two after its start"; continue
        }

        edge = rises_between(capture, start)
        delay = rises_between(release, start)
        if (!started || edge < edgemin) edgemin = edge
        if (!started || edge > edgemax) edgemax = edge
        if (!started || delay < delaymin) delaymin = delay
        if (!started || delay > delaymax) delaymax = delay
        started = 1

        # Force release against ckp's high phase, where the master is opaque
        rise = -1
        for (e = 1; e <= count["ckrise"]; e++) if (at["ckrise", e] <= forced) rise = at["ckrise", e]
        k = after("ckfall", rise)
        if (rise < 0 || !k) { misses++; print "note release " r ": no ckp edges around the force"; continue }
        lag = forced - rise
        margin = at["ckfall", k] - forced
        if (!(lagmax_set) || lag > lagmax) { lagmax = lag; lagmax_set = 1 }
        if (!(margin_set) || margin < marginmin) { marginmin = margin; margin_set = 1 }

        # i stays low from one period after the force returns until this release's start
        k = after("holdrise", (r > 1 ? at["rstfall", r - 1] : 0))
        if (k && at["holdrise", k] < release) {
            held = at["holdrise", k] + period
            e = after("idiffrise", held)
            if (e && at["idiffrise", e] < forced) { misses++; print "note release " r ": i rose while the force was on" }
        }
        printf "release %d at %.2f ps: start edge %d, %d ckp rises after the release, force %.2f ps after the rise\n", r, release * 1e12, edge, delay, lag * 1e12
    }

    printf "div2_releases = %d\n", releases
    printf "div2_start_edge_misses = %d\n", misses
    if (started) {
        printf "div2_start_edge_min = %d\n", edgemin
        printf "div2_start_edge_max = %d\n", edgemax
        printf "div2_release_edges_min = %d\n", delaymin
        printf "div2_release_edges_max = %d\n", delaymax
        printf "div2_force_after_rise_ps = %.2f\n", lagmax * 1e12
        printf "div2_force_margin_ps = %.2f\n", marginmin * 1e12
    }
}
