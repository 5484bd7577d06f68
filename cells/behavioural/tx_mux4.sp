* Behavioural view of tx_mux4 for lane integration: B-sources, R and C only
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss params: wire=1

* INPUT LOAD OF THE TRANSISTOR CELL
Cd0 d0 vss {0.12f*cfactor}
Cd1 d1 vss {0.12f*cfactor}
Cd2 d2 vss {0.12f*cfactor}
Cd3 d3 vss {0.12f*cfactor}
Cck0 ck0 vss {2.4f*cfactor}
Cck90 ck90 vss {2.4f*cfactor}
Cck180 ck180 vss {2.4f*cfactor}
Cck270 ck270 vss {2.4f*cfactor}

* CLOCK LEVELS, 0 TO 1
Bphase0 phase0 vss V = 0.5 + 0.5*tanh((v(ck0,vss) - 0.5*v(vdd,vss))/0.02)
Bphase90 phase90 vss V = 0.5 + 0.5*tanh((v(ck90,vss) - 0.5*v(vdd,vss))/0.02)
Bphase180 phase180 vss V = 0.5 + 0.5*tanh((v(ck180,vss) - 0.5*v(vdd,vss))/0.02)
Bphase270 phase270 vss V = 0.5 + 0.5*tanh((v(ck270,vss) - 0.5*v(vdd,vss))/0.02)

* RETIMING
* All four on the ck180 rise, d2 and d3 again on ck0 and ck90, d1 through a latch open while ck90 is low.
Bmaster0 vss master0 I = v(phase0,vss) * (v(d0,vss) - v(master0,vss)) * 1m
Cmaster0 master0 vss 2f
Bheld0 vss held0 I = v(phase180,vss) * (v(master0,vss) - v(held0,vss)) * 1m
Cheld0 held0 vss 2f
Bmaster1 vss master1 I = v(phase0,vss) * (v(d1,vss) - v(master1,vss)) * 1m
Cmaster1 master1 vss 2f
Bfirst1 vss first1 I = v(phase180,vss) * (v(master1,vss) - v(first1,vss)) * 1m
Cfirst1 first1 vss 2f
Bmaster2 vss master2 I = v(phase0,vss) * (v(d2,vss) - v(master2,vss)) * 1m
Cmaster2 master2 vss 2f
Bfirst2 vss first2 I = v(phase180,vss) * (v(master2,vss) - v(first2,vss)) * 1m
Cfirst2 first2 vss 2f
Bmaster3 vss master3 I = v(phase0,vss) * (v(d3,vss) - v(master3,vss)) * 1m
Cmaster3 master3 vss 2f
Bfirst3 vss first3 I = v(phase180,vss) * (v(master3,vss) - v(first3,vss)) * 1m
Cfirst3 first3 vss 2f
Bheld1 vss held1 I = v(phase270,vss) * (v(first1,vss) - v(held1,vss)) * 1m
Cheld1 held1 vss 2f
Bsecondm2 vss secondm2 I = v(phase180,vss) * (v(first2,vss) - v(secondm2,vss)) * 1m
Csecondm2 secondm2 vss 2f
Bheld2 vss held2 I = v(phase0,vss) * (v(secondm2,vss) - v(held2,vss)) * 1m
Cheld2 held2 vss 2f
Bsecondm3 vss secondm3 I = v(phase270,vss) * (v(first3,vss) - v(secondm3,vss)) * 1m
Csecondm3 secondm3 vss 2f
Bheld3 vss held3 I = v(phase90,vss) * (v(secondm3,vss) - v(held3,vss)) * 1m
Cheld3 held3 vss 2f
Rmaster0 master0 vss 1e9
Rheld0 held0 vss 1e9
Rmaster1 master1 vss 1e9
Rfirst1 first1 vss 1e9
Rmaster2 master2 vss 1e9
Rfirst2 first2 vss 1e9
Rmaster3 master3 vss 1e9
Rfirst3 first3 vss 1e9
Rheld1 held1 vss 1e9
Rsecondm2 secondm2 vss 1e9
Rheld2 held2 vss 1e9
Rsecondm3 secondm3 vss 1e9
Rheld3 held3 vss 1e9

* SLOT WINDOWS
* Slot k is open while ck(90k) and ck(90k-90) are both high.
Bslots slotsx vss V = v(phase0,vss)*v(phase270,vss)*v(held0,vss) + v(phase90,vss)*v(phase0,vss)*v(held1,vss) + v(phase180,vss)*v(phase90,vss)*v(held2,vss) + v(phase270,vss)*v(phase180,vss)*v(held3,vss)

* PRE-DRIVER
* Three threshold stages after a 5 ps pole stand in for the transistor cell's stack and
* four inverters; their 26 ps poles were set to match its clock-to-pad latency at tt.
Rslots slotsx slots {5k*rfactor}
Cslots slots vss {1f*cfactor}
Bstage1 stage1x vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(slots,vss) - 0.5*v(vdd,vss))/0.03))
Rstage1 stage1x stage1 {26k*rfactor}
Cstage1 stage1 vss {1f*cfactor}
Bstage2 stage2x vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(stage1,vss) - 0.5*v(vdd,vss))/0.03))
Rstage2 stage2x stage2 {26k*rfactor}
Cstage2 stage2 vss {1f*cfactor}
Bsharp sharp vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(stage2,vss) - 0.5*v(vdd,vss))/0.03))
Rsharp sharp sharpslow {5k*rfactor}
Csharp sharpslow vss {1f*cfactor}
Bout outx vss V = v(sharpslow,vss)
Rout outx out {50*rfactor}
Cout out vss {0.15f*wire*cfactor}
Boutb outbx vss V = v(vdd,vss) - v(sharpslow,vss)
Routb outbx outb {50*rfactor}
Coutb outb vss {0.15f*wire*cfactor}
.ends tx_mux4
