# Deck pieces of the lane and the pulse table, sourced by benches/lane/lane and benches/tables/pulse

# TIMES (seconds)
tx_timing_stop=1.0e-9
lane_settle=1.8e-9
unit_interval=62.5e-12

# After the first word, the deserialiser's outputs are compared from this
# time, one word after the first word leaves it, because the TX's first slot
# after its clocks start can carry a stale bit (lane at tt, transistors).
output_delay=2.4e-9

# The words change half a 2 GHz cycle before and after each rise of the
# TX word clock ck2, where tx_ser2 is furthest from its sampling edge.
word_offset=-250e-12

# Neighbour bit n starts this long after the ck0 grid instant of data slot n,
# in the lane and in the pulse table alike, so the model adds them in step.
neighbour_launch=40e-12

# Reset releases of the bench
tx_divider_release=0.1e-9
tx_word_clock_release=0.45e-9

# Form of the system clock, word and neighbour sources: voltage (V, pwl and pulse) or
# behavioural (B, pwl of time). ngspice sets a time-step breakpoint at every corner of a
# V source and cuts the next step to a tenth, so the lane's 8 GHz clock and 16 Gb/s
# neighbours cost it a third of its time points; a B source sets none. The behavioural
# form writes a pulse out up to source_stop, which the deck must set.
source_form=voltage
source_stop=

supply_groups="txdata txclock txgen amp clock interp slicer deser"

# Ports each deck line below is written for, checked against the netlist
cell_ports() {
    case $1 in
        tx_ser2) echo "d_even d_odd ck2 ck2b q vdd vss" ;;
        tx_mux4) echo "d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss" ;;
        tx_driver) echo "inp inn pad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd vss" ;;
        rx_amp) echo "in vref cal en outp outn vdd vss" ;;
        rx_bias) echo "vref nbias vdd vss" ;;
        rx_clkrx) echo "inp inn en outp outn nbias vdd vss" ;;
        div2) echo "ckp ckn rst half en i ib q qb nbias vdd vss" ;;
        pi) echo "ip in qp qn si sq $(seq -s ' ' -f 't%g' 0 15) half en outp outn nbias vdd vss" ;;
        c2c) echo "inp inn en out outb nbias vdd vss" ;;
        slicer) echo "inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss" ;;
        rx_deser) echo "d0 d1 d2 d3 e0 e1 e2 e3 dclk dclkb f0 f90 f180 f270 wstart wphase0 wphase1 rst $(seq -s ' ' -f 'q%g' 0 15) ck2 ck1 vdd vss" ;;
        clkdiv) echo "ck rst q qb vdd vss" ;;
        *) return 1 ;;
    esac
}

# check_ports NETLIST CELL...: fails with the difference when a cell's ports moved
check_ports() {
    local netlist=$1 cell found wanted
    shift
    for cell in "$@"; do
        wanted=$(cell_ports "$cell") || { echo "check_ports: no port list for $cell" >&2; return 1; }
        found=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell {
                line = $0
                while ((getline next_line) > 0 && next_line ~ /^\+/) line = line " " substr(next_line, 2)
                n = split(line, word, /[ \t]+/)
                s = ""; for (i = 3; i <= n; i++) if (word[i] != "" && word[i] !~ /=|^params:$/) s = s (s == "" ? "" : " ") word[i]
                print s; exit }' "$netlist")
        [ -n "$found" ] || { echo "check_ports: no subcircuit $cell in $netlist" >&2; return 1; }
        [ "$found" = "$wanted" ] || {
            echo "check_ports: $cell has ports '$found', the deck is written for '$wanted'" >&2
            return 1
        }
    done
}

# PWL of a bit stream: pwl_bits FILE START PERIOD EDGE VDD
pwl_bits() {
    awk -v start="$2" -v period="$3" -v edge="$4" -v vdd="$5" '
        {
            n = split($0, bit, "")
            printf "pwl(0 %s", (bit[1] == "1" ? vdd : 0)
            for (i = 2; i <= n; i++) {
                if (bit[i] == bit[i - 1]) continue
                t = start + (i - 1) * period
                printf " %.4e %s %.4e %s", t - edge / 2, (bit[i - 1] == "1" ? vdd : 0), t + edge / 2, (bit[i] == "1" ? vdd : 0)
            }
            printf ")"
        }' "$1"
}

