tx block bench, driver impedance and edges into a 50 ohm load at mid-rail, @CORNER@
* run.sh fills the @ fields.

.include @ROOT@/benches/common/@CORNER@.spice
.include @ROOT@/cells/tx_mux4.sp
.include @ROOT@/cells/tx_driver.sp

* SUPPLIES
Vbench vdd 0 {vdd}
Vtermination termination 0 {vdd/2}

* 4 GHZ QUADRATURE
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

* 1100 PATTERN
* Two slots high and two low, so the pad settles before each edge.
Rhigh vdd high 1k
Rlow low 0 1k
Xmux high high low low ck0 ck90 ck180 ck270 out outb vdd 0 tx_mux4
Xdriver out outb pad vdd 0 tx_driver

* LOAD
* The line's 50 ohm before its reflection returns, with the 150 fF pad, held at vdd/2
* so that both legs are measured.
Rload pad termination 50
Cload pad 0 150f

.options method=gear maxord=2
.tran 0.5p 1700p 0 0.5p

.control
set num_threads=1
run
meas tran pad_high max v(pad) from=1200p to=1450p
meas tran pad_low min v(pad) from=1200p to=1450p
let swing = pad_high - pad_low
let level10 = pad_low + 0.1*swing
let level90 = pad_low + 0.9*swing
meas tran rise trig v(pad) val=$&level10 rise=4 targ v(pad) val=$&level90 rise=4
meas tran fall trig v(pad) val=$&level90 fall=4 targ v(pad) val=$&level10 fall=4
let resistance_up = 50*(@VDD@ - pad_high)/(pad_high - @VDD@/2)
let resistance_down = 50*pad_low/(@VDD@/2 - pad_low)
echo "driver_pullup_ohm = $&resistance_up"
echo "driver_pulldown_ohm = $&resistance_down"
let rise_ps = rise*1e12
let fall_ps = fall*1e12
echo "driver_rise_10_90_ps = $&rise_ps"
echo "driver_fall_10_90_ps = $&fall_ps"
.endc

.end
