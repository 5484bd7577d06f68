* Behavioural view of tx_ser2 for lane integration: B-sources, R and C only
.subckt tx_ser2 d_even d_odd ck2 ck2b q vdd vss params: wire=1

* INPUT LOAD OF THE TRANSISTOR CELL
Cd_even d_even vss {0.12f*cfactor}
Cd_odd d_odd vss {0.12f*cfactor}
Cck2 ck2 vss {0.87f*cfactor}
Cck2b ck2b vss {0.87f*cfactor}

* CLOCK
Bclock clock vss V = 0.5 + 0.5*tanh((v(ck2,vss) - v(ck2b,vss))/0.04)
Rclock clock vss 1e9

* EVEN FLIP-FLOP ON THE CK2 RISE
Bmaster_even vss master_even I = (1 - v(clock,vss)) * (v(d_even,vss) - v(master_even,vss)) * 1m
Cmaster_even master_even vss 2f
Rmaster_even master_even vss 1e9
Beven vss even I = v(clock,vss) * (v(master_even,vss) - v(even,vss)) * 1m
Ceven even vss 2f
Reven even vss 1e9

* ODD FLIP-FLOP AND HOLD LATCH
Bmaster_odd vss master_odd I = (1 - v(clock,vss)) * (v(d_odd,vss) - v(master_odd,vss)) * 1m
Cmaster_odd master_odd vss 2f
Rmaster_odd master_odd vss 1e9
Bslave_odd vss slave_odd I = v(clock,vss) * (v(master_odd,vss) - v(slave_odd,vss)) * 1m
Cslave_odd slave_odd vss 2f
Rslave_odd slave_odd vss 1e9
Bodd vss odd I = (1 - v(clock,vss)) * (v(slave_odd,vss) - v(odd,vss)) * 1m
Codd odd vss 2f
Rodd odd vss 1e9

* MUX AND OUTPUT
* Even while ck2 is low, odd while high; two poles give about 15 ps from ck2 to q at tt.
Bselect selectx vss V = v(vdd,vss) * (0.5 + 0.5*tanh(((1 - v(clock,vss))*v(even,vss) + v(clock,vss)*v(odd,vss) - 0.5*v(vdd,vss))/0.02))
Rselect selectx select {5k*rfactor}
Cselect select vss {1f*cfactor}
Bq qx vss V = v(select,vss)
Rq qx q {5k*rfactor}
Cq q vss {1f*cfactor}
.ends tx_ser2
