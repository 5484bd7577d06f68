# Jitter deck writers, sourced by benches/tables/jitter after benches/interp/clock_path.sh

# NOISE BAND (Hz)
# From 10 MHz, below which the CDR follows the clock path's wander, to 100 GHz, far past every
# block's output pole; on to 1 THz adds 3-5% more (doc/notes/jitter.md).
noise_low=1e7
noise_high=1e11
noise_points=10

# Largest transient step
max_step=2p

# Interpolator codes of the two pi cells that the bench reads
pi_code_edge=0
pi_code_mid=8

# Head of a noise deck: noise_head TITLE
# Every line is ideal and static, so no bench source adds noise or moves the operating point.
noise_head() {
    echo "$1"
    echo ".include $header"
    echo ".include $netlist"
    echo
    echo "* SUPPLY AND STATIC LINES"
    echo "Vsupply vdd 0 {vdd}"
    echo ".options rshunt=1e9"
    echo "Vtie_high tie_high 0 {vdd}"
    echo "Vtie_low tie_low 0 0"
    echo "Venable enable 0 {vdd}"
    echo "Xrx_bias vref nbias vdd 0 rx_bias"
    echo
}

# pi_instance NAME IP IN QP QN LINES OUTP OUTN: one pi cell with its code lines LINES_si ..
# LINES_t15. A cell with a half port runs at full rate, its half line low.
pi_instance() {
    local half=""
    awk 'tolower($1) == ".subckt" && tolower($2) == "pi" { for (k = 3; k <= NF; k++) if ($k == "half") found = 1 }
         END { exit !found }' "$netlist" && half="tie_low "
    echo "X$1 $2 $3 $4 $5 $6_si $6_sq $(seq -s ' ' -f "$6_t%g" 0 15) ${half}enable $7 $8 nbias vdd 0 pi"
}

# Ideal static interpolator lines: pi_static PREFIX CODE
pi_static() {
    local prefix=$1 code=$2 index=0 name values
    values=($("$root/benches/blocks/pi/codes.sh" "$code")) || return 1
    [ "${#values[@]}" = 18 ] || { echo "pi_static: no lines for code $code" >&2; return 1; }
    for name in si sq $(seq -f 't%g' 0 15); do
        echo "V${prefix}_$name ${prefix}_$name 0 $([ "${values[$index]}" = 1 ] && echo '{vdd}' || echo 0)"
        index=$(( index + 1 ))
    done
}

# Data clock loads of one c2c cell, as in the lane: load_data_clock OUT OUTB TAG
load_data_clock() {
    local out=$1 outb=$2 tag=$3 k
    echo "Xslicer_${tag}a slice_p slice_n $out tie_low tie_low tie_low tie_low tie_high ${tag}qa ${tag}qab vdd 0 slicer"
    echo "Xslicer_${tag}b slice_p slice_n $outb tie_low tie_low tie_low tie_low tie_high ${tag}qb ${tag}qbb vdd 0 slicer"
    echo "Xdeser_${tag}w $out ${tag}cw ${tag}cwb vdd 0 rx_deser_clock fins=3"
    echo "Xdeser_${tag}h $outb ${tag}ch ${tag}chb vdd 0 rx_deser_clock fins=2"
    for k in 0 1 2; do
        echo "Xdeser_${tag}g$k $out ${tag}wen$k ${tag}g$k ${tag}g${k}b vdd 0 rx_deser_gate"
    done
    echo "R${tag}wen0 ${tag}wen0 tie_high 1k"
    echo "R${tag}wen1 ${tag}wen1 tie_low 1k"
    echo "R${tag}wen2 ${tag}wen2 tie_low 1k"
}