# Bits of a word lane: word_lane FILE WORD_INDEX_OFFSET
# Word w carries stream bits 8w..8w+7; bit k of a word goes out in slot k.
word_lane() {
    awk -v k="$2" '{ n = split($0, bit, ""); s = ""; for (i = k + 1; i <= n; i += 8) s = s bit[i]; print s }' "$1"
}

# bench_source NAME NODE SPEC: a source from node to ground in the deck's source form;
# SPEC is pwl(T V T V ...) or pulse(V1 V2 TD TR TF PW PER) in seconds or with a p suffix
bench_source() {
    local name=$1 node=$2 spec=$3
    case $source_form in
        voltage) echo "V$name $node 0 $spec" ;;
        behavioural)
            echo "$spec" | awk -v name="$name" -v node="$node" -v stop="$source_stop" '
                function seconds(word) { return sub(/p$/, "", word) ? word * 1e-12 : word + 0 }
                {
                    kind = $0; sub(/\(.*/, "", kind)
                    body = $0; sub(/^[a-z]*\(/, "", body); sub(/\)$/, "", body)
                    n = split(body, word, / +/)
                    if (kind == "pwl") {
                        if (n < 2 || n % 2) { print "bench_source: odd pwl in " name > "/dev/stderr"; exit 1 }
                        out = word[1] ", " word[2]
                        for (i = 3; i < n; i += 2) out = out ", " word[i] ", " word[i + 1]
                    } else if (kind == "pulse") {
                        if (n != 7) { print "bench_source: pulse of " name " needs 7 values" > "/dev/stderr"; exit 1 }
                        if (stop == "") { print "bench_source: no source_stop for pulse " name > "/dev/stderr"; exit 1 }
                        low = word[1]; high = word[2]
                        delay = seconds(word[3]); rise = seconds(word[4]); fall = seconds(word[5])
                        width = seconds(word[6]); period = seconds(word[7])
                        out = (delay > 0 ? "0, " low ", " : "")
                        for (t = delay; t <= stop; t += period)
                            out = out sprintf("%.9e, %s, %.9e, %s, %.9e, %s, %.9e, %s, ", t, low, t + rise, high, t + rise + width, high, t + rise + width + fall, low)
                        sub(/, $/, "", out)
                    } else { print "bench_source: no behavioural form for " kind " in " name > "/dev/stderr"; exit 1 }
                    print "B" name " " node " 0 V=pwl(time, " out ")"
                }' || return 1
            ;;
        *) echo "bench_source: unknown source form '$source_form'" >&2; return 1 ;;
    esac
}

# Bench reset held high from the start and released with a 15 ps edge: reset_source NAME TIME
reset_source() {
    echo "V$1 $1_source 0 pwl(0 {vdd} $2 {vdd} $(awk -v t="$2" 'BEGIN {print t + 15e-12}') 0)"
    echo "R$1 $1_source $1 1k"
}

# Static lines of a bus: code_lines PREFIX WIDTH CODE, bit 0 the LSB
code_lines() {
    local bit
    for bit in $(seq 0 $(( $2 - 1 ))); do
        echo "R$1$bit $1$bit $([ $(( ($3 >> bit) & 1 )) = 1 ] && echo tie_high || echo tie_low) 1k"
    done
}

# Static lines of one interpolator cell: cell_lines PREFIX CODE
cell_lines() {
    local prefix=$1 values name index=0
    values=($("$root/benches/blocks/pi/codes.sh" "$2")) || return 1
    [ "${#values[@]}" = 18 ] || { echo "cell_lines: no lines for code $2" >&2; return 1; }
    for name in si sq $(seq -f 't%g' 0 15); do
        echo "R${prefix}_$name ${prefix}_$name $([ "${values[$index]}" = 1 ] && echo tie_high || echo tie_low) 1k"
        index=$(( index + 1 ))
    done
}

# DECK PIECES

