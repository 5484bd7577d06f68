# Phase, DNL, INL and monotonicity of the 64 pi codes from lines
# "pi_result CODE DELAY_PS SWING_V CURRENT_A NBIAS_V"; the clock period is 250 ps.

function fail(message) {
    print "analyse.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function wrap(step) {
    while (step > 180) step -= 360
    while (step <= -180) step += 360
    return step
}

BEGIN {
    period = 250
    lsb = 360 / 64
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
}

# READ
NF == 0 { next }
{
    if ($1 != "pi_result" || NF != 6) fail("garbled line " NR ": " $0)
    for (field = 2; field <= 6; field++)
        if ($field !~ number) fail("not a number in line " NR ": " $field)
    code = $2 + 0
    if (code != int(code) || code < 0 || code > 63) fail("bad code in line " NR ": " $2)
    if (code in delay) fail("code " code " given twice")
    delay[code] = $3
    swing[code] = $4
    current[code] = $5
    nbias[code] = $6
    count++
}

END {
    if (failed) exit 2
    if (count != 64) fail("expected 64 codes, got " count + 0)

    # PHASE AGAINST THE I INPUT
    for (code = 0; code < 64; code++) {
        phase[code] = (delay[code] % period + period) % period * 360 / period
        printf "phase_deg_%d = %.3f\n", code, phase[code]
    }

    # UNWRAP FROM CODE 0
    unwrapped[0] = phase[0]
    for (code = 1; code < 64; code++)
        unwrapped[code] = unwrapped[code - 1] + wrap(phase[code] - phase[code - 1])

    # STEPS, including the wrap from 63 back to 0
    nonmonotonic = 0
    dnl = 0
    for (code = 1; code <= 64; code++) {
        if (code < 64) step = unwrapped[code] - unwrapped[code - 1]
        else step = wrap(phase[0] - phase[63])
        if (step <= 0) nonmonotonic++
        error = step / lsb - 1
        if (error < 0) error = -error
        if (error > dnl) dnl = error
    }
    turns = (unwrapped[63] + wrap(phase[0] - phase[63]) - unwrapped[0]) / 360

    # INL AGAINST THE IDEAL SLOPE, offset by the mean
    mean = 0
    for (code = 0; code < 64; code++) mean += (unwrapped[code] - lsb * code) / 64
    inl = 0
    for (code = 0; code < 64; code++) {
        error = unwrapped[code] - lsb * code - mean
        if (error < 0) error = -error
        if (error > inl) inl = error
    }

    # INL AGAINST THE BEST-FIT LINE
    sumx = 0; sumy = 0; sumxx = 0; sumxy = 0
    for (code = 0; code < 64; code++) {
        sumx += code; sumy += unwrapped[code]
        sumxx += code * code; sumxy += code * unwrapped[code]
    }
    slope = (64 * sumxy - sumx * sumy) / (64 * sumxx - sumx * sumx)
    offset = (sumy - slope * sumx) / 64
    inlfit = 0
    for (code = 0; code < 64; code++) {
        error = unwrapped[code] - slope * code - offset
        if (error < 0) error = -error
        if (error > inlfit) inlfit = error
    }

    # SWING AND CURRENT
    swingmin = swing[0]; swingmax = swing[0]; currentmean = 0
    for (code = 0; code < 64; code++) {
        if (swing[code] < swingmin) swingmin = swing[code]
        if (swing[code] > swingmax) swingmax = swing[code]
        currentmean += current[code] / 64
    }

    printf "turns = %.3f\n", turns
    printf "nonmonotonic_steps = %d\n", nonmonotonic
    printf "dnl_lsb = %.3f\n", dnl
    printf "inl_deg = %.3f\n", inl
    printf "inl_fit_deg = %.3f\n", inlfit
    printf "fit_slope_deg = %.4f\n", slope
    printf "swing_min_v = %.4f\n", swingmin
    printf "swing_max_v = %.4f\n", swingmax
    printf "supply_ua = %.1f\n", currentmean * 1e6
    printf "nbias_v = %.4f\n", nbias[0]
}
