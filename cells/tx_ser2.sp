* LATCH, OPEN WITH EN HIGH
* The keeper is clocked, so the input never fights it.
.subckt tx_ser2_latch d en enb q vdd vss params: wire=1
Ninp1 inputp d vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ 2 GHz data, 1 fin is ample (inv_lvt_ss FO4 11 ps)
Ninp2 x enb inputp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Ninn2 x en inputn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Ninn1 inputn d vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07

Noutp q x vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ drives one latch or mux gate
Noutn q x vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07

Nkeepp1 keepp q vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ keeper, minimum
Nkeepp2 x en keepp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Nkeepn2 x enb keepn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Nkeepn1 keepn q vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07

* WIRE LOADS
Cinputp inputp vss {0.15f*wire*cfactor}
Cinputn inputn vss {0.15f*wire*cfactor}
Cx x vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
Ckeepp keepp vss {0.15f*wire*cfactor}
Ckeepn keepn vss {0.15f*wire*cfactor}
.ends tx_ser2_latch

* SERIALISER
* Both halves are sampled on the ck2 rising edge. Each mux input changes
* while the other input is selected, so q only moves on a ck2 edge.
.subckt tx_ser2 d_even d_odd ck2 ck2b q vdd vss params: wire=1

* EVEN HALF, RISING-EDGE FLIP-FLOP
Xmaster_even d_even ck2b ck2 master_even vdd vss tx_ser2_latch wire={wire}
Xslave_even master_even ck2 ck2b even vdd vss tx_ser2_latch wire={wire}

* ODD HALF, FLIP-FLOP AND HOLD LATCH
* The hold latch moves odd to the ck2 falling edge, half a cycle after even.
Xmaster_odd d_odd ck2b ck2 master_odd vdd vss tx_ser2_latch wire={wire}
Xslave_odd master_odd ck2 ck2b slave_odd vdd vss tx_ser2_latch wire={wire}
Xhold_odd slave_odd ck2b ck2 odd vdd vss tx_ser2_latch wire={wire}

* 2:1 MUX, EVEN WITH CK2 LOW, ODD WITH CK2 HIGH
* Clock devices sit next to the output node, so the clock edge sets q's timing.
Nevenp1 evenp even vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ 2 fins for a 250 ps bit, inv_lvt_ss FO4 9 ps
Nevenp2 select ck2 evenp vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nevenn2 select ck2b evenn vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Nevenn1 evenn even vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noddp1 oddp odd vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ as the even side
Noddp2 select ck2b oddp vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noddn2 select ck2 oddn vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Noddn1 oddn odd vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07

* OUTPUT
Nqp q select vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ 2:2 FO4 rise 6.9, fall 6.3 ps, inv_lvt_tt
Nqn q select vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives one tx_mux4 data input, 2 fins

* WIRE LOADS
Cmaster_even master_even vss {0.15f*wire*cfactor}
Ceven even vss {0.15f*wire*cfactor}
Cmaster_odd master_odd vss {0.15f*wire*cfactor}
Cslave_odd slave_odd vss {0.15f*wire*cfactor}
Codd odd vss {0.15f*wire*cfactor}
Cevenp evenp vss {0.15f*wire*cfactor}
Cevenn evenn vss {0.15f*wire*cfactor}
Coddp oddp vss {0.15f*wire*cfactor}
Coddn oddn vss {0.15f*wire*cfactor}
Cselect select vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
.ends tx_ser2
