# Record of the forwarded clock's last period at the RX pads, from the forwarded clock run.
# Usage: awk -v period=250e-12 -v threshold=VDD/2 [-v harmonics=N] [-v repeat_ps=0.05]
#            [-v repeat_v=2e-3] [-v fit_v=2e-3] [-v fit_ps=0.02] -f period.awk DATA
# DATA is a wrdata file (wr_singlescale, wr_vecnames) of time, v(ck0), v(rx_clkp) and
# v(rx_clkn) on an even time grid that ends a whole period after the record starts.
# The last period is the record; the one before it must repeat it: each pad within
# repeat_v at every point, and every crossing (p and n at the threshold, p - n at 0, ck0
# rises) within repeat_ps. The record is each pad's Fourier series up to the harmonic
# count, which must give every point within fit_v and every p - n crossing within fit_ps.
# Prints "period", "from" (the record's start), "ck0" (a TX ck0 rise in the record),
# "harmonics", then "harmonic K P_COS P_SIN N_COS N_SIN" for K = 0.., the pads' voltage at
# T being the sum over K of COS*cos(2 pi K (T - from)/period) + SIN*sin(...). Notes on the
# repeat and the fit go to stderr.

function fail(message) {
    print "period.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function abs(x) { return x < 0 ? -x : x }

# Crossings of VALUES[first..first+count-1] (and VALUES[first+count] closing the period)
# through LEVEL, as times from the period's start, into LIST; returns their number.
# Rises are listed as positive times, falls as negative (time + 1 s, so 0 stays a rise).
function crossings(values, first, count, level, list, rising_only,    j, n, a, b, t) {
    n = 0
    for (j = 0; j < count; j++) {
        a = values[first + j] - level
        b = values[first + j + 1] - level
        if (a < 0 && b >= 0) { t = (j + a / (a - b)) * step; list[++n] = t }
        else if (!rising_only && a >= 0 && b < 0) { t = (j + a / (a - b)) * step; list[++n] = -(t + 1) }
    }
    return n
}

# Largest difference between two crossing lists of one kind, or fail on unequal counts
function compare(name, what, n1, list1, n2, list2,    k, d, worst) {
    if (n1 != n2) fail(name " crosses " n1 " times in one period and " n2 " in the " what)
    worst = 0
    for (k = 1; k <= n1; k++) {
        if ((list1[k] < 0) != (list2[k] < 0)) fail(name " crossings change direction in the " what)
        d = abs(list1[k] - list2[k])
        if (d > worst) worst = d
    }
    return worst
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (period !~ number || period <= 0) fail("period must be a positive number")
    if (threshold !~ number) fail("threshold must be a number")
    if (harmonics == "") harmonics = 60
    if (repeat_ps == "") repeat_ps = 0.05
    if (repeat_v == "") repeat_v = 2e-3
    if (fit_v == "") fit_v = 2e-3
    if (fit_ps == "") fit_ps = 0.02
    if (harmonics !~ /^[0-9]+$/ || harmonics < 1) fail("harmonics must be a positive count")
    if (repeat_ps !~ number || repeat_v !~ number || fit_v !~ number || fit_ps !~ number) fail("bounds must be numbers")
}

# HEADER
NR == 1 {
    if (NF != 4 || $1 != "time" || $2 != "v(ck0)" || $3 != "v(rx_clkp)" || $4 != "v(rx_clkn)")
        fail("expected the columns time v(ck0) v(rx_clkp) v(rx_clkn), got: " $0)
    next
}

# ROWS
{
    if (NF != 4) fail("line " NR " has " NF " fields, expected 4")
    for (field = 1; field <= 4; field++) if ($field !~ number) fail("not a number in line " NR ": " $field)
    rows++
    time[rows] = $1 + 0
    ck[rows] = $2 + 0
    p[rows] = $3 + 0
    n[rows] = $4 + 0
    d[rows] = $3 - $4
}

END {
    if (failed) exit 2
    if (rows < 3) fail("fewer than three rows")
    step = time[2] - time[1]
    if (step <= 0) fail("time does not advance")
    for (r = 2; r <= rows; r++)
        if (abs(time[r] - time[r - 1] - step) > 1e-3 * step) fail("uneven time grid at line " r + 1)
    points = period / step
    if (abs(points - int(points + 0.5)) > 1e-6) fail("the period is not a whole number of time steps")
    points = int(points + 0.5)
    if (rows < 2 * points + 1) fail("fewer than two periods of data")

    # REPEAT
    # Row last is the end of the record, first its start, before the start of the period before.
    last = rows
    first = last - points
    before = first - points
    worst_v = 0
    for (j = 0; j <= points; j++) {
        if (abs(p[first + j] - p[before + j]) > worst_v) worst_v = abs(p[first + j] - p[before + j])
        if (abs(n[first + j] - n[before + j]) > worst_v) worst_v = abs(n[first + j] - n[before + j])
    }
    worst_ps = 0
    np1 = crossings(p, first, points, threshold, p1); np0 = crossings(p, before, points, threshold, p0)
    nn1 = crossings(n, first, points, threshold, n1); nn0 = crossings(n, before, points, threshold, n0)
    nd1 = crossings(d, first, points, 0, d1); nd0 = crossings(d, before, points, 0, d0)
    nc1 = crossings(ck, first, points, threshold, c1, 1); nc0 = crossings(ck, before, points, threshold, c0, 1)
    if (nd1 < 2) fail("p - n crosses zero " nd1 " times in the last period, not twice or more")
    if (nc1 != 1) fail("ck0 rises " nc1 " times in the last period, not once")
    w = compare("rx_clkp", "period before", np1, p1, np0, p0); if (w > worst_ps) worst_ps = w
    w = compare("rx_clkn", "period before", nn1, n1, nn0, n0); if (w > worst_ps) worst_ps = w
    w = compare("p - n", "period before", nd1, d1, nd0, d0); if (w > worst_ps) worst_ps = w
    w = compare("ck0", "period before", nc1, c1, nc0, c0); if (w > worst_ps) worst_ps = w
    printf "period.awk: the last two periods differ by %.4f mV and %.4f ps at most\n", worst_v * 1e3, worst_ps * 1e12 > "/dev/stderr"
    if (worst_v > repeat_v) fail(sprintf("the forwarded clock does not repeat: %.4f mV between its last two periods, bound %.4f mV", worst_v * 1e3, repeat_v * 1e3))
    if (worst_ps > repeat_ps * 1e-12) fail(sprintf("the forwarded clock does not repeat: %.4f ps between its last two periods, bound %.4f ps", worst_ps * 1e12, repeat_ps))

    # FOURIER SERIES
    if (2 * harmonics >= points) fail("more harmonics than the grid holds")
    pi = atan2(0, -1)
    for (k = 0; k <= harmonics; k++) {
        pc[k] = ps[k] = nc[k] = ns[k] = 0
        for (j = 0; j < points; j++) {
            c = cos(2 * pi * k * j / points)
            s = sin(2 * pi * k * j / points)
            pc[k] += p[first + j] * c; ps[k] += p[first + j] * s
            nc[k] += n[first + j] * c; ns[k] += n[first + j] * s
        }
        scale = (k == 0 ? 1 : 2) / points
        pc[k] *= scale; ps[k] *= scale; nc[k] *= scale; ns[k] *= scale
    }

    # FIT
    worst_fit = 0
    for (j = 0; j <= points; j++) {
        fp = fn = 0
        for (k = 0; k <= harmonics; k++) {
            c = cos(2 * pi * k * j / points)
            s = sin(2 * pi * k * j / points)
            fp += pc[k] * c + ps[k] * s
            fn += nc[k] * c + ns[k] * s
        }
        if (abs(fp - p[first + j]) > worst_fit) worst_fit = abs(fp - p[first + j])
        if (abs(fn - n[first + j]) > worst_fit) worst_fit = abs(fn - n[first + j])
        fd[first + j] = fp - fn
    }
    nf = crossings(fd, first, points, 0, f1)
    worst_fit_ps = compare("p - n", "Fourier series", nd1, d1, nf, f1)
    printf "period.awk: %d harmonics give every point within %.4f mV and p - n crossings within %.4f ps\n", harmonics, worst_fit * 1e3, worst_fit_ps * 1e12 > "/dev/stderr"
    if (worst_fit > fit_v) fail(sprintf("%d harmonics miss a point by %.4f mV, bound %.4f mV", harmonics, worst_fit * 1e3, fit_v * 1e3))
    if (worst_fit_ps > fit_ps * 1e-12) fail(sprintf("%d harmonics move a crossing by %.4f ps, bound %.4f ps", harmonics, worst_fit_ps * 1e12, fit_ps))

    # RECORD
    printf "period %.6e\n", period
    printf "from %.9e\n", time[first]
    printf "ck0 %.9e\n", time[first] + c1[1]
    printf "harmonics %d\n", harmonics
    for (k = 0; k <= harmonics; k++) printf "harmonic %d %.9e %.9e %.9e %.9e\n", k, pc[k], ps[k], nc[k], ns[k]
}
