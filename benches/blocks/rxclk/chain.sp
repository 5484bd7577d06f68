rxclk block bench: rx_clkrx, div2 and c2c from a forwarded 8 GHz clock
* run.sh rewrites the corner include and the clock, half and window parameters

.include benches/common/tt.spice
.param fclock=8e9
.param halfrate=0
.param cycles=16

.include cells/rx_bias.sp
.include cells/rx_clkrx.sp
.include cells/div2.sp
.include cells/c2c.sp

* SUPPLIES
* One source a block, so each block's current is measured alone
Vbias vddbias 0 {vdd}
Vclkrx vddclkrx 0 {vdd}
Vdiv2 vdddiv2 0 {vdd}
Vc2c vddc2c 0 {vdd}
Vload vddload 0 {vdd}

* CONTROL LINES
* The tails are enabled at 20 ps and rst falls a quarter of an input cycle after the 24th
* rising edge of the source. The operating point is found with the tails off, because with
* them on it does not converge.
.param period={1/fclock}
.param release={24.25*period+20p}
Ven ensource 0 DC 0 PWL(0 0 20p 0 35p {vdd})
Ren ensource en 1k
Vhalf halfsource 0 {halfrate*vdd}
Rhalf halfsource half 1k
Vrst rstsource 0 DC {vdd} PWL(0 {vdd} {release} {vdd} {release+15p} 0)
Rrst rstsource rst 1k

* FORWARDED CLOCK
* 0.5 V a side around vdd/2 from 50 ohm with 15 ps edges, as the pad sees it
Vclockp clocksourcep 0 PULSE({vdd/2-0.25} {vdd/2+0.25} 20p 15p 15p {period/2-15p} {period})
Vclockn clocksourcen 0 PULSE({vdd/2+0.25} {vdd/2-0.25} 20p 15p 15p {period/2-15p} {period})
Rclockp clocksourcep inp 50
Rclockn clocksourcen inn 50
Cpadp inp 0 {150f*cfactor}
Cpadn inn 0 {150f*cfactor}

* BLOCKS
Xbias vref nbias vddbias 0 rx_bias
Xclkrx inp inn en ckp ckn nbias vddclkrx 0 rx_clkrx
Xdiv2 ckp ckn rst half en i ib q qb nbias vdddiv2 0 div2
Xc2ci i ib en f0 f180 vddc2c 0 c2c
Xc2cq q qb en f90 f270 vddc2c 0 c2c

* PI LOADS
* Four pi cells: each takes i and ib on its I pair and q and qb on its Q pair, through the
* sign crossbar's transmission gates to 24-fin pair gates, as in cells/pi.sp
.subckt piload p n nbias vdd vss
Ngatepn p vdd gatep vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Ngatepp p vss gatep vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Ngatenn n vdd gaten vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Ngatenp n vss gaten vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noffpn p vss offp vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noffpp p vdd offp vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noffnn n vss offn vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noffnp n vdd offn vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Npairp dn gatep common vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06
Npairn dp gaten common vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06
Ntail common nbias vss vss nmos_lvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06
Rp vdd dp {1.5k*rfactor}
Rn vdd dn {1.5k*rfactor}
Cp p vss {0.15f*cfactor}
Cn n vss {0.15f*cfactor}
Cgatep gatep vss {0.15f*cfactor}
Cgaten gaten vss {0.15f*cfactor}
Coffp offp vss {0.15f*cfactor}
Coffn offn vss {0.15f*cfactor}
.ends piload
Xpii1 i ib nbias vddload 0 piload
Xpii2 i ib nbias vddload 0 piload
Xpii3 i ib nbias vddload 0 piload
Xpii4 i ib nbias vddload 0 piload
Xpiq1 q qb nbias vddload 0 piload
Xpiq2 q qb nbias vddload 0 piload
Xpiq3 q qb nbias vddload 0 piload
Xpiq4 q qb nbias vddload 0 piload

* SLICER CLOCK LOADS
* Two slicer clock inputs of 20 fins each on every c2c output
.subckt clockload ck vdd vss
Nn1 o1 ck vss vss nmos_lvt l=21n nfin=10 aseo=1.19e-14 adeo=1.19e-14 pseo=1.42e-06 pdeo=1.42e-06
Np1 o1 ck vdd vdd pmos_lvt l=21n nfin=10 aseo=1.19e-14 adeo=1.19e-14 pseo=1.42e-06 pdeo=1.42e-06
Nn2 o2 ck vss vss nmos_lvt l=21n nfin=10 aseo=1.19e-14 adeo=1.19e-14 pseo=1.42e-06 pdeo=1.42e-06
Np2 o2 ck vdd vdd pmos_lvt l=21n nfin=10 aseo=1.19e-14 adeo=1.19e-14 pseo=1.42e-06 pdeo=1.42e-06
Cwire ck vss {0.3f*cfactor}
Co1 o1 vss {1f*cfactor}
Co2 o2 vss {1f*cfactor}
.ends clockload
Xload0 f0 vddload 0 clockload
Xload90 f90 vddload 0 clockload
Xload180 f180 vddload 0 clockload
Xload270 f270 vddload 0 clockload

* Parameters the control block reads
.csparam release={release}
.csparam period={period}
.csparam fclock={fclock}
.csparam cycles={cycles}
.csparam vdd={vdd}

.tran 0.5p {release+(cycles+4)*2*period} 0 1p

.control
run
let tstart = release + 4*2*period
let tstop = release + (cycles+4)*2*period
let tout = 2*period
let ckdiff = v(ckp)-v(ckn)
let idiff = v(i)-v(ib)
let qdiff = v(q)-v(qb)
let half_vdd = vdd/2

