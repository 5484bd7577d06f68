tx block bench, PRBS7 data and forwarded clock into the channel, @CORNER@
* run.sh fills the @ fields and writes words.inc.

.include @ROOT@/benches/common/@CORNER@.spice
.include @ROOT@/cells/tx_ser2.sp
.include @ROOT@/cells/tx_mux4.sp
.include @ROOT@/cells/tx_driver.sp
.include @ROOT@/benches/channel/channel.sp

* SUPPLIES
* One source a block group, so each current is measured alone.
Vbench vdd 0 {vdd}
Vser2 vddser2 0 {vdd}
Vmux vddmux 0 {vdd}
Vdriver vdddriver 0 {vdd}
Vclockmux vddclockmux 0 {vdd}
Vclockdriver vddclockdriver 0 {vdd}

* 4 GHZ QUADRATURE
* ck0 crosses mid-rail rising at 200 ps + n*250 ps. 12 ps edges through 20 ohm, as from c2c.
.param edge=12p
.param period=250p
.param high={period/2-edge}
Vck0 ck0source 0 PULSE(0 {vdd} {200p-edge/2} {edge} {edge} {high} {period})
Vck90 ck90source 0 PULSE(0 {vdd} {262.5p-edge/2} {edge} {edge} {high} {period})
Vck180 ck180source 0 PULSE(0 {vdd} {325p-edge/2} {edge} {edge} {high} {period})
Vck270 ck270source 0 PULSE(0 {vdd} {387.5p-edge/2} {edge} {edge} {high} {period})
Rck0 ck0source ck0 {20*rfactor}
Rck90 ck90source ck90 {20*rfactor}
Rck180 ck180source ck180 {20*rfactor}
Rck270 ck270source ck270 {20*rfactor}

* 2 GHZ WORD CLOCK
* clkdiv's q follows the ck0 rise by its own delay at the corner.
.param ck2delay=@CK2DELAY@
Vck2 ck2source 0 PULSE(0 {vdd} {200p+ck2delay-edge/2} {edge} {edge} {2*period/2-edge} {2*period})
Vck2b ck2bsource 0 PULSE({vdd} 0 {200p+ck2delay-edge/2} {edge} {edge} {2*period/2-edge} {2*period})
Rck2 ck2source ck2 {20*rfactor}
Rck2b ck2bsource ck2b {20*rfactor}

* WORDS
* Eight PWL sources through 1 kohm, changing 250 ps after each ck2 rise with 15 ps edges.
.include @RUNDIR@/words.inc

* DATA PATH
Xser0 even0 odd0 ck2 ck2b lane0 vddser2 0 tx_ser2
Xser1 even1 odd1 ck2 ck2b lane1 vddser2 0 tx_ser2
Xser2 even2 odd2 ck2 ck2b lane2 vddser2 0 tx_ser2
Xser3 even3 odd3 ck2 ck2b lane3 vddser2 0 tx_ser2
Xmux lane0 lane1 lane2 lane3 ck0 ck90 ck180 ck270 data datab vddmux 0 tx_mux4
Xdriver data datab txdq vdddriver 0 tx_driver

* FORWARDED CLOCK
* Replicas with static inputs through 1 kohm: 1010 on the true line, 0101 on the complement.
Rhigh vdd high 1k
Rlow low 0 1k
Xclockmuxp high low high low ck0 ck90 ck180 ck270 clockp clockpb vddclockmux 0 tx_mux4
Xclockmuxn low high low high ck0 ck90 ck180 ck270 clockn clocknb vddclockmux 0 tx_mux4
Xclockdriverp clockp clockpb txclkp vddclockdriver 0 tx_driver
Xclockdrivern clockn clocknb txclkn vddclockdriver 0 tx_driver

* CHANNEL
* Quiet neighbours, each held low through the driver's 45 ohm.
Xdata txdq rxdq txn1 rxn1 txn2 rxn2 channel_data
Rn1 txn1 0 45
Rn2 txn2 0 45
Xclock txclkp rxclkp txclkn rxclkn channel_clock

.options method=gear maxord=2
.tran 0.5p @STOP@ 0 0.5p

.control
set num_threads=1
run

* ENERGY OVER THE COMPARED WORDS
meas tran qser2 integ i(Vser2) from=@FROM@ to=@STOP@
meas tran qmux integ i(Vmux) from=@FROM@ to=@STOP@
meas tran qdriver integ i(Vdriver) from=@FROM@ to=@STOP@
meas tran qclockmux integ i(Vclockmux) from=@FROM@ to=@STOP@
meas tran qclockdriver integ i(Vclockdriver) from=@FROM@ to=@STOP@
echo "charge ser2 $&qser2 mux $&qmux driver $&qdriver clockmux $&qclockmux clockdriver $&qclockdriver" > @RUNDIR@/charge.txt

* WAVEFORMS FOR THE ANALYSIS
linearize v(txdq) v(rxdq) v(rxclkp) v(rxclkn) v(lane0) v(ck0) v(ck2)
set wr_singlescale
set wr_vecnames
wrdata @RUNDIR@/waves.txt v(txdq) v(rxdq) v(rxclkp) v(rxclkn) v(lane0) v(ck0) v(ck2)
.endc

.end
