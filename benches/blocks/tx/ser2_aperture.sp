tx block bench, tx_ser2 sampling instant against the ck2 rise, @CORNER@
* run.sh fills the @ fields. d_even rises delta after the ck2 rise at 1200 ps + ck2delay;
* a bisection finds the delta at which the flip-flop stops taking the new bit.

.include @ROOT@/benches/common/@CORNER@.spice
.include @ROOT@/cells/tx_ser2.sp
.include @ROOT@/cells/tx_mux4.sp

* SUPPLIES
Vbench vdd 0 {vdd}

* CLOCKS, AS IN THE PRBS DECK
.param edge=12p
.param period=250p
.param high={period/2-edge}
.param ck2delay=@CK2DELAY@
Vck0 ck0source 0 PULSE(0 {vdd} {200p-edge/2} {edge} {edge} {high} {period})
Vck90 ck90source 0 PULSE(0 {vdd} {262.5p-edge/2} {edge} {edge} {high} {period})
Vck180 ck180source 0 PULSE(0 {vdd} {325p-edge/2} {edge} {edge} {high} {period})
Vck270 ck270source 0 PULSE(0 {vdd} {387.5p-edge/2} {edge} {edge} {high} {period})
Rck0 ck0source ck0 {20*rfactor}
Rck90 ck90source ck90 {20*rfactor}
Rck180 ck180source ck180 {20*rfactor}
Rck270 ck270source ck270 {20*rfactor}
Vck2 ck2source 0 PULSE(0 {vdd} {200p+ck2delay-edge/2} {edge} {edge} {period-edge} {2*period})
Vck2b ck2bsource 0 PULSE({vdd} 0 {200p+ck2delay-edge/2} {edge} {edge} {period-edge} {2*period})
Rck2 ck2source ck2 {20*rfactor}
Rck2b ck2bsource ck2b {20*rfactor}

* DATA
.param delta=0
Veven evensource 0 PWL(0 0 {1200p+ck2delay+delta-7.5p} 0 {1200p+ck2delay+delta+7.5p} {vdd})
Reven evensource even 1k
Ceven even 0 0.15f
Rodd odd 0 1k

* SERIALISER AND ITS LOAD
Xser even odd ck2 ck2b q vdd 0 tx_ser2
Xmux q low low low ck0 ck90 ck180 ck270 out outb vdd 0 tx_mux4
Rlow low 0 1k

.options method=gear maxord=2

.control
set num_threads=1
* The new bit shows on q while ck2 is low, from about 1500 to 1740 ps.
let early = -60e-12
let late = 60e-12
let step = 0
while step < 7
    let middle = (early + late)/2
    alterparam delta = $&middle
    reset
    tran 0.5p 1700p 0 0.5p
    meas tran level find v(q) at=1610p
    if level > @VDD@/2
        let early = middle
    else
        let late = middle
    end
    let step = step + 1
end
let aperture_ps = (early + late)/2*1e12
echo "ser2_sampling_instant_ps = $&aperture_ps"
.endc

.end
