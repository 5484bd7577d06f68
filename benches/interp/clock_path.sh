# Clock-path deck writer, sourced by benches/div2/div2, benches/tables/phases and benches/interp/interp

source "$root/benches/common/nbias_hold.sh"

# TIMES (seconds)
code_start=2.0e-9
release_start=0.5e-9
release_hold=0.2e-9
# Releases 8 input cycles apart, each low for 5: with 7 and 4 the synchronised return of the
# reset ended the force 1.5 ps before i's second rise at ff behind the resized div2, and with
# 7 and 5 the reset was not back long enough at ss to stop i before the next release
# (doc/notes/div2.md).
release_cycles=8
release_low=5

# Static line through a driver's resistance: static_line NAME LEVEL
static_line() {
    echo "R$1 $1 $([ "$2" = 1 ] && echo tie_high || echo tie_low) 1k"
}

# Stepped line through 1 kOhm: stepped_line NAME "LEVEL LEVEL ..." START WINDOW
# Level k holds from START + k*WINDOW, with 15 ps edges.
stepped_line() {
    local name=$1 levels=$2 start=$3 window=$4
    echo "V$name ${name}_source 0 $(awk -v levels="$levels" -v start="$start" -v window="$window" 'BEGIN {
        n = split(levels, level, " ")
        printf "pwl(0 %s", (level[1] ? "{vdd}" : "0")
        for (k = 2; k <= n; k++) {
            if (level[k] == level[k - 1]) continue
            t = start + (k - 1) * window
            printf " %.5e %s %.5e %s", t - 7.5e-12, (level[k - 1] ? "{vdd}" : "0"), t + 7.5e-12, (level[k] ? "{vdd}" : "0")
        }
        printf ")"
    }')"
    echo "R$name ${name}_source $name 1k"
}

# Static interpolator lines of one pi cell: pi_lines PREFIX OFFSET CODE
pi_lines() {
    local prefix=$1 offset=$2 code=$3 index name
    local values
    values=($("$root/benches/blocks/pi/codes.sh" $(( (code + offset) % 64 )))) || return 1
    [ "${#values[@]}" = 18 ] || { echo "pi_lines: no lines for code $code" >&2; return 1; }
    index=0
    for name in si sq $(seq -f 't%g' 0 15); do
        static_line "${prefix}_$name" "${values[$index]}"
        index=$(( index + 1 ))
    done
}

# Reset with releases: release_source NAME FIRST PERIOD COUNT
# Held high from the start. Release k falls at FIRST + k*(release_cycles + 1/8)*PERIOD and
# rises again release_low input cycles later, so the releases walk over one input cycle
# in eighths.
release_source() {
    local name=$1 first=$2 period=$3 count=$4
    echo "V$name ${name}_source 0 $(awk -v first="$first" -v period="$period" -v count="$count" -v cycles="$release_cycles" -v low="$release_low" 'BEGIN {
        printf "pwl(0 {vdd}"
        for (k = 0; k < count; k++) {
            fall = first + k * (cycles + 0.125) * period
            rise = fall + low * period
            printf " %.5e {vdd} %.5e 0 %.5e 0 %.5e {vdd}", fall, fall + 15e-12, rise, rise + 15e-12
        }
        printf ")"
    }')"
    echo "R$name ${name}_source $name 1k"
}

