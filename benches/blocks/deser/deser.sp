rx_deser with slicer-like PRBS7 sources at one data clock phase
.include benches/common/tt.spice
.include cells/clkdiv.sp
.include cells/rx_deser.sp
.include build/deser/sources.sp

* SUPPLIES
* The cell has its own supply so that its current is measured alone.
Vdd vdd 0 {vdd}
Vlogic logic 0 {vdd}

* RESET
Vrst rst_source 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Rrst rst_source rst {1k*rfactor}

* DEVICE UNDER TEST
Xdeser d0 d1 d2 d3 e0 e1 e2 e3 f0 f90 f180 f270 sel0 sel1 rst
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck2 ck1 vdd 0 rx_deser

* NEXT STAGE
* Each output sees a two-fin inverter, the size of a logic flip-flop's data input; ck2 and ck1 see a four-fin clock buffer.
.subckt deser_bench_input in logic vss params: fins=2
Np out in logic logic pmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Nn out in vss vss nmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Cout out vss {0.15f*cfactor}
.ends deser_bench_input
Xload0 q0 logic 0 deser_bench_input
Xload1 q1 logic 0 deser_bench_input
Xload2 q2 logic 0 deser_bench_input
Xload3 q3 logic 0 deser_bench_input
Xload4 q4 logic 0 deser_bench_input
Xload5 q5 logic 0 deser_bench_input
Xload6 q6 logic 0 deser_bench_input
Xload7 q7 logic 0 deser_bench_input
Xload8 q8 logic 0 deser_bench_input
Xload9 q9 logic 0 deser_bench_input
Xload10 q10 logic 0 deser_bench_input
Xload11 q11 logic 0 deser_bench_input
Xload12 q12 logic 0 deser_bench_input
Xload13 q13 logic 0 deser_bench_input
Xload14 q14 logic 0 deser_bench_input
Xload15 q15 logic 0 deser_bench_input
Xloadck2 ck2 logic 0 deser_bench_input fins=4
Xloadck1 ck1 logic 0 deser_bench_input fins=4
Cwire0 q0 0 {0.3f*cfactor}
Cwire1 q1 0 {0.3f*cfactor}
Cwire2 q2 0 {0.3f*cfactor}
Cwire3 q3 0 {0.3f*cfactor}
Cwire4 q4 0 {0.3f*cfactor}
Cwire5 q5 0 {0.3f*cfactor}
Cwire6 q6 0 {0.3f*cfactor}
Cwire7 q7 0 {0.3f*cfactor}
Cwire8 q8 0 {0.3f*cfactor}
Cwire9 q9 0 {0.3f*cfactor}
Cwire10 q10 0 {0.3f*cfactor}
Cwire11 q11 0 {0.3f*cfactor}
Cwire12 q12 0 {0.3f*cfactor}
Cwire13 q13 0 {0.3f*cfactor}
Cwire14 q14 0 {0.3f*cfactor}
Cwire15 q15 0 {0.3f*cfactor}

.tran 1p 10.2n
.options maxstep=1p

.control
run
meas tran idd avg i(Vdd) from=2n to=10n
let supply_ua = -idd/1e-6
echo "deser_supply_ua = $&supply_ua"
set wr_singlescale
set wr_vecnames
wrdata build/deser/waves.txt v(ck2) v(ck1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