# deck_start TITLE HEADER NETLIST
deck_start() {
    echo "$1"
    echo ".include $2"
    echo ".include $3"
    echo ".include $root/benches/channel/channel.sp"
    echo

    echo "* SUPPLIES BY BLOCK GROUP"
    local supply
    for supply in $supply_groups; do
        echo "V$supply vdd_$supply 0 {vdd}"
    done
    echo

    echo "* SOLVER"
    echo "* A 1 Gohm shunt on every node (0.7 nA at most) gives the operating point search"
    echo "* a path on the inner nodes of devices that carry no current, such as the trim varactors."
    echo ".options rshunt=1e9"
    echo

    echo "* STATIC LINES"
    echo "Vtie_high tie_high_source 0 {vdd}"
    echo "Rtie_high tie_high_source tie_high 100"
    echo "Vtie_low tie_low_source 0 0"
    echo "Rtie_low tie_low_source tie_low 100"
    echo "* The CML tails start off and are enabled at 20 ps, because the operating"
    echo "* point with every tail on does not converge."
    echo "Venable enable_source 0 pwl(0 0 20p 0 35p {vdd})"
    echo "Renable enable_source enable 100"
    echo
}

deck_tx_clock() {
    echo "* TX SYSTEM CLOCK, 8 GHz CML from the bench"
    bench_source system_p system_p_source "pulse({vdd-0.35} {vdd} 0 15p 15p 47.5p 125p)" || return 1
    bench_source system_n system_n_source "pulse({vdd} {vdd-0.35} 0 15p 15p 47.5p 125p)" || return 1
    echo "Rsystem_p system_p_source system_p 50"
    echo "Rsystem_n system_n_source system_n 50"
    reset_source tx_divider_reset "$tx_divider_release"
    reset_source tx_word_reset "$tx_word_clock_release"
    echo

    echo "* TX CLOCK GENERATION"
    echo "Xtx_bias tx_vref tx_nbias vdd_txgen 0 rx_bias"
    echo "Xtx_div2 system_p system_n tx_divider_reset tie_low enable tx_i tx_ib tx_q tx_qb tx_nbias vdd_txgen 0 div2"
    echo "Xtx_c2c_i tx_i tx_ib enable ck0 ck180 tx_nbias vdd_txgen 0 c2c"
    echo "Xtx_c2c_q tx_q tx_qb enable ck90 ck270 tx_nbias vdd_txgen 0 c2c"
    echo "Xtx_clkdiv ck0 tx_word_reset ck2 ck2b vdd_txgen 0 clkdiv"
    echo
}

# deck_tx_data BITS WORD_START ZP ZN VDD: words from the bench, or held low when BITS is -
deck_tx_data() {
    local bits=$1 word_start=$2 zp=$3 zn=$4 vdd=$5 k
    echo "* TX DRIVER CODES"
    code_lines zp 4 "$zp"
    code_lines zn 4 "$zn"
    echo

    if [ "$bits" = - ]; then
        echo "* TX DATA held low"
        echo "Xtx_mux4_data tie_low tie_low tie_low tie_low ck0 ck90 ck180 ck270 tx_data tx_datab vdd_txdata 0 tx_mux4"
    else
        echo "* TX WORDS from the bench, 2 GHz"
        for k in 0 1 2 3; do
            bench_source word_even$k word_even${k}_source "$(pwl_bits <(word_lane "$bits" $k) "$word_start" 500e-12 15e-12 "$vdd")" || return 1
            echo "Rword_even$k word_even${k}_source word_even$k 200"
            bench_source word_odd$k word_odd${k}_source "$(pwl_bits <(word_lane "$bits" $(( k + 4 ))) "$word_start" 500e-12 15e-12 "$vdd")" || return 1
            echo "Rword_odd$k word_odd${k}_source word_odd$k 200"
        done
        echo

        echo "* TX DATA"
        for k in 0 1 2 3; do
            echo "Xtx_ser2_$k word_even$k word_odd$k ck2 ck2b serial$k vdd_txdata 0 tx_ser2"
        done
        echo "Xtx_mux4_data serial0 serial1 serial2 serial3 ck0 ck90 ck180 ck270 tx_data tx_datab vdd_txdata 0 tx_mux4"
    fi
    echo "Xtx_driver_data tx_data tx_datab tx_dq zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd_txdata 0 tx_driver"
    echo
}

