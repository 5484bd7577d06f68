# Usage: awk -v half=V -v n1=S -v n2=S -v window=PS -v baseline=V -v high=V -v search=S -v sample=S
#            -v rise=S -v planned=S -v tolerance=S -v table=FILE -f pulse_table.awk PULSE_RECORD STATIC_RECORD > FIGURES
# sample is the TX ck2 rise that samples the pulse's word. rise is the first ck2 rise of the
# data run, which must lie within tolerance of the planned rise the words were placed for.
function number(x) { return x ~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ }
function fail(message) { print "tables/pulse: " message > "/dev/stderr"; bad = 1; exit 1 }
function at(series, t, rows,   i, f) {
    i = int((t - time[0]) / step); f = (t - time[0]) / step - i
    if (i < 0 || i + 1 >= rows) fail("time " t " outside the records")
    return series[i] + f * (series[i + 1] - series[i])
}
FNR == 1 {
    file++
    if ($1 != "time" || NF != 4 - file) fail(FILENAME ": unexpected columns " $0)
    next
}
{
    if (NF != 4 - file) fail(FILENAME ":" FNR ": " NF " fields")
    for (k = 1; k <= NF; k++) if (!number($k)) fail(FILENAME ":" FNR ": cannot read " $k)
}
file == 1 { time[FNR - 2] = $1; pad[FNR - 2] = $2; clock[FNR - 2] = $3; pulse_rows = FNR - 1 }
file == 2 {
    if ($1 != time[FNR - 2]) fail("records on different grids at " FILENAME ":" FNR)
    static[FNR - 2] = $2; static_rows = FNR - 1
}
END {
    if (bad) exit 1
    if (file != 2) fail("expected two records")
    if (!number(rise) || !number(planned) || !number(tolerance)) fail("no ck2 rise, planned rise or tolerance ('" rise "', '" planned "', '" tolerance "')")
    if (rise - planned >= tolerance || planned - rise >= tolerance)
        fail(sprintf("first ck2 rise at %.1f ps, %.1f ps or more from the %.1f ps the words were placed for", 1e12 * rise, 1e12 * tolerance, 1e12 * planned))
    if (!(high > baseline + 0.3)) fail("ones level " high " V is not above zeros level " baseline " V")
    step = time[1] - time[0]

    # Data slot: the pad crossing half way to the ones level, and the ck0 rise before it
    level = baseline + (high - baseline) / 2
    crossing = -1
    for (i = int((search - time[0]) / step); i + 1 < pulse_rows; i++)
        if (pad[i] < level && pad[i + 1] >= level) {
            crossing = time[i] + step * (level - pad[i]) / (pad[i + 1] - pad[i])
            break
        }
    if (crossing < 0) fail("the data pulse never reaches half the swing at the pad")
    launch = -1
    for (i = 0; i + 1 < pulse_rows && time[i + 1] < crossing; i++)
        if (clock[i] < half && clock[i + 1] >= half)
            launch = time[i] + step * (half - clock[i]) / (clock[i + 1] - clock[i])
    if (launch < 0) fail("no ck0 rise before the data pulse")

    # TX pipeline: the ck0 rise at or before the word's sampling ck2 rise to the slot's launching ck0 rise
    if (!number(sample) || sample >= launch) fail("no sampling ck2 rise before the slot (sample '" sample "')")
    word_clock = -1
    for (i = 0; i + 1 < pulse_rows && time[i + 1] <= sample; i++)
        if (clock[i] < half && clock[i + 1] >= half)
            word_clock = time[i] + step * (half - clock[i]) / (clock[i + 1] - clock[i])
    if (word_clock < 0) fail("no ck0 rise before the sampling ck2 rise")
    for (t = -300; t < 0; t++) {
        settle = at(pad, launch + t * 1e-12, pulse_rows) - baseline
        if (settle > 0.5e-3 || settle < -0.5e-3) fail(sprintf("pad %.2f mV off the zeros level %d ps before the pulse", 1e3 * settle, -t))
    }

    print "# time_ps data_mv neighbour1_mv neighbour2_mv" > table
    for (t = 0; t < window; t++) {
        data = at(pad, launch + t * 1e-12, pulse_rows) - baseline
        first = at(static, n1 + t * 1e-12, static_rows) - baseline
        second = at(static, n2 + t * 1e-12, static_rows) - baseline
        printf "%d %.4f %.4f %.4f\n", t, 1e3 * data, 1e3 * first, 1e3 * second > table
    }
    printf "baseline_mv = %.3f\nhigh_mv = %.3f\nslot_delay_ps = %.3f\n", 1e3 * baseline, 1e3 * high, 1e12 * (crossing - launch)
    printf "tx_pipeline_ps = %.3f\n", 1e12 * (launch - word_clock)
}