# Control of a noise deck: noise_control OUTPUT SOURCE NOISEFILE LEVELFILE [BALANCE LEVEL LOW HIGH]
# Without BALANCE the operating point is taken as it is (symmetric blocks, inputs at their crossing).
# With it, SOURCE is swept from LOW to HIGH in 12 steps and set where BALANCE crosses LEVEL,
# then again over two of those steps in 12.
noise_control() {
    local output=$1 source=$2 noise=$3 level=$4 balance=${5:-} target=${6:-} low=${7:-} high=${8:-}
    echo ".control"
    echo "set num_threads=1"
    if [ -n "$balance" ]; then
        local step
        step=$(awk -v low="$low" -v high="$high" 'BEGIN { printf "%.6g", (high - low) / 12 }')
        echo "dc $source $low $high $step"
        echo "meas dc coarse when $balance=$target cross=1"
        echo "let low = coarse - $step"
        echo "let high = coarse + $step"
        echo "let step = $step / 6"
        echo "dc $source \$&low \$&high \$&step"
        echo "meas dc fine when $balance=$target cross=1"
        echo "alter $source dc = \$&fine"
    fi
    echo "op"
    if [ -n "$balance" ]; then
        echo "let balance_v = $balance"
    else
        echo "let balance_v = $output"
    fi
    echo "print balance_v > $level"
    echo "noise $output $source dec $noise_points $noise_low $noise_high 1"
    echo "print all > $noise"
    echo ".endc"
    echo ".end"
}

# B_PULSE NAME NODE LOW HIGH DELAY RISE FALL WIDTH PERIOD STOP (seconds, LOW and HIGH as
# expressions): a periodic pulse as a B source up to STOP. ngspice cuts the time step after
# every corner of a V source's pulse, a B source's set none (doc/notes/lane-cost.md).
b_pulse() {
    awk -v name="$1" -v node="$2" -v low="$3" -v high="$4" -v delay="$5" -v rise="$6" -v fall="$7" \
        -v width="$8" -v period="$9" -v stop="${10}" 'BEGIN {
        out = "0, " low
        for (start = delay; start < stop; start += period) {
            if (start > 0) out = out sprintf(", %.6e, %s", start, low)
            out = out sprintf(", %.6e, %s, %.6e, %s, %.6e, %s", start + rise, high, start + rise + width, high,
                              start + rise + width + fall, low)
        }
        print "B" name " " node " 0 V=pwl(time, " out ")"
    }'
}

# TRANSIENTS
# Both start from zero (uic) with the bias nets at rx_bias's own operating point in $initial,
# as the lane does: the TX deck's operating point cost about 50 CPU-s of gmin stepping.

# bias_deck FILE: rx_bias alone, whose operating point sets the transients' bias nets
bias_deck() {
    {
        echo "jitter: rx_bias operating point"
        echo ".include $header"
        echo ".include $netlist"
        echo "Vsupply vdd 0 {vdd}"
        echo "Xrx_bias vref nbias vdd 0 rx_bias"
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "let vref_level = v(vref)"
        echo "let nbias_level = v(nbias)"
        echo "print vref_level nbias_level > bias.txt"
        echo ".endc"
        echo ".end"
    } > "$1"
}

# transient_control STOP: the start state and the head of a transient deck's control block,
# linearised for wrdata
transient_control() {
    echo "$initial"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=7"
    echo "tran 0.25p $1 0 ${max_step} uic"
    echo "linearize"
}