# RX clock path from rx_clkrx to the slicer and deserialiser clock inputs: rx_clock_path MODE CODE RESET
# MODE static holds the interpolators at CODE (I cells) and CODE+16 (Q cells) for div2's release
# bench, and ends at the c2c cells: the slicers and rx_deser's clock inputs hang behind them and
# do not reach div2. MODE spread puts them a quadrant apart and steps them (spread_lines), with
# the slicers, rx_deser's clock inputs and its f0 divider as loads.
rx_clock_path() {
    local mode=$1 code=$2 reset=$3 cell offset k phase
    echo "* RX BIAS AND CLOCK RECEIVER"
    echo "Xrx_bias vref nbias vdd 0 rx_bias"
    echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
    echo
    echo "* DIVIDER"
    echo "Xrx_div2 clock_p clock_n $reset $(half_net) enable i ib q qb nbias vdd 0 div2"
    echo
    if [ "$mode" = spread ]; then
        echo "* INTERPOLATORS a quadrant apart: data I, data Q, edge I, edge Q"
        for cell in di:0 dq:16 ei:32 eq:48; do
            offset=${cell#*:}; cell=${cell%%:*}
            spread_lines "$cell" "$offset" || return 1
            echo "Xpi_$cell i ib q qb ${cell}_si ${cell}_sq $(seq -s ' ' -f "${cell}_t%g" 0 15) $(half_net) enable ${cell}_p ${cell}_n nbias vdd 0 pi"
        done
    else
        echo "* INTERPOLATORS, data I and Q, edge I and Q"
        for cell in di:0 dq:16 ei:0 eq:16; do
            offset=${cell#*:}; cell=${cell%%:*}
            pi_lines "$cell" "$offset" "$code" || return 1
            echo "Xpi_$cell i ib q qb ${cell}_si ${cell}_sq $(seq -s ' ' -f "${cell}_t%g" 0 15) $(half_net) enable ${cell}_p ${cell}_n nbias vdd 0 pi"
        done
    fi
    echo
    echo "* CMOS CLOCKS"
    echo "Xc2c_di di_p di_n enable d0 d180 nbias vdd 0 c2c"
    echo "Xc2c_dq dq_p dq_n enable d90 d270 nbias vdd 0 c2c"
    echo "Xc2c_ei ei_p ei_n enable e0 e180 nbias vdd 0 c2c"
    echo "Xc2c_eq eq_p eq_n enable e90 e270 nbias vdd 0 c2c"
    echo "Xc2c_fi i ib enable f0 f180 nbias vdd 0 c2c"
    echo "Xc2c_fq q qb enable f90 f270 nbias vdd 0 c2c"
    echo
    [ "$mode" = spread ] || return 0
    echo "* SLICERS at trim 16 on a static input of 20 mV"
    echo "Vslice_p slice_p_source 0 {vdd/2+0.01}"
    echo "Rslice_p slice_p_source slice_p 1k"
    echo "Vslice_n slice_n_source 0 {vdd/2-0.01}"
    echo "Rslice_n slice_n_source slice_n 1k"
    for k in 0 1 2 3; do
        phase=$(( 90 * k ))
        echo "Xslicer_d$k slice_p slice_n d$phase tie_low tie_low tie_low tie_low tie_high sliced$k sliced${k}b vdd 0 slicer"
        echo "Xslicer_e$k slice_p slice_n e$phase tie_low tie_low tie_low tie_low tie_high slicee$k slicee${k}b vdd 0 slicer"
    done
    echo
    echo "* DESERIALISER CLOCK INPUTS, as inside rx_deser"
    echo "* Only these devices of rx_deser touch dclk, dclkb and f0..f270; its flops hang behind them."
    echo "Xdeser_clockw d0 deser_cw deser_cwb vdd 0 rx_deser_clock fins=3"
    echo "Xdeser_clockh d180 deser_ch deser_chb vdd 0 rx_deser_clock fins=2"
    for k in 0 1 2; do
        echo "Xdeser_gate$k d0 deser_wen$k deser_g$k deser_g${k}b vdd 0 rx_deser_gate"
    done
    echo "Xdeser_clock0 f0 deser_c0 deser_c0b vdd 0 rx_deser_clock fins=1"
    echo "Xdeser_clockra f0 deser_cra deser_crab vdd 0 rx_deser_lateclock fins=2"
    echo "Xdeser_clock90 f90 deser_c90 deser_c90b vdd 0 rx_deser_clock fins=1"
    echo "Xdeser_clock180 f180 deser_c180 deser_c180b vdd 0 rx_deser_clock fins=1"
    echo "Xdeser_clockrs f180 deser_crs deser_crsb vdd 0 rx_deser_clock fins=1"
    echo "Xdeser_clockd f180 deser_cd deser_cdb vdd 0 rx_deser_lateclock fins=3"
    echo "Xdeser_clocke f180 deser_ce deser_ceb vdd 0 rx_deser_lateclock fins=3"
    echo "Xdeser_clock270 f270 deser_c270 deser_c270b vdd 0 rx_deser_clock fins=1"
    echo "Xdeser_divide f0 tie_high deser_ck2 deser_ck2b vdd 0 clkdiv"
    echo "Rdeser_enable deser_wen0 tie_high 1k"
    echo "Rdeser_disable1 deser_wen1 tie_low 1k"
    echo "Rdeser_disable2 deser_wen2 tie_low 1k"
    echo
}

# Deck head: supplies, solver, static lines, enable
deck_head() {
    echo "$1"
    echo ".include $2"
    echo ".include $3"
    echo
    echo "* SUPPLY"
    echo "Vsupply vdd 0 {vdd}"
    echo
    echo "* SOLVER"
    echo "* 1 Gohm from every node gives the operating point a path on nodes whose devices are"
    echo "* all off, such as parked interpolator tails; at 0.7 nA it moves no figure."
    echo ".options rshunt=1e9"
    echo
    echo "* STATIC LINES"
    echo "Vtie_high tie_high_source 0 {vdd}"
    echo "Rtie_high tie_high_source tie_high 100"
    echo "Vtie_low tie_low_source 0 0"
    echo "Rtie_low tie_low_source tie_low 100"
    echo "* The tails start off and are enabled at 20 ps, because the operating point with"
    echo "* every CML tail on does not converge."
    echo "Venable enable_source 0 pwl(0 0 20p 0 35p {vdd})"
    echo "Renable enable_source enable 100"
    echo
}

# KLU for the phase table's two runs: solver_klu
# The same time points, crossings within 0.03 ps at tt, ss and ff, and 5-30% less CPU a
# run, most of it in the operating points (doc/notes/phases-cpu.md). The release deck keeps
# ngspice's own solver.
solver_klu() {
    echo "* SPARSE SOLVER"
    echo ".options klu"
    echo
}

# Forwarded clock from the bench: bench_clock PERIOD
# 0.5 V a side around vdd/2 from 50 ohm with 15 ps edges, and the pads' 150 fF
bench_clock() {
    local shape
    shape=$(awk -v p="$1" 'BEGIN {printf "%.5e %.5e", p / 2 - 15e-12, p}')
    echo "* FORWARDED CLOCK"
    echo "Vclock_p clock_p_source 0 pulse({vdd/2-0.25} {vdd/2+0.25} 20p 15p 15p $shape)"
    echo "Vclock_n clock_n_source 0 pulse({vdd/2+0.25} {vdd/2-0.25} 20p 15p 15p $shape)"
    echo "Rclock_p clock_p_source rx_clkp 50"
    echo "Rclock_n clock_n_source rx_clkn 50"
    echo "Cpad_p rx_clkp 0 {150f*cfactor}"
    echo "Cpad_n rx_clkn 0 {150f*cfactor}"
    echo
}

# Control block of the stepped run: clock_control FILE STOP
clock_control() {
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=7"
    echo "* Steps of at most 2 ps: against 1 ps they moved clock phases by 0.2 ps at most. 3 ps"
    echo "* stopped on a time step too small at ff (doc/notes/tables-cpu.md)."
    echo "tran 0.5p $2 0 $max_step"
    echo "linearize"
    echo "let pi_di = v(di_p) - v(di_n)"
    echo "let pi_dq = v(dq_p) - v(dq_n)"
    echo "let pi_ei = v(ei_p) - v(ei_n)"
    echo "let pi_eq = v(eq_p) - v(eq_n)"
    echo "wrdata ${1%.sp}.data v(d0) v(d90) v(d180) v(d270) v(e0) v(e90) v(e180) v(e270) v(f0) pi_di pi_dq pi_ei pi_eq"
    echo "let ckdiff = v(clock_p) - v(clock_n)"
    echo "let idiff = v(i) - v(ib)"
    echo "let rst = v(divider_reset)"
    echo "let first = v(xrx_div2.first)"
    echo "let hold = v(xrx_div2.hold)"
    echo "wrdata ${1%.sp}_start.data ckdiff idiff rst first hold"
    echo ".endc"
    echo ".end"
}

# write_release_deck FILE HEADER NETLIST PERIOD COUNT
# Bench clock into rx_clkrx, div2 with its real loads, COUNT releases of rst.
write_release_deck() {
    local file=$1 header=$2 netlist=$3 period=$4 count=$5 stop
    stop=$(awk -v s="$release_start" -v p="$period" -v n="$count" -v c="$release_cycles" 'BEGIN {printf "%.5e", s + (n * (c + 0.125) + 1) * p}')
    {
        deck_head "div2 release bench" "$header" "$netlist"
        bench_clock "$period"
        echo "* RELEASES"
        release_source divider_reset "$release_start" "$period" "$count"
        echo
        # The swing is measured on the settled bias (doc/notes/div2-tail-headroom.md)
        nbias_hold_lines "$release_hold"
        rx_clock_path static 8 divider_reset || return 1
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        # A charge tolerance of 1e-16 (ngspice's own is 1e-14): at ff, behind the gate-filtered
        # interpolators, the time step collapsed in the third release (doc/notes/div2.md).
        echo "option numdgt=7 chgtol=1e-16"
        nbias_hold_control
        echo "tran 0.5p $stop 0 2p"
        echo "linearize"
        echo "let ckdiff = v(clock_p) - v(clock_n)"
        echo "let idiff = v(i) - v(ib)"
        echo "let qdiff = v(q) - v(qb)"
        echo "let first = v(xrx_div2.first)"
        echo "let hold = v(xrx_div2.hold)"
        echo "let rst = v(divider_reset)"
        echo "wrdata ${file%.sp}.data ckdiff idiff qdiff rst first hold"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# SPREAD RUN of the phase table (seconds)
# The release and the steps keep their times of the deck with the TX. Two periods earlier,
# the pi swing at the first step was 6.9 mV lower at tt: nbias was still settling
# (doc/notes/phases-cpu.md).
release_at=1.0e-9
# The four cells sit a quadrant apart, so 16 steps give every code. A step holds the settle
# and one whole period: an edge 175 ps after the code lines move is within 0.2 ps of its
# final place in the 64-step run at tt (doc/notes/phases-cpu.md).
spread_steps=16
spread_window=0.425e-9
spread_settle=0.175e-9

# Stepped lines of one pi cell: spread_lines PREFIX OFFSET
# Codes OFFSET, OFFSET+1, ... one a spread window from code_start.
spread_lines() {
    local prefix=$1 offset=$2 step lines index name
    local -a table
    for step in $(seq 0 $(( spread_steps - 1 ))); do
        lines=$("$root/benches/blocks/pi/codes.sh" $(( (step + offset) % 64 ))) || return 1
        set -- $lines
        [ $# = 18 ] || { echo "spread_lines: no lines for code $(( (step + offset) % 64 ))" >&2; return 1; }
        table[$step]=$lines
    done
    index=0
    for name in si sq $(seq -f 't%g' 0 15); do
        stepped_line "${prefix}_$name" "$(for step in $(seq 0 $(( spread_steps - 1 ))); do set -- ${table[$step]}; shift $index; printf '%s ' "$1"; done)" \
            "$code_start" "$spread_window" || return 1
        index=$(( index + 1 ))
    done
}

# TX clock generation, forwarded-clock replicas and the channel: tx_clock_path NETLIST ZP ZN
tx_clock_path() {
    local netlist=$1 zp=$2 zn=$3 bit codes=""
    if grep -Eq '^\.subckt tx_driver inp inn pad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd vss' "$netlist"; then
        for bit in 0 1 2 3; do codes="$codes zp$bit"; done
        for bit in 0 1 2 3; do codes="$codes zn$bit"; done
    elif ! grep -Eq '^\.subckt tx_driver inp inn pad vdd vss' "$netlist"; then
        echo "tx_clock_path: tx_driver in $netlist has neither known port list" >&2
        return 1
    fi
    echo ".include $root/benches/channel/channel.sp"
    echo
    echo "* TX SYSTEM CLOCK, CML from the bench at twice the forwarded clock"
    echo "Vsystem_p system_p_source 0 pulse({vdd-0.35} {vdd} 0 15p 15p $(system_shape))"
    echo "Vsystem_n system_n_source 0 pulse({vdd} {vdd-0.35} 0 15p 15p $(system_shape))"
    echo "Rsystem_p system_p_source system_p 50"
    echo "Rsystem_n system_n_source system_n 50"
    echo "Vtx_reset tx_reset_source 0 pwl(0 {vdd} 100p {vdd} 115p 0)"
    echo "Rtx_reset tx_reset_source tx_reset 1k"
    echo
    echo "* TX CLOCK GENERATION"
    echo "Xtx_bias tx_vref tx_nbias vdd 0 rx_bias"
    echo "Xtx_div2 system_p system_n tx_reset tie_low enable tx_i tx_ib tx_q tx_qb tx_nbias vdd 0 div2"
    echo "Xtx_c2c_i tx_i tx_ib enable ck0 ck180 tx_nbias vdd 0 c2c"
    echo "Xtx_c2c_q tx_q tx_qb enable ck90 ck270 tx_nbias vdd 0 c2c"
    echo "Xtx_clkdiv ck0 tx_reset ck2 ck2b vdd 0 clkdiv"
    echo
    echo "* TX DATA held low, as a load on the phases"
    echo "Xtx_mux4_data tie_low tie_low tie_low tie_low ck0 ck90 ck180 ck270 tx_data tx_datab vdd 0 tx_mux4"
    echo "Xtx_driver_data tx_data tx_datab tx_dq $codes vdd 0 tx_driver"
    echo "Rtx_dq tx_dq 0 1meg"
    echo
    echo "* TX FORWARDED CLOCK, 1010 and 0101"
    echo "Xtx_mux4_clock tie_high tie_low tie_high tie_low ck0 ck90 ck180 ck270 tx_clock tx_clockb vdd 0 tx_mux4"
    echo "Xtx_driver_clock tx_clock tx_clockb tx_clkp $codes vdd 0 tx_driver"
    echo "Xtx_mux4_clockb tie_low tie_high tie_low tie_high ck0 ck90 ck180 ck270 tx_clockn tx_clocknb vdd 0 tx_mux4"
    echo "Xtx_driver_clockb tx_clockn tx_clocknb tx_clkn $codes vdd 0 tx_driver"
    if [ -n "$codes" ]; then
        echo "* Driver codes from the trained values"
        for bit in 0 1 2 3; do
            static_line "zp$bit" $(( (zp >> bit) & 1 ))
            static_line "zn$bit" $(( (zn >> bit) & 1 ))
        done
    fi
    echo
    echo "* CHANNEL"
    echo "Xchannel_clock tx_clkp rx_clkp tx_clkn rx_clkn channel_clock"
    echo
}

# FORWARDED CLOCK RUN of the phase table (seconds)
# The TX runs alone with the pads' load until its clock repeats; the last period is kept,
# and the one before it checks the repeat (doc/notes/phases-cpu.md).
# Keep 2.5 ns: at 2.0 ns the last two periods differed by 0.039 ps at ss (bound 0.05 ps)
# on the gate-filtered pi and the old rx_bias, and by 0.073 ps behind the new cells.
forward_stop=2.5e-9
forward_period=250e-12

# write_forward_deck FILE HEADER NETLIST ZP ZN
# TX clock generation, forwarded-clock replicas, channel_clock and rx_clkrx, the pads' only
# load: the cells behind rx_clkrx do not reach the pads.
write_forward_deck() {
    local file=$1 header=$2 netlist=$3 zp=$4 zn=$5
    {
        deck_head "forwarded clock at the RX pads" "$header" "$netlist"
        solver_klu
        tx_clock_path "$netlist" "$zp" "$zn" || return 1
        echo "* RX BIAS AND CLOCK RECEIVER, the pads' load"
        echo "Xrx_bias vref nbias vdd 0 rx_bias"
        echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        echo
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=7"
        echo "* The same steps as the stepped run, so the pads' record matches it"
        echo "tran 0.5p $forward_stop 0 $max_step"
        echo "linearize"
        echo "wrdata ${file%.sp}.data v(ck0) v(rx_clkp) v(rx_clkn)"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# write_codes_deck FILE HEADER NETLIST SOURCES
# The RX clock path with the pads driven by SOURCES (the forwarded clock's period, repeated,
# from replay.awk), the four interpolators spread over the quadrants and stepped through
# 16 codes each.
write_codes_deck() {
    local file=$1 header=$2 netlist=$3 sources=$4 stop
    stop=$(awk -v s="$code_start" -v w="$spread_window" -v n="$spread_steps" 'BEGIN {printf "%.5e", s + n * w}')
    [ -s "$sources" ] || { echo "write_codes_deck: no pad sources $sources" >&2; return 1; }
    {
        deck_head "clock path over the interpolator codes" "$header" "$netlist"
        solver_klu
        echo "* FORWARDED CLOCK AT THE PADS, its recorded period repeated"
        cat "$sources"
        echo
        echo "* RX DIVIDER RESET, released once, half an 8 GHz cycle from the TX ck0 rise"
        echo "Vdivider_reset divider_reset_source 0 pwl(0 {vdd} $release_at {vdd} $(awk -v t="$release_at" 'BEGIN {printf "%.5e", t + 15e-12}') 0)"
        echo "Rdivider_reset divider_reset_source divider_reset 1k"
        echo
        rx_clock_path spread 0 divider_reset || return 1
        clock_control "$file" "$stop"
    } > "$file"
}

# HALF RATE
# half_rate switches the clock path to the 4 GHz forwarded clock: the TX system clock at
# 4 GHz, the RX div2's and pi's half bits high, and the phase table's windows, record and
# start doubled. The maximum step doubles with the edges, which the half banks slow by two.
# The TX div2 keeps its half bit low: it drives no interpolator, and with its bank in, the
# record at ss with the passives at 0.8 moved 0.126 ps between its last two periods
# against 0.1 ps; without it, 0.058 ps (pi-rounding.md).
rate_half=0
max_step=2p
# The pads' record keeps the same top frequency, 240 GHz, at either rate.
forward_harmonics=60
# The record's repeat bounds are per period, so they double with it: the same drift a ns.
# The pads' crossings still drift by about 0.1 ps a ns at 5 ns.
forward_repeat_ps=0.05
forward_repeat_v=2e-3

# Net on every div2 and pi half port
half_net() {
    if [ "$rate_half" = 1 ]; then echo tie_high; else echo tie_low; fi
}

# Pulse tail of the TX system clock, high time and period, at twice the forwarded clock
system_shape() {
    awk -v p="$forward_period" 'BEGIN {printf "%.5e %.5e", p / 4 - 15e-12, p / 2}'
}

half_rate() {
    rate_half=1
    max_step=4p
    forward_period=500e-12
    forward_stop=5.0e-9
    spread_window=0.85e-9
    spread_settle=0.35e-9
    # div2 starts about 0.75 ns after its release at half rate: with the steps from 2.0 ns the
    # first step of each cell was not settled (12 ps of duty error behind pi at ss, pi-rounding.md).
    code_start=3.0e-9
    # 160, not 120: at ss with the passives at 0.8, 120 harmonics moved a p - n crossing by
    # 0.0209 ps against period.awk's 0.02 ps (0.0082 ps with 160).
    forward_harmonics=160
    forward_repeat_ps=0.1
    forward_repeat_v=4e-3
}
