# Lane deck writer and code choice, sourced by benches/lane/lane

# TIMES (seconds)
lane_bits=400
tx_timing_stop=1.0e-9
phase_settle=1.5e-9
phase_stop=2.5e-9
arrival_stop=2.8e-9
lane_settle=1.8e-9
lane_stop=11.1e-9

# After the first word, the data reaches the RX pad within the first time.
# The deserialiser's outputs are compared from the second, one word after
# the first word leaves it, because the TX's first slot after its clocks
# start can carry a stale bit (lane at tt, transistors).
arrival_delay=0.9e-9
output_delay=2.4e-9
unit_interval=62.5e-12

# The words change half a 2 GHz cycle before and after each rise of the
# TX word clock ck2, where tx_ser2 is furthest from its sampling edge.
word_offset=-250e-12

# Reset releases of the bench
tx_divider_release=0.1e-9
tx_word_clock_release=0.45e-9
# The lane sets the RX releases from the TX timing run: the divider's three
# and a half cycles after its input's first rise, clear of its rising edges.
rx_divider_release=${rx_divider_release:-0.6e-9}
rx_deser_release=${rx_deser_release:-0.9e-9}

# Slicer timing from its block bench: the decision instant after the clock
# edge, and the output's delay after the clock edge.
slicer_aperture_ps=5
case ${SIGNOFF_CORNER:-tt} in
    ss) slicer_delay_ps=40 ;;
    ff) slicer_delay_ps=25 ;;
    *) slicer_delay_ps=30 ;;
esac

supply_columns="i(vtxdata),i(vtxclock),i(vtxgen),i(vamp),i(vclock),i(vinterp),i(vslicer),i(vdeser)"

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

