# Figures of the tx bench from its waveforms.
# Usage: awk -v vdd=V -v from=PS -v first=PS -v charge=FILE -f analyse.awk bits.txt waves.txt
# waves.txt columns: time txdq rxdq rxclkp rxclkn lane0 ck0 ck2, from wrdata with one scale.
# Clock timing: ck0 rises at 200 ps + n*250 ps, ck2 at first + n*500 ps.

function fail(message) {
    print "analyse.awk: " message > "/dev/stderr"
    failed = 1
    exit 2
}

function wrap(x, period) {
    x = x - period * int(x / period)
    if (x < 0) x += period
    return x
}

# Value of column c at time t, linear between rows
function value_at(c, t,    i) {
    i = int((t - time[0]) / step)
    if (i < 0 || i + 1 >= rows) return "none"
    return wave[c, i] + (wave[c, i + 1] - wave[c, i]) * (t - time[i]) / step
}

# Crossings of column c through level after time start; fills cross_t and cross_dir, returns the count
function crossings(c, level, start,    i, n, a, b, t) {
    n = 0
    for (i = 1; i < rows; i++) {
        if (time[i] < start) continue
        a = wave[c, i - 1] - level
        b = wave[c, i] - level
        if ((a < 0 && b >= 0) || (a > 0 && b <= 0)) {
            t = time[i - 1] + step * a / (a - b)
            n++
            cross_t[n] = t
            cross_dir[n] = (b > a) ? 1 : -1
        }
    }
    return n
}

FNR == NR {
    if ($1 != "0" && $1 != "1") fail("bits file line " FNR " is not a bit: " $0)
    bit[bits++] = $1
    next
}

FNR == 1 && $1 !~ /^[-+0-9.eE]+$/ { next }

{
    if (NF != 8) fail("waves line " FNR " has " NF " fields, 8 expected")
    time[rows] = $1 * 1e12
    for (c = 2; c <= 8; c++) wave[c, rows] = $c
    rows++
}