deck_forwarded_clock() {
    echo "* TX FORWARDED CLOCK, 1010 and 0101, at the data driver's codes"
    echo "Xtx_mux4_clock tie_high tie_low tie_high tie_low ck0 ck90 ck180 ck270 tx_clock tx_clockb vdd_txclock 0 tx_mux4"
    echo "Xtx_driver_clock tx_clock tx_clockb tx_clkp zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd_txclock 0 tx_driver"
    echo "Xtx_mux4_clockb tie_low tie_high tie_low tie_high ck0 ck90 ck180 ck270 tx_clockn tx_clocknb vdd_txclock 0 tx_mux4"
    echo "Xtx_driver_clockb tx_clockn tx_clocknb tx_clkn zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd_txclock 0 tx_driver"
    echo "Xchannel_clock tx_clkp rx_clkp tx_clkn rx_clkn channel_clock"
    echo
}

# deck_channel NEIGHBOUR1 NEIGHBOUR2: each a PWL source, or - for a quiet line held low
deck_channel() {
    echo "* CHANNEL AND NEIGHBOURS, each neighbour through the driver's 45 ohm"
    echo "Xchannel_data tx_dq rx_dq tx_n1 rx_n1 tx_n2 rx_n2 channel_data"
    local k source
    for k in 1 2; do
        if [ $k = 1 ]; then source=$1; else source=$2; fi
        if [ "$source" = - ]; then
            echo "Rneighbour$k tx_n$k 0 45"
        else
            bench_source neighbour$k neighbour${k}_source "$source" || return 1
            echo "Rneighbour$k neighbour${k}_source tx_n$k 45"
        fi
    done
    echo
}

