tx block bench, the channel's own edge from an ideal 45 ohm step, @CORNER@
* Reference for the rx pad edge of the PRBS deck: a bench source with 10 ps edges
* in place of the transmitter, into the same data line and quiet neighbours.

.include @ROOT@/benches/common/@CORNER@.spice
.include @ROOT@/benches/channel/channel.sp

Vstep step 0 PULSE(0 {vdd} 100p 10p 10p 1000p 2000p)
Rstep step txdq 45
Xdata txdq rxdq txn1 rxn1 txn2 rxn2 channel_data
Rn1 txn1 0 45
Rn2 txn2 0 45

.tran 0.5p 2200p 0 0.5p

.control
set num_threads=1
run
meas tran rise trig v(rxdq) val={0.1*@VDD@} rise=1 targ v(rxdq) val={0.9*@VDD@} rise=1
meas tran fall trig v(rxdq) val={0.9*@VDD@} fall=1 targ v(rxdq) val={0.1*@VDD@} fall=1
let rise_ps = rise*1e12
let fall_ps = fall*1e12
echo "channel_step_rise_10_90_ps = $&rise_ps"
echo "channel_step_fall_10_90_ps = $&fall_ps"
.endc

.end