END {
    if (failed) exit 2
    if (vdd == "" || from == "" || first == "" || charge == "") fail("vdd, from, first and charge must be given")
    if (bits < 127) fail("fewer than 127 bits in the bits file")
    if (rows < 1000) fail("waves has only " rows " rows")
    step = (time[rows - 1] - time[0]) / (rows - 1)
    if (step <= 0 || step > 1) fail("waves step " step " ps is not in (0, 1]")
    stop = time[rows - 1]
    if (from + 2000 > stop) fail("from " from " ps leaves under 2 ns of waves")
    ui = 62.5
    half = vdd / 2

    # CLOCK REPLICA: SLOT WIDTHS AT THE RX PAD
    # Rising crossings of the 1010 line start slots 0 and 2; slot 0 is the one in the first half period after ck0.
    n = crossings(4, half, from)
    if (n < 16) fail("only " n " clock crossings at the rx pad")
    for (i = 1; i <= n; i++) { clock_t[i] = cross_t[i]; clock_dir[i] = cross_dir[i] }
    clock_n = n
    first_rise = 0
    for (i = 1; i <= clock_n; i++) {
        if (clock_dir[i] == 1 && wrap(clock_t[i] - 200, 250) < 125) { first_rise = i; break }
    }
    if (first_rise == 0) fail("no slot 0 rising edge on the clock line")
    slot0_phase = wrap(clock_t[first_rise] - 200, 250)
    for (k = 0; k < 4; k++) { width_sum[k] = 0; width_count[k] = 0 }
    for (i = first_rise; i < clock_n; i++) {
        k = (i - first_rise) % 4
        if (clock_dir[i] != ((k % 2 == 0) ? 1 : -1)) fail("clock line crossing " i " has the wrong direction")
        width_sum[k] += clock_t[i + 1] - clock_t[i]
        width_count[k]++
    }
    slot_error = 0
    for (k = 0; k < 4; k++) {
        if (width_count[k] < 4) fail("fewer than 4 widths of clock slot " k)
        width[k] = width_sum[k] / width_count[k]
        e = width[k] - ui; if (e < 0) e = -e
        if (e > slot_error) slot_error = e
    }
    duty_error = ((width[0] + width[2]) - (width[1] + width[3])) / 4
    if (duty_error < 0) duty_error = -duty_error

    # Differential clock at the rx pad
    for (i = 0; i < rows; i++) wave[9, i] = wave[4, i] - wave[5, i]
    n = crossings(9, 0, from)
    if (n < 16) fail("only " n " differential clock crossings")
    high_sum = 0; low_sum = 0; high_count = 0; low_count = 0
    for (i = 1; i < n; i++) {
        if (cross_dir[i] == 1) { high_sum += cross_t[i + 1] - cross_t[i]; high_count++ }
        else { low_sum += cross_t[i + 1] - cross_t[i]; low_count++ }
    }
    differential_duty_error = (high_sum / high_count - low_sum / low_count) / 2
    if (differential_duty_error < 0) differential_duty_error = -differential_duty_error

    # DATA: BIT ORDER AT THE RX PAD
    n = crossings(3, half, from)
    if (n < 20) fail("only " n " data crossings at the rx pad")
    # Circular mean of the crossing phase in the UI
    sx = 0; sy = 0
    for (i = 1; i <= n; i++) {
        angle = 6.283185307 * cross_t[i] / ui
        sx += cos(angle); sy += sin(angle)
    }
    data_phase = wrap(atan2(sy, sx) * ui / 6.283185307, ui)
    spread_low = 1e9; spread_high = -1e9
    for (i = 1; i <= n; i++) {
        d = wrap(cross_t[i] - data_phase + ui / 2, ui) - ui / 2
        if (d < spread_low) spread_low = d
        if (d > spread_high) spread_high = d
    }
    crossing_spread = spread_high - spread_low

    samples = 0
    for (t = data_phase + ui / 2; t < stop - ui; t += ui) {
        if (t < from) continue
        v = value_at(3, t)
        if (v == "none") continue
        sample_t[samples] = t
        sample_v[samples] = v
        sample_bit[samples] = (v > half) ? 1 : 0
        samples++
    }
    best_errors = -1
    for (offset = -samples; offset < bits; offset++) {
        compared = 0; errors = 0
        for (s = 0; s < samples; s++) {
            b = s + offset
            if (b < 0 || b >= bits) continue
            compared++
            if (sample_bit[s] != bit[b]) errors++
        }
        if (compared < 127) continue
        if (best_errors < 0 || errors < best_errors) { best_errors = errors; best_offset = offset; best_compared = compared }
    }
    if (best_errors < 0) fail("fewer than 127 bits could be compared")

    # Latency from the ck2 rise that samples word w to the start of its bit 0 at the rx pad
    for (s = 0; s < samples; s++) {
        b = s + best_offset
        if (b >= 0 && b % 8 == 0) break
    }
    word = (s + best_offset) / 8
    latency = sample_t[s] - ui / 2 - (first + 500 * word)
    word_slot = int(wrap(sample_t[s] - ui / 2 - 200 - slot0_phase + ui / 2, 250) / ui)
    skew = wrap(data_phase - 200 - slot0_phase + ui / 2, ui) - ui / 2

    # Vertical eye at the sampling instants
    high_min = 1e9; low_max = -1e9
    for (s = 0; s < samples; s++) {
        b = s + best_offset
        if (b < 0 || b >= bits) continue
        if (bit[b] == 1 && sample_v[s] < high_min) high_min = sample_v[s]
        if (bit[b] == 0 && sample_v[s] > low_max) low_max = sample_v[s]
    }

    # 10-90% EDGES AT THE RX PAD
    # An edge counts only when it runs from beyond one level to beyond the other.
    level10 = 0.1 * vdd; level90 = 0.9 * vdd
    rise_worst = 0; fall_worst = 0; rise_count = 0; fall_count = 0
    armed_rise = 0; armed_fall = 0
    for (i = 1; i < rows; i++) {
        if (time[i - 1] < from) continue
        a = wave[3, i - 1]; b = wave[3, i]
        if (a < level10 && b >= level10) { rise_start = time[i - 1] + step * (level10 - a) / (b - a); armed_rise = 1 }
        if (a > level90 && b <= level90) { fall_start = time[i - 1] + step * (a - level90) / (a - b); armed_fall = 1 }
        if (a < level90 && b >= level90) {
            if (armed_rise) { e = time[i - 1] + step * (level90 - a) / (b - a) - rise_start; rise_count++; if (e > rise_worst) rise_worst = e }
            armed_rise = 0; armed_fall = 0
        }
        if (a > level10 && b <= level10) {
            if (armed_fall) { e = time[i - 1] + step * (a - level10) / (a - b) - fall_start; fall_count++; if (e > fall_worst) fall_worst = e }
            armed_rise = 0; armed_fall = 0
        }
    }
    if (rise_count < 10 || fall_count < 10) fail("fewer than 10 full-swing edges at the rx pad")

    # SWING AT BOTH PADS
    tx_max = -1e9; tx_min = 1e9; rx_max = -1e9; rx_min = 1e9
    for (i = 0; i < rows; i++) {
        if (time[i] < from) continue
        if (wave[2, i] > tx_max) tx_max = wave[2, i]
        if (wave[2, i] < tx_min) tx_min = wave[2, i]
        if (wave[3, i] > rx_max) rx_max = wave[3, i]
        if (wave[3, i] < rx_min) rx_min = wave[3, i]
    }

    # TX_SER2 OUTPUT VALID
    # A transition runs from leaving one settled level (10% or 90%) to reaching the other.
    transitions = 0; state = 0
    for (i = 0; i < rows; i++) {
        if (time[i] < from) continue
        v = wave[6, i]
        if (v <= 0.1 * vdd) new_state = -1
        else if (v >= 0.9 * vdd) new_state = 1
        else new_state = 0
        if (state != 0 && new_state == 0) leave_t = time[i - 1]
        if (new_state != 0 && state == 0 && settled_before != 0 && new_state != settled_before) {
            transitions++
            start_t[transitions] = leave_t
            end_t[transitions] = time[i]
        }
        if (new_state != 0) settled_before = new_state
        state = new_state
    }
    valid = 1e9
    for (i = 1; i < transitions; i++) {
        if (start_t[i + 1] - start_t[i] > 375) continue
        v = start_t[i + 1] - end_t[i]
        if (v < valid) valid = v
    }
    if (valid == 1e9) fail("no single bit at the tx_ser2 output")

    # TX_SER2 CLOCK TO Q, FROM THE LATEST CK2 EDGE
    n = crossings(8, half, from)
    if (n < 8) fail("only " n " ck2 crossings")
    for (i = 1; i <= n; i++) clock2_t[i] = cross_t[i]
    clock2_n = n
    n = crossings(6, half, from)
    if (n < 8) fail("only " n " tx_ser2 output crossings")
    delay_sum = 0; delay_count = 0; delay_worst = 0; j = 1
    for (i = 1; i <= n; i++) {
        while (j < clock2_n && clock2_t[j + 1] < cross_t[i]) j++
        if (clock2_t[j] >= cross_t[i]) continue
        d = cross_t[i] - clock2_t[j]
        delay_sum += d; delay_count++
        if (d > delay_worst) delay_worst = d
    }
    if (delay_count < 8) fail("fewer than 8 tx_ser2 output edges after a ck2 edge")

    # ENERGY
    if ((getline line < charge) <= 0) fail("no charge file " charge)
    split(line, field, " ")
    if (field[1] != "charge" || field[3] !~ /^[-+0-9.eE]+$/) fail("garbled charge file: " line)
    window = stop - from
    slots = window / ui
    energy_ser2 = -field[3] * vdd / slots * 1e12
    energy_mux = -field[5] * vdd / slots * 1e12
    energy_driver = -field[7] * vdd / slots * 1e12
    energy_clockmux = -field[9] * vdd / slots * 1e12 / 2
    energy_clockdriver = -field[11] * vdd / slots * 1e12 / 2

    printf "prbs_bits = %d\n", best_compared
    printf "prbs_errors = %d\n", best_errors
    printf "word_bit0_slot = %d\n", word_slot
    printf "latency_ck2_to_rx_pad_ps = %.1f\n", latency
    printf "clock_slot0_ps = %.2f\n", width[0]
    printf "clock_slot1_ps = %.2f\n", width[1]
    printf "clock_slot2_ps = %.2f\n", width[2]
    printf "clock_slot3_ps = %.2f\n", width[3]
    printf "slot_error_ps = %.2f\n", slot_error
    printf "duty_error_ps = %.2f\n", duty_error
    printf "clock_differential_duty_error_ps = %.2f\n", differential_duty_error
    printf "data_to_clock_skew_ps = %.2f\n", skew
    printf "data_crossing_spread_ps = %.2f\n", crossing_spread
    printf "data_crossing_phase_ps = %.2f\n", data_phase
    printf "rx_eye_high_min_v = %.3f\n", high_min
    printf "rx_eye_low_max_v = %.3f\n", low_max
    printf "rx_rise_10_90_ps = %.1f\n", rise_worst
    printf "rx_fall_10_90_ps = %.1f\n", fall_worst
    printf "rx_swing_v = %.3f\n", rx_max - rx_min
    printf "tx_swing_v = %.3f\n", tx_max - tx_min
    printf "ser2_valid_ps = %.1f\n", valid
    printf "ser2_clock_to_q_mean_ps = %.1f\n", delay_sum / delay_count
    printf "ser2_clock_to_q_worst_ps = %.1f\n", delay_worst
    printf "energy_ser2_pj_per_bit = %.4f\n", energy_ser2
    printf "energy_mux4_pj_per_bit = %.4f\n", energy_mux
    printf "energy_driver_pj_per_bit = %.4f\n", energy_driver
    printf "energy_tx_data_pj_per_bit = %.4f\n", energy_ser2 + energy_mux + energy_driver
    printf "energy_clock_mux4_pj_per_bit = %.4f\n", energy_clockmux
    printf "energy_clock_driver_pj_per_bit = %.4f\n", energy_clockdriver
    printf "current_ser2_ua = %.1f\n", -field[3] / (window * 1e-12) * 1e6
    printf "current_mux4_ua = %.1f\n", -field[5] / (window * 1e-12) * 1e6
    printf "current_driver_ua = %.1f\n", -field[7] / (window * 1e-12) * 1e6
    printf "current_clock_replicas_ua = %.1f\n", -(field[9] + field[11]) / (window * 1e-12) * 1e6
}
