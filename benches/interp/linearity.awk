# Monotonicity and INL of interpolator clocks over the 64 codes, from a phase table
# ("# code NAME ..." then one row a code, phases in ps modulo the period).
# Usage: awk -v clocks="d0,d90,e0,e90" [-v period=250] [-v names=half] -f linearity.awk phases.table
# Prints per clock nonmonotonic_steps_NAME and inl_deg_NAME, and the worst of them as
# nonmonotonic_steps and inl_deg; with names=half, nonmonotonic_steps_half_NAME,
# inl_half_deg_NAME, turn_half_deg_NAME, nonmonotonic_steps_half and inl_half_deg.
# INL is against the ideal step of 360/64 degrees, offset by the mean error. A step counts as nonmonotonic when the phase does not advance,
# the step from code 63 back to 0 included.

function fail(message) {
    print "linearity.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function wrap(step) {
    while (step > 180) step -= 360
    while (step <= -180) step += 360
    return step
}

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (period == "") period = 250
    if (period !~ number || period <= 0) fail("bad period " period)
    if (clocks == "") fail("no clocks given")
    wanted = split(clocks, clock, ",")
    lsb = 360 / 64
    if (names == "") { steps_name = "nonmonotonic_steps"; inl_name = "inl_deg"; turn_name = "turn_deg" }
    else if (names == "half") { steps_name = "nonmonotonic_steps_half"; inl_name = "inl_half_deg"; turn_name = "turn_half_deg" }
    else fail("names must be empty or half, got " names)
}

# HEADER
NR == 1 {
    if ($1 != "#" || $2 != "code") fail("first line must be '# code ...'")
    fields = NF - 1
    for (k = 1; k <= wanted; k++) {
        for (field = 3; field <= NF; field++)
            if ($field == clock[k]) column[k] = field - 1
        if (!(k in column)) fail("no column " clock[k])
    }
    next
}

# ROWS
NF == 0 { fail("empty line " NR) }
{
    if (NF != fields) fail("line " NR " has " NF " fields, expected " fields)
    for (field = 1; field <= NF; field++)
        if ($field !~ number) fail("not a number in line " NR ": " $field)
    code = $1 + 0
    if (code != int(code) || code < 0 || code > 63) fail("bad code in line " NR ": " $1)
    if (code in seen) fail("code " code " given twice")
    seen[code] = 1
    rows++
    for (k = 1; k <= wanted; k++) phase[k, code] = $(column[k]) * 360 / period
}

END {
    if (failed) exit 2
    if (rows != 64) fail("expected 64 codes, found " rows + 0)

    worststeps = 0
    worstinl = 0
    for (k = 1; k <= wanted; k++) {
        unwrapped[0] = phase[k, 0]
        steps = 0
        for (code = 1; code <= 64; code++) {
            step = wrap(phase[k, code % 64] - phase[k, code - 1])
            if (step <= 0) steps++
            if (code < 64) unwrapped[code] = unwrapped[code - 1] + step
            else turn = unwrapped[63] + step - unwrapped[0]
        }

        mean = 0
        for (code = 0; code < 64; code++) mean += (unwrapped[code] - lsb * code) / 64
        inl = 0
        for (code = 0; code < 64; code++) {
            error = unwrapped[code] - lsb * code - mean
            if (error < 0) error = -error
            if (error > inl) inl = error
        }
        printf "%s_%s = %d\n", steps_name, clock[k], steps
        printf "%s_%s = %.3f\n", inl_name, clock[k], inl
        printf "%s_%s = %.2f\n", turn_name, clock[k], turn
        if (steps > worststeps) worststeps = steps
        if (inl > worstinl) worstinl = inl
    }
    printf "%s = %d\n", steps_name, worststeps
    printf "%s = %.3f\n", inl_name, worstinl
}
