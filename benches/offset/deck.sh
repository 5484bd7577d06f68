# Sourced by benches/offset/offset, its search.py workers and benches/model/offsets, which set header,
# netlist, seed_cells and slicers.

# write_circuit SEED FILE [edge]: the circuit, with the trims, pad and cal set by .param lines
# trimK_B (0 or 1), padlevel (V above vdd/2) and calhigh (0 or 1) in each deck; with edge, the
# clock's edge starts at the fraction clockstart (0 to below 1) of it, set the same way
write_circuit() {
    local seed=$1 deck=$2 k bit
    {
        echo "* offset calibration of rx_amp and eight slicers, seed $seed"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $seed_cells"
        cat <<'EOF'

* SUPPLIES
Vdd vdd 0 {vdd}

* REFERENCE
Xbias vref nbias vdd 0 rx_bias

* PAD AND CONTROLS
* The search runs with cal high. The residual opens cal and drives the pad.
Vpad padsource 0 {vdd/2+padlevel}
Rpad padsource pad 45
Vcal calsource 0 {vdd*calhigh}
Rcal calsource cal 1k
Ren vdd en 1k

* CLOCK BUFFER
* Two inverters stand in for each slicer's c2c output stage.
.subckt bench_clock in out vdd
Rin in pre 100
Nan mid pre 0 0 nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nap mid pre vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07
Nbn out mid 0 0 nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06
Nbp out mid vdd vdd pmos_lvt l=21n nfin=12 aseo=1.428e-14 adeo=1.428e-14 pseo=1.704e-06 pdeo=1.704e-06
Cmid mid 0 {0.15f*cfactor}
Cout out 0 {0.15f*cfactor}
.ends

* OUTPUT LOAD
* Two-fin inverters stand in for the rx_deser capture latch.
.subckt bench_load q qb vdd
Nqn qload q 0 0 nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nqp qload q vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nqbn qbload qb 0 0 nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nqbp qbload qb vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Cqload qload 0 {0.15f*cfactor}
Cqbload qbload 0 {0.15f*cfactor}
.ends
EOF
        echo ""
        echo "* CLOCK"
        if [ "${3:-}" = edge ]; then
            # A decision that starts within the edge sets clockstart, the fraction of it already
            # gone (benches/offset/search.py). The edge ends at 19 ps as the pulse's does, with its
            # breakpoint: a behavioural source without one moved four trim codes at ff.
            echo "* One rising edge over 19 ps, from the operating point with the clock low"
            echo "Vclock clocksource 0 pwl(0 {vdd*clockstart} {19p*(1-clockstart)} {vdd})"
        else
            echo "* Every decision starts from the operating point with the clock low and is read 75 ps"
            echo "* later, about 50 ps after the clock edge at the slicers."
            echo "Vclock clocksource 0 pulse(0 {vdd} 0 19p 19p 106p 250p)"
        fi
        echo ""
        echo "* AMPLIFIER"
        echo "Xamp pad vref cal en outp outn vdd 0 rx_amp_seed$seed"
        echo ""
        echo "* SLICERS"
        for k in $(seq 0 $(( slicers - 1 ))); do
            for bit in 0 1 2 3 4; do
                echo "Vtrim${k}_$bit trim${k}_${bit}source 0 {vdd*trim${k}_$bit}"
                echo "Rtrim${k}_$bit trim${k}_${bit}source trim${k}_$bit 1k"
            done
            echo "Xclock$k clocksource clock$k vdd bench_clock"
            echo "Xslicer$k outp outn clock$k trim${k}_0 trim${k}_1 trim${k}_2 trim${k}_3 trim${k}_4 q$k qb$k vdd 0 slicer_seed${seed}_$k"
            echo "Xload$k q$k qb$k vdd bench_load"
        done
    } > "$deck"
}

# write_op_deck CIRCUIT DECK NODES_CAL_HIGH NODES_CAL_OPEN: the operating points at code 0
# with cal high and with cal open, saved by wrnodev for search.py's nodesets
write_op_deck() {
    local k bit
    {
        echo "offset operating point at code 0"
        for k in $(seq 0 $(( slicers - 1 ))); do
            for bit in 0 1 2 3 4; do
                echo ".param trim${k}_$bit = 0"
            done
        done
        echo ".param padlevel = 0"
        echo ".param calhigh = 1"
        echo ".param clockstart = 0"
        echo ".include $1"
        echo ""
        echo "* Source stepping alone for the operating point, because the trim varactors and the idle"
        echo "* switches carry no current and Newton or gmin stepping can hit a singular matrix."
        echo "* Source stepping itself failed on one trim of seed 7 at tt until every node got a"
        echo "* 1 Gohm shunt, which draws at most 0.7 nA."
        echo ".options noopiter gminsteps=0 rshunt=1e9"
        echo ".control"
        echo "set noaskquit"
        echo "op"
        echo "wrnodev $3"
        echo "alter vcal dc = 0"
        echo "op"
        echo "wrnodev $4"
        echo ".endc"
        echo ".end"
    } > "$2"
}