# deck_rx_data CLOCKS TRIMS...: rx_amp on the pad and its eight slicers; CLOCKS is
# "clocked" (d0..d270 and e0..e270) or "held" (low, for a load alone); trims in the
# order d0 d1 d2 d3 e0 e1 e2 e3, 16 when none are given. With mismatch_seed and
# mismatch_cells set, rx_amp and slicer k are that seed's copies from mismatch.py
# (benches/offset/mismatch.py), in the same order, so slicer k keeps its own draws.
deck_rx_data() {
    local clocks=$1 k trim phase amp=rx_amp slicer
    shift
    local trims=("$@")
    [ ${#trims[@]} = 0 ] && trims=(16 16 16 16 16 16 16 16)
    [ ${#trims[@]} = 8 ] || { echo "deck_rx_data: 8 trims needed, got ${#trims[@]}" >&2; return 1; }
    echo "* RX DATA"
    if [ -n "${mismatch_seed:-}" ]; then
        [ -f "${mismatch_cells:-}" ] || { echo "deck_rx_data: no mismatch cells '${mismatch_cells:-}'" >&2; return 1; }
        echo "* rx_amp and the slicers of mismatch seed $mismatch_seed"
        echo ".include $mismatch_cells"
        amp=rx_amp_seed$mismatch_seed
    fi
    echo "Xrx_bias vref nbias vdd_amp 0 rx_bias"
    echo "Xrx_amp rx_dq vref tie_low enable ap an vdd_amp 0 $amp"
    echo

    echo "* SLICERS"
    for k in 0 1 2 3 4 5 6 7; do
        trim=${trims[$k]}
        phase=$(( 90 * (k % 4) ))
        code_lines "trim${k}_" 5 "$trim"
        if [ "$clocks" = held ]; then
            clock=tie_low
        elif [ $k -lt 4 ]; then
            clock=d$phase
        else
            clock=e$phase
        fi
        if [ $k -lt 4 ]; then name=d$k; else name=e$(( k - 4 )); fi
        slicer=slicer
        [ -n "${mismatch_seed:-}" ] && slicer=slicer_seed${mismatch_seed}_$k
        echo "Xslicer_$name ap an $clock trim${k}_0 trim${k}_1 trim${k}_2 trim${k}_3 trim${k}_4 slice_$name slice_${name}b vdd_slicer 0 $slicer"
    done
    echo
}

# deck_rx_clock DATA_CODE EDGE_CODE WPHASE DIVIDER_RELEASE DESER_RELEASE START_ENABLE
deck_rx_clock() {
    local code_di=$1 code_dq=$(( ($1 + 16) % 64 )) code_ei=$2 code_eq=$(( ($2 + 16) % 64 )) wphase=$3
    echo "* RX RESETS"
    reset_source rx_divider_reset "$4"
    reset_source rx_deser_reset "$5"
    echo

    echo "* RX CLOCK"
    echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd_clock 0 rx_clkrx"
    echo "Xrx_div2 clock_p clock_n rx_divider_reset tie_low enable i ib q qb nbias vdd_clock 0 div2"
    echo

    echo "* INTERPOLATORS AND SLICER CLOCKS"
    local cell code
    for cell in di:$code_di dq:$code_dq ei:$code_ei eq:$code_eq; do
        code=${cell#*:}; cell=${cell%%:*}
        cell_lines "$cell" "$code" || return 1
        echo "Xpi_$cell i ib q qb ${cell}_si ${cell}_sq $(seq -s ' ' -f "${cell}_t%g" 0 15) tie_low enable ${cell}_p ${cell}_n nbias vdd_interp 0 pi"
    done
    echo "Xc2c_di di_p di_n enable d0 d180 nbias vdd_interp 0 c2c"
    echo "Xc2c_dq dq_p dq_n enable d90 d270 nbias vdd_interp 0 c2c"
    echo "Xc2c_ei ei_p ei_n enable e0 e180 nbias vdd_interp 0 c2c"
    echo "Xc2c_eq eq_p eq_n enable e90 e270 nbias vdd_interp 0 c2c"
    echo "Xc2c_fi i ib enable f0 f180 nbias vdd_deser 0 c2c"
    echo "Xc2c_fq q qb enable f90 f270 nbias vdd_deser 0 c2c"
    echo

    echo "* WRITE START FROM THE LOGIC"
    echo "* A dynamic logic flip-flop on rx_ck2 takes the enable, which rises at START_ENABLE, and"
    echo "* drives wstart through 1k, so wstart rises on a ck2 edge plus a clock-to-q as rx_logic launches it."
    echo ".subckt lane_logic_flop d ck q vdd vss"
    echo "Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=1"
    echo "Nckbn ckb ck vss vss nmos_lvt l=21n nfin=1"
    echo "Nckdp ckd ckb vdd vdd pmos_lvt l=21n nfin=1"
    echo "Nckdn ckd ckb vss vss nmos_lvt l=21n nfin=1"
    echo "Nmtgn d ckb master vss nmos_lvt l=21n nfin=1"
    echo "Nmtgp d ckd master vdd pmos_lvt l=21n nfin=1"
    echo "Nminvp masterb master vdd vdd pmos_lvt l=21n nfin=1"
    echo "Nminvn masterb master vss vss nmos_lvt l=21n nfin=1"
    echo "Nstgn masterb ckd slave vss nmos_lvt l=21n nfin=1"
    echo "Nstgp masterb ckb slave vdd pmos_lvt l=21n nfin=1"
    echo "Nsinvp q slave vdd vdd pmos_lvt l=21n nfin=2"
    echo "Nsinvn q slave vss vss nmos_lvt l=21n nfin=2"
    echo "Cq q vss 0.5f"
    echo ".ends lane_logic_flop"
    echo "Vrx_start_enable rx_start_enable_source 0 pwl(0 0 $6 0 $(awk -v t="$6" 'BEGIN {print t + 15e-12}') {vdd})"
    echo "Rrx_start_enable rx_start_enable_source rx_start_enable 1k"
    echo "Xrx_start_flop rx_start_enable rx_ck2 rx_start_q vdd_deser 0 lane_logic_flop"
    echo "Rwstart rx_start_q wstart 1k"
    echo

    echo "* DESERIALISER"
    echo "Rwphase0 wphase0 $([ $(( wphase % 2 )) = 1 ] && echo tie_high || echo tie_low) 1k"
    echo "Rwphase1 wphase1 $([ $(( wphase / 2 )) = 1 ] && echo tie_high || echo tie_low) 1k"
    echo "Xrx_deser slice_d0 slice_d1 slice_d2 slice_d3 slice_e0 slice_e1 slice_e2 slice_e3 d0 d180 f0 f90 f180 f270 wstart wphase0 wphase1 rx_deser_reset $(seq -s ' ' -f 'q%g' 0 15) rx_ck2 rx_ck1 vdd_deser 0 rx_deser"
    echo "* Gearbox inputs"
    for k in $(seq 0 15); do
        echo "Cgearbox$k q$k 0 0.5f"
    done
    echo "Cgearbox_ck2 rx_ck2 0 2f"
    echo "Cgearbox_ck1 rx_ck1 0 2f"
    echo
}

# header_vdd HEADER: the corner's vdd, from its .param line
header_vdd() {
    awk '/^\.param vdd *=/ {sub(/.*= */, ""); print; exit}' "$1"
}