# rx_transient FILE STOP: the RX clock path behind a bench clock, interpolators at codes 0
# (di, dq) and 8 (ei, eq), the data c2c with the lane's slicer and rx_deser loads. The divider
# is never reset: its phase does not matter here, and a release would cost a settling.
rx_transient() {
    local file=$1 stop=$2 cell offset code
    {
        deck_head "jitter: RX clock path" "$header" "$netlist"
        echo "* FORWARDED CLOCK, 0.5 V a side around vdd/2 from 50 ohm with 15 ps edges, and the pads"
        b_pulse clock_p clock_p_source "{vdd/2-0.25}" "{vdd/2+0.25}" 20e-12 15e-12 15e-12 47.5e-12 125e-12 "$stop"
        b_pulse clock_n clock_n_source "{vdd/2+0.25}" "{vdd/2-0.25}" 20e-12 15e-12 15e-12 47.5e-12 125e-12 "$stop"
        echo "Rclock_p clock_p_source rx_clkp 50"
        echo "Rclock_n clock_n_source rx_clkn 50"
        echo "Cpad_p rx_clkp 0 {150f*cfactor}"
        echo "Cpad_n rx_clkn 0 {150f*cfactor}"
        echo "Xrx_bias vref nbias vdd 0 rx_bias"
        echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        echo "Xrx_div2 clock_p clock_n tie_low tie_low enable i ib q qb nbias vdd 0 div2"
        echo
        echo "* INTERPOLATORS"
        for cell in di:$pi_code_edge dq:$(( pi_code_edge + 16 )) ei:$pi_code_mid eq:$(( pi_code_mid + 16 )); do
            code=${cell#*:}; cell=${cell%%:*}
            pi_lines "$cell" 0 "$code" || return 1
            pi_instance "pi_$cell" i ib q qb "$cell" "${cell}_p" "${cell}_n"
        done
        echo
        echo "* CMOS CLOCKS AND THEIR LOADS"
        echo "Xc2c_di di_p di_n enable d0 d180 nbias vdd 0 c2c"
        echo "Xc2c_dq dq_p dq_n enable d90 d270 nbias vdd 0 c2c"
        echo "Xc2c_ei ei_p ei_n enable e0 e180 nbias vdd 0 c2c"
        echo "Xc2c_eq eq_p eq_n enable e90 e270 nbias vdd 0 c2c"
        echo "Xc2c_fi i ib enable f0 f180 nbias vdd 0 c2c"
        echo "Xc2c_fq q qb enable f90 f270 nbias vdd 0 c2c"
        echo "Vslice_p slice_p_source 0 {vdd/2+0.01}"
        echo "Rslice_p slice_p_source slice_p 1k"
        echo "Vslice_n slice_n_source 0 {vdd/2-0.01}"
        echo "Rslice_n slice_n_source slice_n 1k"
        load_data_clock d0 d180 di
        echo "* The other c2c cells load their pi cells only; nothing is read behind them."
        echo "Cfixed0 f0 0 {2f*cfactor}"
        echo "Cfixed90 f90 0 {2f*cfactor}"
        echo "Cfixed180 f180 0 {2f*cfactor}"
        echo "Cfixed270 f270 0 {2f*cfactor}"
        echo
        transient_control "$stop"
        echo "let clkrx = v(clock_p) - v(clock_n)"
        echo "let div2 = v(i) - v(ib)"
        echo "let div2_inner_cm = (v(xrx_div2.qinner) + v(xrx_div2.qbinner)) / 2"
        echo "let div2_cm = (v(i) + v(ib)) / 2"
        echo "let pi_edge = v(di_p) - v(di_n)"
        echo "let pi_mid = v(ei_p) - v(ei_n)"
        echo "let pi_cm = (v(di_p) + v(di_n)) / 2"
        echo "let c2c_sense = v(xc2c_di.senserising)"
        echo "let c2c_middle = v(xc2c_di.middleb)"
        echo "wrdata ${file%.sp}.data clkrx div2 div2_inner_cm div2_cm pi_edge pi_mid pi_cm c2c_sense c2c_middle"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# tx_transient FILE STOP ZP ZN: the TX clock generation and the replica drivers, as the duty
# bench wires them, into channel_clock and rx_clkrx
tx_transient() {
    local file=$1 stop=$2 zp=$3 zn=$4 bit
    {
        deck_head "jitter: TX clock path" "$header" "$netlist"
        echo ".include $root/benches/channel/channel.sp"
        for bit in 0 1 2 3; do
            static_line zp$bit $(( (zp >> bit) & 1 ))
            static_line zn$bit $(( (zn >> bit) & 1 ))
        done
        echo "* TX SYSTEM CLOCK, 8 GHz CML from the bench"
        b_pulse system_p system_p_source "{vdd-0.35}" "{vdd}" 0 15e-12 15e-12 47.5e-12 125e-12 "$stop"
        b_pulse system_n system_n_source "{vdd}" "{vdd-0.35}" 0 15e-12 15e-12 47.5e-12 125e-12 "$stop"
        echo "Rsystem_p system_p_source system_p 50"
        echo "Rsystem_n system_n_source system_n 50"
        echo "* No reset: the phases' order does not matter here."
        echo
        echo "* TX CLOCK GENERATION"
        echo "Xtx_bias tx_vref tx_nbias vdd 0 rx_bias"
        echo "Xtx_div2 system_p system_n tie_low tie_low enable tx_i tx_ib tx_q tx_qb tx_nbias vdd 0 div2"
        echo "Xtx_c2c_i tx_i tx_ib enable ck0 ck180 tx_nbias vdd 0 c2c"
        echo "Xtx_c2c_q tx_q tx_qb enable ck90 ck270 tx_nbias vdd 0 c2c"
        echo "Xtx_clkdiv ck0 tie_low ck2 ck2b vdd 0 clkdiv"
        echo
        echo "* TX DATA held low, as a load on the phases. Its driver loads only its output, so it is"
        echo "* left out, with its input's 73 fF in its place."
        echo "Xtx_mux4_data tie_low tie_low tie_low tie_low ck0 ck90 ck180 ck270 tx_data tx_datab vdd 0 tx_mux4"
        echo "Ctx_data tx_data 0 73f"
        echo
        echo "* TX FORWARDED CLOCK, 1010 and 0101"
        echo "Xtx_mux4_clock tie_high tie_low tie_high tie_low ck0 ck90 ck180 ck270 tx_clock tx_clockb vdd 0 tx_mux4"
        echo "Xtx_driver_clock tx_clock tx_clockb tx_clkp zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd 0 tx_driver"
        echo "Xtx_mux4_clockb tie_low tie_high tie_low tie_high ck0 ck90 ck180 ck270 tx_clockn tx_clocknb vdd 0 tx_mux4"
        echo "Xtx_driver_clockb tx_clockn tx_clocknb tx_clkn zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd 0 tx_driver"
        echo
        echo "* CHANNEL AND CLOCK RECEIVER"
        echo "Xchannel_clock tx_clkp rx_clkp tx_clkn rx_clkn channel_clock"
        echo "Xrx_bias vref nbias vdd 0 rx_bias"
        echo "Xrx_clkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        echo "Xrx_div2 clock_p clock_n tie_high tie_low enable i ib q qb nbias vdd 0 div2"
        echo
        transient_control "$stop"
        echo "let tx_div2 = v(tx_i) - v(tx_ib)"
        echo "let tx_div2_inner_cm = (v(xtx_div2.qinner) + v(xtx_div2.qbinner)) / 2"
        echo "let tx_div2_cm = (v(tx_i) + v(tx_ib)) / 2"
        echo "let tx_c2c_sense = v(xtx_c2c_i.senserising)"
        echo "let tx_c2c_middle = v(xtx_c2c_i.middleb)"
        echo "let tx_mux4_shared = v(xtx_mux4_clock.shared)"
        echo "let tx_mux4_stage = v(xtx_mux4_clock.stage1)"
        echo "let tx_pad = v(rx_clkp) - v(rx_clkn)"
        echo "wrdata ${file%.sp}.data tx_div2 tx_div2_inner_cm tx_div2_cm tx_c2c_sense tx_c2c_middle tx_mux4_shared tx_mux4_stage tx_pad"
        echo ".endc"
        echo ".end"
    } > "$file"
}

# NOISE DECKS
# Each puts the block under test at Xdut, with its real next stage beside it wherever that
# stage reaches the node read.

# noise_clkrx FILE: pads at vdd/2; the load is div2's three subcircuits on ckp and ckn, as
# div2 wires them, with the latches' data held switched. The whole divider with its clock
# at the crossing has a metastable loop, and its operating point failed at tt.
noise_clkrx() {
    {
        noise_head "jitter: rx_clkrx noise at its crossing"
        echo "Vpad_p rx_clkp 0 dc {vdd/2} ac 1"
        echo "Vpad_n rx_clkn 0 dc {vdd/2}"
        echo "Xdut rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        echo "Vdata_high data_high 0 {vdd}"
        echo "Vdata_low data_low 0 {vdd-0.3}"
        echo "Xload_clock clock_p clock_n nbias load_clock load_clockb vdd 0 div2_clock"
        echo "Xload_master data_high data_low clock_n clock_p tie_low nbias load_qb load_q vdd 0 div2_latch"
        echo "Xload_slave data_high data_low clock_p clock_n tie_low nbias load_i load_ib vdd 0 div2_latch"
        noise_control "v(clock_p,clock_n)" Vpad_p noise_clkrx.txt level_clkrx.txt
    } > "$1"
}

# noise_div2 FILE MODE INNER: the slave latch tracking (the clock fully switched), its input held
# at the latches' crossing level INNER, so i crosses; MODE rx has four pi cells and two c2c as the
# load, MODE tx two c2c. The held master's noise does not reach i while the slave tracks.
noise_div2() {
    local file=$1 mode=$2 inner=$3 cell code
    {
        noise_head "jitter: div2 noise at the crossing of i"
        if [ "$mode" = rx ]; then
            echo "* Clock from a real rx_clkrx, switched by a static pad"
            echo "Vpad_p rx_clkp 0 {vdd/2+0.25}"
            echo "Vpad_n rx_clkn 0 {vdd/2-0.25}"
            echo "Xclkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        else
            echo "* Clock from the bench's system clock, static"
            echo "Vsystem_p clock_p 0 {vdd}"
            echo "Vsystem_n clock_n 0 {vdd-0.35}"
        fi
        echo "* These sources hold the slave's input; they carry the master's tail current."
        echo "Vinner_p xdut.qinner 0 dc $inner ac 1"
        echo "Vinner_n xdut.qbinner 0 dc $inner"
        echo "Xdut clock_p clock_n tie_low tie_low enable i ib q qb nbias vdd 0 div2"
        if [ "$mode" = rx ]; then
            for cell in di:$pi_code_edge dq:$(( pi_code_edge + 16 )) ei:$pi_code_mid eq:$(( pi_code_mid + 16 )); do
                code=${cell#*:}; cell=${cell%%:*}
                pi_static "$cell" "$code" || return 1
                pi_instance "pi_$cell" i ib q qb "$cell" "${cell}_p" "${cell}_n"
            done
        fi
        echo "Xc2c_i i ib enable ci cib nbias vdd 0 c2c"
        echo "Xc2c_q q qb enable cq cqb nbias vdd 0 c2c"
        noise_control "v(i,ib)" Vinner_p "noise_$mode.txt" "level_$mode.txt"
    } > "$file"
}

# noise_pi FILE COMMON CELL: both pi cells (codes edge and mid) with their inputs at the
# crossing, COMMON the divider's common mode there, each into a data c2c; the noise of CELL
noise_pi() {
    local file=$1 common=$2 under=$3 cell code
    {
        noise_head "jitter: pi noise at its crossing, cell $under"
        echo "Vip ip 0 dc $common ac 1"
        echo "Vin in 0 dc $common"
        echo "Vqp qp 0 dc $common"
        echo "Vqn qn 0 dc $common"
        for cell in edge:$pi_code_edge mid:$pi_code_mid; do
            code=${cell#*:}; cell=${cell%%:*}
            pi_static "$cell" "$code" || return 1
            pi_instance "$cell" ip in qp qn "$cell" "${cell}_p" "${cell}_n"
            echo "Xc2c_$cell ${cell}_p ${cell}_n enable ${cell}_out ${cell}_outb nbias vdd 0 c2c"
        done
        noise_control "v(${under}_p,${under}_n)" Vip "noise_pi_$under.txt" "level_pi_$under.txt"
    } > "$file"
}

# noise_c2c FILE MODE COMMON LEVEL: c2c's rising amplifier at LEVEL, where its first inverter
# switches in the transient; the keepers latch the later stages, which have no DC point at
# their crossing (doc/notes/jitter.md). Nothing behind the first inverter reaches the
# amplifier's output: the data clock loads moved its noise by 0.005% at ss, and the TX phases'
# mux4 loads flip at every sweep point, so the deck has no load on out and outb. MODE names
# the output files.
noise_c2c() {
    local file=$1 mode=$2 common=$3 level=$4
    {
        noise_head "jitter: c2c noise at its first inverter's switching point"
        echo "Vcommon common 0 $common"
        echo "Vx inp common dc 0 ac 1"
        echo "Ex inn common inp common -1"
        echo "Xdut inp inn enable out outb nbias vdd 0 c2c"
        echo "* middle and middleb held latched: near the switching point the keepers flip, and at ff"
        echo "* the sweep stopped there. The sense node sees only the first inverter's gate."
        echo "Vmiddle xdut.middle 0 {vdd}"
        echo "Vmiddleb xdut.middleb 0 0"
        noise_control "v(xdut.senserising)" Vx "noise_$mode.txt" "level_$mode.txt" "v(xdut.senserising)" "$level" -0.1 0.1
    } > "$file"
}

# noise_mux4 FILE LEVEL: the clock mux4 between slots 0 and 1, ck0 high and ck180 low, ck270
# falling and ck90 rising; its shared node at LEVEL, where the pre-driver switches in the
# transient. The pre-driver's output jumps in a DC sweep (its cross pairs), so the shared node
# is the one read. Its operating points fall to source stepping with ck90 and ck270 near
# mid-level (doc/notes/jitter.md).
noise_mux4() {
    local file=$1 level=$2
    {
        noise_head "jitter: tx_mux4 noise at its shared node's switching point"
        echo "Vck0 ck0 0 {vdd}"
        echo "Vck180 ck180 0 0"
        echo "Vcentre centre 0 {vdd/2}"
        echo "Vx ck90 centre dc 0 ac 1"
        echo "Ex ck270 centre ck90 centre -1"
        echo "* The slots' data held as the 1010 pattern gives it; static clocks would flip the"
        echo "* retiming flops, so these sources overrule their outputs."
        echo "Vheld0 xdut.held0 0 {vdd}"
        echo "Vheld1 xdut.held1 0 0"
        echo "Vheld2 xdut.held2 0 {vdd}"
        echo "Vheld3 xdut.held3 0 0"
        echo "* The driver hangs three stages behind the shared node; its inputs' 73 and 3 fF stand in."
        echo "Xdut tie_high tie_low tie_high tie_low ck0 ck90 ck180 ck270 out outb vdd 0 tx_mux4"
        echo "Cout out 0 73f"
        echo "Coutb outb 0 3f"
        noise_control "v(xdut.shared)" Vx noise_mux4.txt level_mux4.txt "v(xdut.shared)" "$level" -0.1 0.1
    } > "$file"
}

# noise_driver FILE ZP ZN: both replica drivers with their inputs at one level, set so that
# the pads sit at vdd/2, into channel_clock and rx_clkrx
noise_driver() {
    local file=$1 zp=$2 zn=$3 bit
    {
        noise_head "jitter: tx_driver pair noise at the pads' crossing"
        echo ".include $root/benches/channel/channel.sp"
        for bit in 0 1 2 3; do
            echo "Vzp$bit zp$bit 0 $([ $(( (zp >> bit) & 1 )) = 1 ] && echo '{vdd}' || echo 0)"
            echo "Vzn$bit zn$bit 0 $([ $(( (zn >> bit) & 1 )) = 1 ] && echo '{vdd}' || echo 0)"
        done
        echo "Vcentre centre 0 {vdd/2}"
        echo "Vy input centre dc 0 ac 1"
        echo "Ey inputb centre input centre -1"
        echo "Xdut_p input inputb tx_clkp zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd 0 tx_driver"
        echo "Xdut_n input inputb tx_clkn zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd 0 tx_driver"
        echo "Xchannel_clock tx_clkp rx_clkp tx_clkn rx_clkn channel_clock"
        echo "Xclkrx rx_clkp rx_clkn enable clock_p clock_n nbias vdd 0 rx_clkrx"
        noise_control "v(rx_clkp,rx_clkn)" Vy noise_driver.txt level_driver.txt "v(rx_clkp)" "$vdd_half" -0.3 0.3
    } > "$file"
}
