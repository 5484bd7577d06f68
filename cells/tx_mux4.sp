* LATCH, OPEN WITH EN HIGH
* The keeper is clocked, so the input never fights it.
.subckt tx_mux4_latch d en enb q vdd vss params: wire=1
Ninp1 inputp d vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ 4 GHz retiming, inv_lvt_ss FO4 11 ps
Ninp2 x enb inputp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Ninn2 x en inputn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Ninn1 inputn d vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07

Noutp q x vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives a latch and a window stack, 5 fins
Noutn q x vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07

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
.ends tx_mux4_latch

* FLIP-FLOP ON THE RISING EDGE OF CK, CKB ITS COMPLEMENT
.subckt tx_mux4_flop d ck ckb q vdd vss params: wire=1
Xmaster d ckb ck master vdd vss tx_mux4_latch wire={wire}
Xslave master ck ckb q vdd vss tx_mux4_latch wire={wire}
Cmaster master vss {0.15f*wire*cfactor}
.ends tx_mux4_flop

* 4:1 MUX WITH PRE-DRIVER
.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss params: wire=1

* RETIMING
* All four inputs are taken on ck180, 60 ps or more after tx_ser2 moves on a ck2 edge.
* d2 and d3 are then taken again on ck0 and ck90, and d1 passes a latch that is open
* while ck90 is low. Each dk is settled about 90 ps before its slot opens and moves
* again 60 ps or more after it closes.
Xfirst0 d0 ck180 ck0 held0 vdd vss tx_mux4_flop wire={wire}
Xfirst1 d1 ck180 ck0 first1 vdd vss tx_mux4_flop wire={wire}
Xfirst2 d2 ck180 ck0 first2 vdd vss tx_mux4_flop wire={wire}
Xfirst3 d3 ck180 ck0 first3 vdd vss tx_mux4_flop wire={wire}
* A flip-flop on ck270 missed its setup at ss, a quarter cycle after the first rank.
Xsecond1 first1 ck270 ck90 held1 vdd vss tx_mux4_latch wire={wire}
Xsecond2 first2 ck0 ck180 held2 vdd vss tx_mux4_flop wire={wire}
Xsecond3 first3 ck90 ck270 held3 vdd vss tx_mux4_flop wire={wire}

* SLOT WINDOWS
* Slot k is open while ck(90k) and ck(90k-90) are both high, from the rise of ck(90k)
* to the rise of ck(90k+90). The opening clock sits next to the shared node.
Nslot0n1 shared ck0 slot0na vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ 3-stack as 1.3 fins into the 7-fin pre-driver
Nslot0n2 slot0na ck270 slot0nb vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot0n3 slot0nb held0 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot0p1 shared ck180 slot0pa vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07 $ P 1.25x N, equal slot edges
Nslot0p2 slot0pa ck90 slot0pb vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot0p3 slot0pb held0 vdd vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07

Nslot1n1 shared ck90 slot1na vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot1n2 slot1na ck0 slot1nb vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot1n3 slot1nb held1 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot1p1 shared ck270 slot1pa vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot1p2 slot1pa ck180 slot1pb vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot1p3 slot1pb held1 vdd vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07

Nslot2n1 shared ck180 slot2na vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot2n2 slot2na ck90 slot2nb vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot2n3 slot2nb held2 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot2p1 shared ck0 slot2pa vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot2p2 slot2pa ck270 slot2pb vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot2p3 slot2pb held2 vdd vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07

Nslot3n1 shared ck270 slot3na vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot3n2 slot3na ck180 slot3nb vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot3n3 slot3nb held3 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nslot3p1 shared ck90 slot3pa vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot3p2 slot3pa ck0 slot3pb vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07
Nslot3p3 slot3pb held3 vdd vdd pmos_lvt l=21n nfin=5 aseo=5.95e-15 adeo=5.95e-15 pseo=7.1e-07 pdeo=7.1e-07

* CLOCK LOAD BALANCE
* The first rank loads ck0 and ck180 with 14 clocked fins more than ck90 and ck270.
* Three dummy flip-flops and a dummy latch on ck90 and ck270 add the same devices
* in the same stacks, so the four loads match at every corner. A capacitor of 14
* gate fins in their place put ck90 1.6 ps late at tt (tx-clock-balance.md).
Xbalance1 vss ck270 ck90 balance1 vdd vss tx_mux4_flop wire={wire}
Xbalance2 vss ck270 ck90 balance2 vdd vss tx_mux4_flop wire={wire}
Xbalance3 vss ck270 ck90 balance3 vdd vss tx_mux4_flop wire={wire}
Xbalance4 vss ck90 ck270 balance4 vdd vss tx_mux4_latch wire={wire}

