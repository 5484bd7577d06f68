pi block bench, one code, @CORNER@
* run.sh fills the @ fields: corner header, code lines, bias and load.

.include @ROOT@/benches/common/@CORNER@.spice
.include @ROOT@/cells/pi.sp
@LOADINCLUDE@


* CODE LINES
.param code=@CODE@
@LINES@

* With rx_bias, this cell and c2c together the operating point diverged to NaN at some
* codes, because the BSIM-CMG devices add no gmin of their own. 1 GOhm on every node fixes it.
.option rshunt=1e9

* SUPPLIES
* The cell has its own supply so its current is measured alone.
Vsupply vdd 0 {vdd}
Vpi vddpi 0 {vdd}

* BIAS
@BIAS@

* QUADRATURE CLOCK
* Sine-like CML from div2, 0.32 V differential, through its load resistance. q lags i.
.param swing=0.32
Vipsource ipsource 0 SIN({vdd-swing/2} {swing/2} 4G 0 0 0)
Vinsource insource 0 SIN({vdd-swing/2} {swing/2} 4G 0 0 180)
Vqpsource qpsource 0 SIN({vdd-swing/2} {swing/2} 4G 0 0 -90)
Vqnsource qnsource 0 SIN({vdd-swing/2} {swing/2} 4G 0 0 90)
Rip ipsource ip {1k*rfactor}
Rin insource in {1k*rfactor}
Rqp qpsource qp {1k*rfactor}
Rqn qnsource qn {1k*rfactor}
Cip ip 0 {0.15f*cfactor}
Cin in 0 {0.15f*cfactor}
Cqp qp 0 {0.15f*cfactor}
Cqn qn 0 {0.15f*cfactor}

* CONTROLS
* Static CMOS levels through a driver's resistance
Vsi sisource 0 {vdd*line_si}
Rsi sisource si {1k*rfactor}
Vsq sqsource 0 {vdd*line_sq}
Rsq sqsource sq {1k*rfactor}
Vt0 t0source 0 {vdd*line_t0}
Rt0 t0source t0 {1k*rfactor}
Vt1 t1source 0 {vdd*line_t1}
Rt1 t1source t1 {1k*rfactor}
Vt2 t2source 0 {vdd*line_t2}
Rt2 t2source t2 {1k*rfactor}
Vt3 t3source 0 {vdd*line_t3}
Rt3 t3source t3 {1k*rfactor}
Vt4 t4source 0 {vdd*line_t4}
Rt4 t4source t4 {1k*rfactor}
Vt5 t5source 0 {vdd*line_t5}
Rt5 t5source t5 {1k*rfactor}
Vt6 t6source 0 {vdd*line_t6}
Rt6 t6source t6 {1k*rfactor}
Vt7 t7source 0 {vdd*line_t7}
Rt7 t7source t7 {1k*rfactor}
Vt8 t8source 0 {vdd*line_t8}
Rt8 t8source t8 {1k*rfactor}
Vt9 t9source 0 {vdd*line_t9}
Rt9 t9source t9 {1k*rfactor}
Vt10 t10source 0 {vdd*line_t10}
Rt10 t10source t10 {1k*rfactor}
Vt11 t11source 0 {vdd*line_t11}
Rt11 t11source t11 {1k*rfactor}
Vt12 t12source 0 {vdd*line_t12}
Rt12 t12source t12 {1k*rfactor}
Vt13 t13source 0 {vdd*line_t13}
Rt13 t13source t13 {1k*rfactor}
Vt14 t14source 0 {vdd*line_t14}
Rt14 t14source t14 {1k*rfactor}
Vt15 t15source 0 {vdd*line_t15}
Rt15 t15source t15 {1k*rfactor}
Ven ensource 0 {vdd}
Ren ensource en {1k*rfactor}

* CELL
Xpi ip in qp qn si sq t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 en outp outn nbias vddpi 0 pi

* LOAD
@LOAD@

.control
tran 1p 1.8n 0 1p

* Measure over four settled cycles from 625 ps, away from the input's own crossings.
let vi = v(ip) - v(in)
let vo = v(outp) - v(outn)
meas tran tin1 when vi=0 rise=1 td=625p
meas tran tin2 when vi=0 rise=2 td=625p
meas tran tin3 when vi=0 rise=3 td=625p
meas tran tin4 when vi=0 rise=4 td=625p
meas tran tout1 when vo=0 rise=1 td=625p
meas tran tout2 when vo=0 rise=2 td=625p
meas tran tout3 when vo=0 rise=3 td=625p
meas tran tout4 when vo=0 rise=4 td=625p
meas tran vomax max vo from=625p to=1625p
meas tran vomin min vo from=625p to=1625p
meas tran ipi avg i(vpi) from=625p to=1625p
meas tran vnbias avg v(nbias) from=625p to=1625p

let delay_ps = 1e12*((tout1 - tin1) + (tout2 - tin2) + (tout3 - tin3) + (tout4 - tin4))/4
let swing_v = vomax
if -vomin < vomax
  let swing_v = -vomin
end
let current_a = -ipi
echo "pi_result @CODE@ $&delay_ps $&swing_v $&current_a $&vnbias"
.endc

.end