* START
meas tran trelease when v(rst)=half_vdd fall=1
meas tran edge1 when ckdiff=0 rise=1 from=trelease
meas tran edge2 when ckdiff=0 rise=2 from=trelease
meas tran edge3 when ckdiff=0 rise=3 from=trelease
meas tran istart when idiff=0 rise=1 from=trelease
let start_edge = (edge1 lt istart) + (edge2 lt istart) + (edge3 lt istart)
let resetcheck = trelease - 1e-9
meas tran reset_i_max max idiff from=resetcheck to=trelease
let reset_holds = reset_i_max lt 0
meas tran reset_q avg v(q) from=resetcheck to=trelease
meas tran reset_qb avg v(qb) from=resetcheck to=trelease

* RX_CLKRX
meas tran ckrise1 when ckdiff=0 rise=1 from=tstart
meas tran ckfall1 when ckdiff=0 fall=1 from=ckrise1
meas tran ckrise5 when ckdiff=0 rise=5 from=tstart
meas tran ckfall5 when ckdiff=0 fall=1 from=ckrise5
let clkrx_duty_error_ps = 1e12*((ckfall1-ckrise1)+(ckfall5-ckrise5)-(ckrise5-ckrise1)/4)/2
meas tran ckmax max ckdiff from=tstart to=tstop
meas tran ckmin min ckdiff from=tstart to=tstop
let clkrx_swing_v = ckmax
if -ckmin lt ckmax
  let clkrx_swing_v = -ckmin
end

* DIV2
meas tran irise1 when idiff=0 rise=1 from=tstart
meas tran ifall1 when idiff=0 fall=1 from=irise1
meas tran qrise1 when qdiff=0 rise=1 from=irise1
meas tran irise5 when idiff=0 rise=5 from=tstart
meas tran qrise5 when qdiff=0 rise=1 from=irise5
let div2_frequency_ghz = 4e-9/(irise5-irise1)
let div2_duty_error_ps = 1e12*((ifall1-irise1)-(irise5-irise1)/8)
let quadrature_error_ps = 1e12*((qrise1-irise1)+(qrise5-irise5)-(irise5-irise1)/8)/2
meas tran imax max idiff from=tstart to=tstop
meas tran imin min idiff from=tstart to=tstop
meas tran qmax max qdiff from=tstart to=tstop
meas tran qmin min qdiff from=tstart to=tstop
let div2_swing_v = imax
if -imin lt div2_swing_v
  let div2_swing_v = -imin
end
if qmax lt div2_swing_v
  let div2_swing_v = qmax
end
if -qmin lt div2_swing_v
  let div2_swing_v = -qmin
end

* C2C
meas tran f0rise1 when v(f0)=half_vdd rise=1 from=tstart
meas tran f0fall1 when v(f0)=half_vdd fall=1 from=f0rise1
meas tran f0rise5 when v(f0)=half_vdd rise=5 from=tstart
meas tran f90rise1 when v(f90)=half_vdd rise=1 from=f0rise1
meas tran f90fall1 when v(f90)=half_vdd fall=1 from=f90rise1
meas tran f180rise1 when v(f180)=half_vdd rise=1 from=f0rise1
meas tran f180fall1 when v(f180)=half_vdd fall=1 from=f180rise1
let c2c_period = (f0rise5-f0rise1)/4
let c2c_duty_error_ps = 1e12*((f0fall1-f0rise1)-c2c_period/2)
let c2c_q_duty_error_ps = 1e12*((f90fall1-f90rise1)-c2c_period/2)
let c2c_b_duty_error_ps = 1e12*((f180fall1-f180rise1)-c2c_period/2)
let c2c_quadrature_error_ps = 1e12*((f90rise1-f0rise1)-c2c_period/4)
meas tran f0max max v(f0) from=tstart to=tstop
meas tran f0min min v(f0) from=tstart to=tstop

* SUPPLY
meas tran ibias avg i(vbias) from=tstart to=tstop
meas tran iclkrx avg i(vclkrx) from=tstart to=tstop
meas tran idiv2 avg i(vdiv2) from=tstart to=tstop
meas tran ic2c avg i(vc2c) from=tstart to=tstop
let bias_current_ua = -1e6*ibias
let clkrx_current_ua = -1e6*iclkrx
let div2_current_ua = -1e6*idiv2
let c2c_current_ua = -1e6*ic2c/2
let clock_energy_pj_per_bit = -1e12*vdd*(iclkrx+idiv2)/(2*fclock)
let c2c_energy_pj_per_bit = -1e12*vdd*ic2c/(2*fclock)

print start_edge reset_holds
print clkrx_duty_error_ps clkrx_swing_v
print div2_frequency_ghz div2_duty_error_ps quadrature_error_ps div2_swing_v
print c2c_duty_error_ps c2c_b_duty_error_ps c2c_q_duty_error_ps c2c_quadrature_error_ps f0max f0min
print bias_current_ua clkrx_current_ua div2_current_ua c2c_current_ua clock_energy_pj_per_bit c2c_energy_pj_per_bit
meas tran ntailclkrx avg v(xclkrx.ntail) from=tstart to=tstop
meas tran ntaildiv2 avg v(xdiv2.ntail) from=tstart to=tstop
meas tran nbiasavg avg v(nbias) from=tstart to=tstop
meas tran nbiasearly avg v(nbias) from=trelease-200p to=trelease
.endc
.end