* PRE-DRIVER
* outb takes four inverters from the shared node and out three plus a pass gate,
* so the two arrive together. Cross pairs pull the late edge of each pair in.
Ns1p stage1 shared vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ drives stage 2 and the pass gate, about 20 fins
Ns1n stage1 shared vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07

Ns2p inverted2 stage1 vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ FO4 into 30 fins
Ns2n inverted2 stage1 vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07
Ns3p inverted3 inverted2 vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ as true3, so the cross pair stays balanced
Ns3n inverted3 inverted2 vss vss nmos_lvt l=21n nfin=14 aseo=1.666e-14 adeo=1.666e-14 pseo=1.988e-06 pdeo=1.988e-06
Ns4p outb inverted3 vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ inn of tx_driver is 2 fins, since every slice switches on inp
Ns4n outb inverted3 vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07

Npassn true2 vdd stage1 vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ always on, one inverter delay into 30 fins
Npassp true2 vss stage1 vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nt3p true3 true2 vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ FO4.5 into 132 fins
Nt3n true3 true2 vss vss nmos_lvt l=21n nfin=14 aseo=1.666e-14 adeo=1.666e-14 pseo=1.988e-06 pdeo=1.988e-06
Nt4p out true3 vdd vdd pmos_lvt l=21n nfin=72 aseo=8.568e-14 adeo=8.568e-14 pseo=1.022e-05 pdeo=1.022e-05 $ drives inp of tx_driver, 1184 fins (73 fF), FO9
Nt4n out true3 vss vss nmos_lvt l=21n nfin=60 aseo=7.14e-14 adeo=7.14e-14 pseo=8.52e-06 pdeo=8.52e-06

Nx2ap true2 inverted2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ cross pair, a quarter of the stage
Nx2an true2 inverted2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Nx2bp inverted2 true2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Nx2bn inverted2 true2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
Nx3ap true3 inverted3 vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ cross pair, a fifth of the stage
Nx3an true3 inverted3 vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07
Nx3bp inverted3 true3 vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07
Nx3bn inverted3 true3 vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07

* WIRE LOADS
Cheld0 held0 vss {0.15f*wire*cfactor}
Cfirst1 first1 vss {0.15f*wire*cfactor}
Cfirst2 first2 vss {0.15f*wire*cfactor}
Cfirst3 first3 vss {0.15f*wire*cfactor}
Cheld1 held1 vss {0.15f*wire*cfactor}
Cheld2 held2 vss {0.15f*wire*cfactor}
Cheld3 held3 vss {0.15f*wire*cfactor}
Cbalance1 balance1 vss {0.15f*wire*cfactor}
Cbalance2 balance2 vss {0.15f*wire*cfactor}
Cbalance3 balance3 vss {0.15f*wire*cfactor}
Cbalance4 balance4 vss {0.15f*wire*cfactor}
Cshared shared vss {0.15f*wire*cfactor}
Cslot0na slot0na vss {0.15f*wire*cfactor}
Cslot0nb slot0nb vss {0.15f*wire*cfactor}
Cslot0pa slot0pa vss {0.15f*wire*cfactor}
Cslot0pb slot0pb vss {0.15f*wire*cfactor}
Cslot1na slot1na vss {0.15f*wire*cfactor}
Cslot1nb slot1nb vss {0.15f*wire*cfactor}
Cslot1pa slot1pa vss {0.15f*wire*cfactor}
Cslot1pb slot1pb vss {0.15f*wire*cfactor}
Cslot2na slot2na vss {0.15f*wire*cfactor}
Cslot2nb slot2nb vss {0.15f*wire*cfactor}
Cslot2pa slot2pa vss {0.15f*wire*cfactor}
Cslot2pb slot2pb vss {0.15f*wire*cfactor}
Cslot3na slot3na vss {0.15f*wire*cfactor}
Cslot3nb slot3nb vss {0.15f*wire*cfactor}
Cslot3pa slot3pa vss {0.15f*wire*cfactor}
Cslot3pb slot3pb vss {0.15f*wire*cfactor}
Cstage1 stage1 vss {0.15f*wire*cfactor}
Cinverted2 inverted2 vss {0.15f*wire*cfactor}
Cinverted3 inverted3 vss {0.15f*wire*cfactor}
Ctrue2 true2 vss {0.15f*wire*cfactor}
Ctrue3 true3 vss {0.15f*wire*cfactor}
Cout out vss {0.15f*wire*cfactor}
Coutb outb vss {0.15f*wire*cfactor}
.ends tx_mux4
