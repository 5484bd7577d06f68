clkdiv at 8 GHz, loaded by four 2-fin clock inverters on each output
.include benches/common/tt.spice
.include cells/clkdiv.sp
.param period=125p

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK AND RESET SOURCES
* A c2c-like CMOS clock, 12 ps edges through 100 ohm.
Vck cksrc 0 pulse(0 {vdd} 40p 12p 12p {period/2-12p} {period})
Rck cksrc ck {100*rfactor}
Vrst rstsrc 0 pwl(0 {vdd} 700p {vdd} 712p 0)
Rrst rstsrc rst {1k*rfactor}
Crst rst 0 {0.15f*cfactor}

* DEVICE UNDER TEST
Xdiv ck rst q qb vdd 0 clkdiv

* NEXT STAGE
* Four clock inverters of two fins on each output stand in for the four tx_ser2 clock inputs.
.subckt deser_bench_load in vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nn out in vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Cout out vss {0.15f*cfactor}
.ends deser_bench_load
Xlq1 q vdd 0 deser_bench_load
Xlq2 q vdd 0 deser_bench_load
Xlq3 q vdd 0 deser_bench_load
Xlq4 q vdd 0 deser_bench_load
Xlqb1 qb vdd 0 deser_bench_load
Xlqb2 qb vdd 0 deser_bench_load
Xlqb3 qb vdd 0 deser_bench_load
Xlqb4 qb vdd 0 deser_bench_load

.tran 0.5p 3.2n
.options maxstep=0.5p

.control
run
let half = vdd/2
* Reset holds q low over the first cycles
meas tran q_reset_max max v(q) from=300p to=700p
* Edges of q after release; q must toggle on every ck rise
* ck crosses vdd/2 at 46 ps + n*125 ps, so the first rise after release is n = 6.
let period = 125e-12
let tck0 = 46e-12
meas tran tq1 when v(q)=half rise=1 from=720p
meas tran tq5 when v(q)=half rise=1 from=1.8n
meas tran tq9 when v(q)=half rise=1 from=2.8n
meas tran tqf5 when v(q)=half fall=1 from=1.85n
meas tran tqb5 when v(qb)=half fall=1 from=1.8n
meas tran tqbr5 when v(qb)=half rise=1 from=1.85n
let q_period_ps = (tq9 - tq5)/4/1e-12
let q_duty = (tqf5 - tq5)/(tq9 - tq5)*4
let edges = floor((tq5 - tck0)/period)
let tq_ps = (tq5 - tck0 - edges*period)/1e-12
let skew_ps = (tqb5 - tq5)/1e-12
let skew_fall_ps = (tqbr5 - tqf5)/1e-12
let first_rise_edge = floor((tq1 - tck0)/period)
meas tran idd avg i(Vdd) from=1.2n to=3.2n
let supply_ua = -idd/1e-6
echo "clkdiv_q_reset_max_v = $&q_reset_max"
echo "clkdiv_first_rise_ck_edge = $&first_rise_edge"
echo "clkdiv_q_period_ps = $&q_period_ps"
echo "clkdiv_q_duty = $&q_duty"
echo "clkdiv_ck_to_q_ps = $&tq_ps"
echo "clkdiv_qb_fall_minus_q_rise_ps = $&skew_ps"
echo "clkdiv_qb_rise_minus_q_fall_ps = $&skew_fall_ps"
echo "clkdiv_supply_ua = $&supply_ua"
.endc
.end