# Bench reset held high from the start and released with a 15 ps edge: reset_source NAME TIME
reset_source() {
    echo "V$1 $1_source 0 pwl(0 {vdd} $2 {vdd} $(awk -v t="$2" 'BEGIN {print t + 15e-12}') 0)"
    echo "R$1 $1_source $1 1k"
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

# write_deck FILE HEADER NETLIST MODE DI DQ EI EQ SEL STOP WORD_START
# MODE tx: the transmitter with both line loads, for its clock timing.
# MODE clock: no data or neighbours, for the clock phases.
# MODE lane: everything.
write_deck() {
    local file=$1 header=$2 netlist=$3 mode=$4
    local code_di=$5 code_dq=$6 code_ei=$7 code_eq=$8 sel=$9 stop=${10} word_start=${11}
    local vdd k
    vdd=$(awk '/^\.param vdd *=/ {sub(/.*= */, ""); print; exit}' "$header")
    {
        echo "Acaphi lane, $mode"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $root/benches/channel/channel.sp"
        echo

        echo "* SUPPLIES BY BLOCK GROUP"
        local supply
        for supply in txdata txclock txgen amp clock interp slicer deser; do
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

        echo "* TX SYSTEM CLOCK, 8 GHz CML from the bench"
        echo "Vsystem_p system_p_source 0 pulse({vdd-0.35} {vdd} 0 15p 15p 47.5p 125p)"
        echo "Vsystem_n system_n_source 0 pulse({vdd} {vdd-0.35} 0 15p 15p 47.5p 125p)"
        echo "Rsystem_p system_p_source system_p 50"
        echo "Rsystem_n system_n_source system_n 50"
        reset_source tx_divider_reset "$tx_divider_release"
        reset_source tx_word_reset "$tx_word_clock_release"
        echo

        echo "* TX CLOCK GENERATION"
        echo "Xtx_bias tx_vref tx_nbias vdd_txgen 0 rx_bias"
        echo "Xtx_div2 system_p system_n tx_divider_reset tie_low enable tx_i tx_ib tx_q tx_qb tx_nbias vdd_txgen 0 div2"
        echo "Xtx_c2c_i tx_i tx_ib enable ck0 ck180 vdd_txgen 0 c2c"
        echo "Xtx_c2c_q tx_q tx_qb enable ck90 ck270 vdd_txgen 0 c2c"
        echo "Xtx_clkdiv ck0 tx_word_reset ck2 ck2b vdd_txgen 0 clkdiv"
        echo

        if [ "$mode" = clock ]; then
            echo "* TX DATA held low"
            echo "Xtx_mux4_data tie_low tie_low tie_low tie_low ck0 ck90 ck180 ck270 tx_data tx_datab vdd_txdata 0 tx_mux4"
            echo "Xtx_driver_data tx_data tx_datab tx_dq vdd_txdata 0 tx_driver"
        else
        echo "* TX WORDS from the bench, 2 GHz"
        for k in 0 1 2 3; do
            echo "Vword_even$k word_even${k}_source 0 $(pwl_bits <(word_lane data.bits $k) "$word_start" 500e-12 15e-12 "$vdd")"
            echo "Rword_even$k word_even${k}_source word_even$k 200"
            echo "Vword_odd$k word_odd${k}_source 0 $(pwl_bits <(word_lane data.bits $(( k + 4 ))) "$word_start" 500e-12 15e-12 "$vdd")"
            echo "Rword_odd$k word_odd${k}_source word_odd$k 200"
        done
        echo

        echo "* TX DATA"
        for k in 0 1 2 3; do
            echo "Xtx_ser2_$k word_even$k word_odd$k ck2 ck2b serial$k vdd_txdata 0 tx_ser2"
        done
        echo "Xtx_mux4_data serial0 serial1 serial2 serial3 ck0 ck90 ck180 ck270 tx_data tx_datab vdd_txdata 0 tx_mux4"
        echo "Xtx_driver_data tx_data tx_datab tx_dq vdd_txdata 0 tx_driver"
        fi
        echo

        echo "* TX FORWARDED CLOCK, 1010 and 0101"
        echo "Xtx_mux4_clock tie_high tie_low tie_high tie_low ck0 ck90 ck180 ck270 tx_clock tx_clockb vdd_txclock 0 tx_mux4"
        echo "Xtx_driver_clock tx_clock tx_clockb tx_clkp vdd_txclock 0 tx_driver"
        echo "Xtx_mux4_clockb tie_low tie_high tie_low tie_high ck0 ck90 ck180 ck270 tx_clockn tx_clocknb vdd_txclock 0 tx_mux4"
        echo "Xtx_driver_clockb tx_clockn tx_clocknb tx_clkn vdd_txclock 0 tx_driver"
        echo

        echo "* CHANNEL AND NEIGHBOURS"
        echo "Xchannel_data tx_dq rx_dq tx_n1 rx_n1 tx_n2 rx_n2 channel_data"
        echo "Xchannel_clock tx_clkp rx_clkp tx_clkn rx_clkn channel_clock"
        if [ "$mode" = clock ]; then
            echo "Rneighbour1 tx_n1 0 45"
            echo "Rneighbour2 tx_n2 0 45"
        else
            echo "Vneighbour1 neighbour1_source 0 $(pwl_bits neighbour1.bits 0.3e-9 "$unit_interval" 15e-12 "$vdd")"
            echo "Rneighbour1 neighbour1_source tx_n1 45"
            echo "Vneighbour2 neighbour2_source 0 $(pwl_bits neighbour2.bits 0.3e-9 "$unit_interval" 15e-12 "$vdd")"
            echo "Rneighbour2 neighbour2_source tx_n2 45"
        fi
        echo

        if [ "$mode" = tx ]; then
            echo "* RX CLOCK RECEIVER, for the timing of its edges"
            echo "* Without div2's load its edges come a few ps early, well inside the half cycle"
            echo "* that the divider's release keeps clear of them."
            echo "Xrx_bias vref nbias vdd_amp 0 rx_bias"
            echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd_clock 0 rx_clkrx"
            echo
        fi

        if [ "$mode" != tx ]; then
            echo "* RX RESETS"
            reset_source rx_divider_reset "$rx_divider_release"
            reset_source rx_deser_reset "$rx_deser_release"
            echo

            echo "* RX DATA"
            echo "Xrx_bias vref nbias vdd_amp 0 rx_bias"
            echo "Xrx_amp rx_dq vref tie_low enable ap an vdd_amp 0 rx_amp"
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
                echo "Xpi_$cell i ib q qb ${cell}_si ${cell}_sq $(seq -s ' ' -f "${cell}_t%g" 0 15) enable ${cell}_p ${cell}_n nbias vdd_interp 0 pi"
            done
            echo "Xc2c_di di_p di_n enable d0 d180 vdd_interp 0 c2c"
            echo "Xc2c_dq dq_p dq_n enable d90 d270 vdd_interp 0 c2c"
            echo "Xc2c_ei ei_p ei_n enable e0 e180 vdd_interp 0 c2c"
            echo "Xc2c_eq eq_p eq_n enable e90 e270 vdd_interp 0 c2c"
            echo "Xc2c_fi i ib enable f0 f180 vdd_deser 0 c2c"
            echo "Xc2c_fq q qb enable f90 f270 vdd_deser 0 c2c"
            echo

            echo "* SLICERS at trim 16"
            local phase
            for k in 0 1 2 3; do
                phase=$(( 90 * k ))
                echo "Xslicer_d$k ap an d$phase tie_low tie_low tie_low tie_low tie_high slice_d$k slice_d${k}b vdd_slicer 0 slicer"
                echo "Xslicer_e$k ap an e$phase tie_low tie_low tie_low tie_low tie_high slice_e$k slice_e${k}b vdd_slicer 0 slicer"
            done
            echo

            if [ "$mode" = lane ]; then
            echo "* DESERIALISER"
            echo "Rsel0 sel0 $([ $(( sel % 2 )) = 1 ] && echo tie_high || echo tie_low) 1k"
            echo "Rsel1 sel1 $([ $(( sel / 2 )) = 1 ] && echo tie_high || echo tie_low) 1k"
            echo "Xrx_deser slice_d0 slice_d1 slice_d2 slice_d3 slice_e0 slice_e1 slice_e2 slice_e3 f0 f90 f180 f270 sel0 sel1 rx_deser_reset $(seq -s ' ' -f 'q%g' 0 15) rx_ck2 rx_ck1 vdd_deser 0 rx_deser"
            echo "* Gearbox inputs"
            for k in $(seq 0 15); do
                echo "Cgearbox$k q$k 0 0.5f"
            done
            echo "Cgearbox_ck2 rx_ck2 0 2f"
            echo "Cgearbox_ck1 rx_ck1 0 2f"
            fi
            echo
        fi

        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=7"
        # Steps of at most 2 ps: clock phases moved by 0.2 ps against 1 ps steps, for a third less CPU.
        echo "tran 0.5p $stop 0 2p"
        if [ "$mode" = tx ]; then
            local half from
            half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
            from=$(awk -v t="$tx_word_clock_release" 'BEGIN {print t + 0.1e-9}')
            echo "meas tran ck2_rise when v(ck2)=$half rise=1 from=$from"
            echo "meas tran ck0_rise when v(ck0)=$half rise=1 from=$from"
            echo "meas tran clock_rise when v(clock_p)=v(clock_n) rise=1 from=$from"
            echo "echo \"clock_rise = \$&clock_rise\""
            echo "echo \"ck2_rise = \$&ck2_rise\""
            echo "echo \"ck0_rise = \$&ck0_rise\""
        else
            echo "linearize"
            if [ "$mode" = lane ]; then
                echo "wrdata ${file%.sp}.data v(ck0) v(ap) v(an) v(d0) v(d90) v(e0) v(e90) v(f0) v(rx_ck2) $(seq -s ' ' -f 'v(q%g)' 0 15) i(vtxdata) i(vtxclock) i(vtxgen) i(vamp) i(vclock) i(vinterp) i(vslicer) i(vdeser)"
            else
                echo "wrdata ${file%.sp}.data v(ck0) v(d0) v(d90) v(e0) v(e90) v(f0)"
            fi
        fi
        echo ".endc"
        echo ".end"
    } > "$file"
}

# choose_codes PHASES EYE_PHASE_PS APERTURE_PS DELAY_PS
# PHASES has "code clock delay f0" rows for the even codes: the clock's delay
# and its run's f0 delay after the TX ck0, in ps modulo 250. Odd codes lie
# halfway between their neighbours. Prints: data_code edge_code sel.
choose_codes() {
    awk -v eye="$2" -v aperture="$3" -v delay="$4" '
        function wrap(x, period) { x = x - period * int(x / period); if (x < 0) x += period; return x }
        function absolute(x) { return x < 0 ? -x : x }
        # exit in a rule still runs END, so END checks the flag first
        NF != 4 { print "choose_codes: bad row " NR > "/dev/stderr"; bad = 1; exit 1 }
        { fixed[$1] = wrap($3 - $4, 250); unit = wrap($4, 62.5); seen[$1] = 1 }
        END {
            if (bad) exit 1
            for (code = 0; code < 64; code += 2) if (!(code in seen)) { print "choose_codes: no phase for code " code > "/dev/stderr"; exit 1 }
            for (code = 1; code < 64; code += 2) {
                before = fixed[code - 1]; after = fixed[(code + 1) % 64]
                fixed[code] = wrap(before + (wrap(after - before + 125, 250) - 125) / 2, 250)
            }
            best = -1
            for (code = 0; code < 64; code++) {
                error = absolute(wrap(fixed[code] + unit + aperture - eye + 31.25, 62.5) - 31.25)
                if (best < 0 || error < best_error) { best = code; best_error = error }
            }
            edge = (best + 56) % 64
            # Capture slicer 0 on the fixed phase nearest half a cycle after its output moves
            sel = int(wrap(fixed[best] + delay + 125 + 31.25, 250) / 62.5) % 4
            print best, edge, sel
        }' "$1"
}
