* UNIT TAIL
* Each unit has an I tail and a Q tail whose gates are switched between ntail and vss.
* A series switch would sit in the current path, and the tails have no headroom left for
* it at ss: their drains are at 0.23 V.
.subckt pi_unit tk ntail isource qsource vdd vss params: wire=1
Ninvn tkb tk vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static code line, minimum
Ninvp tkb tk vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static code line, minimum
Nigaten igate tkb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ parks the tail gate, minimum
Nigatep igate tkb ntail vdd pmos_slvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ slvt, on with only ntail (0.41 V) of vsg
Nqgaten qgate tk vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ parks the tail gate, minimum
Nqgatep qgate tk ntail vdd pmos_slvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ slvt, on with only ntail (0.41 V) of vsg
Nitail isource igate vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ 31 uA a unit at tt, 10 uA/fin; 0.50 mA in all, and 0.55 mW a cell with the buffer
Nqtail qsource qgate vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same as the I tail
Ctkb tkb vss {0.15f*wire*cfactor}
Cigate igate vss {0.15f*wire*cfactor}
Cqgate qgate vss {0.15f*wire*cfactor}
.ends pi_unit

* SIGN CROSSBAR
* Transmission gates swap the pair gates, so a sign costs no headroom and no second pair.
* nin follows pin when sign is low.
.subckt pi_sign pin nin sign gatea gateb vdd vss params: wire=1
Nsignbn signb sign vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static select, minimum
Nsignbp signb sign vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static select, minimum
Nastraightn pin signb gatea vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ 1.4-1.8 kOhm with the pmos at tt, 2.1-2.7 kOhm at ss, in series with the 5k
Nastraightp pin sign gatea vdd pmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ carries the upper half of the CML level
Nacrossn nin sign gatea vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Nacrossp nin signb gatea vdd pmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Nbstraightn nin signb gateb vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Nbstraightp nin sign gateb vdd pmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Nbcrossn pin sign gateb vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Nbcrossp pin signb gateb vdd pmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same as the straight gate
Csignb signb vss {0.15f*wire*cfactor}
Cgatea gatea vss {0.15f*wire*cfactor}
Cgateb gateb vss {0.15f*wire*cfactor}
.ends pi_sign

* HALF RATE CAPACITOR
* One gate's second rounding capacitor behind a transmission gate, on when half is high.
.subckt pi_bank gate half halfb vdd vss params: wire=1
Nbankn gate half bottom vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ as a sign gate, 2.1-2.7 kOhm with the pmos at ss
Nbankp gate halfb bottom vdd pmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ as a sign gate
Nbankpark bottom halfb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ holds the plate at vss at full rate, minimum
Cbank bottom vss {7f*cfactor} $ nearly the rounding gate and the pair's gate, so half nearly doubles the rounding
Cbottom bottom vss {0.15f*wire*cfactor}
.ends pi_bank

.subckt pi ip in qp qn si sq t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 half en outp outn nbias vdd vss params: wire=1

* ENABLE
Nenbn enb en vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static enable, minimum
Nenbp enb en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static enable, minimum
Nntailpass ntail en nbias vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only, nmos so it conducts from the first operating-point iteration
Nntailn ntail enb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ idle pulls every tail gate low

* SIGNS
Xisign ip in si igatea igateb vdd vss pi_sign wire={wire}
Xqsign qp qn sq qgatea qgateb vdd vss pi_sign wire={wire}

* GATE ROUNDING
* Each pair gate is an RC from the sign gates, so each pair steers through most of the
* 62.5 ps between I and Q. The capacitor sets the rounding, not the resistor: the noise
* on a gate is kT/C, and a shunt divider would cut the slope but not the noise.
* The capacitors are gates, not passives: with 3f*cfactor the rounding was 36% faster at
* ff than at tt, and ff's codes bunched to 15.6 deg of INL (pi-rounding.md).
Riseriesa igatea ipairgatea {5k*rfactor} $ a quarter of the 20k before; 3k lowered div2's swing and gained no jitter
Riseriesb igateb ipairgateb {5k*rfactor}
Nirounda vss ipairgatea vss vss nmos_lvt l=21n nfin=96 aseo=1.142e-13 adeo=1.142e-13 pseo=1.363e-05 pdeo=1.363e-05 $ inverted at the gates' 0.5 V, about 5 fF at ss; 0.13 V of gate swing there
Niroundb vss ipairgateb vss vss nmos_lvt l=21n nfin=96 aseo=1.142e-13 adeo=1.142e-13 pseo=1.363e-05 pdeo=1.363e-05 $ matches
Rqseriesa qgatea qpairgatea {5k*rfactor}
Rqseriesb qgateb qpairgateb {5k*rfactor}
Nqrounda vss qpairgatea vss vss nmos_lvt l=21n nfin=96 aseo=1.142e-13 adeo=1.142e-13 pseo=1.363e-05 pdeo=1.363e-05 $ matches
Nqroundb vss qpairgateb vss vss nmos_lvt l=21n nfin=96 aseo=1.142e-13 adeo=1.142e-13 pseo=1.363e-05 pdeo=1.363e-05 $ matches

* HALF RATE BANK
* half switches a second capacitor onto each pair gate, as div2's half bit doubles its slew bank.
* Each capacitor hangs behind a transmission gate, not on a switch to vss: a bottom plate
* left floating on the gate's swing was pumped through the off switch for nanoseconds, and
* the duty behind the cell drifted by 4 ps (pi-rounding.md).
Nhalfbn halfb half vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static select, minimum
Nhalfbp halfb half vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static select, minimum
Xihalfa ipairgatea half halfb vdd vss pi_bank wire={wire}
Xihalfb ipairgateb half halfb vdd vss pi_bank wire={wire}
Xqhalfa qpairgatea half halfb vdd vss pi_bank wire={wire}
Xqhalfb qpairgateb half halfb vdd vss pi_bank wire={wire}

* PAIRS
Nia mixn ipairgatea isource vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ 5 uA/fin balanced at tt, weak inversion so gm follows the code's current; 24 fins crowded mid codes
Nib mixp ipairgateb isource vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches Nia
Nqa mixn qpairgatea qsource vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches Nia
Nqb mixp qpairgateb qsource vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches Nia

* UNIT TAILS
Xunit0 t0 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit1 t1 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit2 t2 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit3 t3 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit4 t4 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit5 t5 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit6 t6 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit7 t7 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit8 t8 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit9 t9 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit10 t10 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit11 t11 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit12 t12 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit13 t13 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit14 t14 ntail isource qsource vdd vss pi_unit wire={wire}
Xunit15 t15 ntail isource qsource vdd vss pi_unit wire={wire}

* MIXER LOADS
* The pairs never switch fully, so the mixer swings only about 0.2 V a side at ss. A larger
* load lowers it at ss (pi-swing-at-ss.md); the buffer gives the output swing.
Rloadp vdd mixp {1.2k*rfactor}
Rloadn vdd mixn {1.2k*rfactor}
Cfilter mixp mixn {3f*cfactor}

* BUFFER
* Limiting, so the output swing does not depend on the mixer's headroom at ss. outp follows mixp.
* 1.4k rather than div2's 1.1k: with the resistive gate filter 1.1k gave 0.260 V of least
* swing at ss and 1.4k 0.315 V (pi-linearity.md).
Nbuffertail buffercommon ntail vss vss nmos_lvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ 32 units, 0.30 mA at tt, as div2's buffer
Nbufferp outn mixp buffercommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ slvt at the mixer's common mode, 48 fins keep the tail's drain at 0.155 V at ss
Nbuffern outp mixn buffercommon vss nmos_slvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches
Rbufferp vdd outp {1.4k*rfactor}
Rbuffern vdd outn {1.4k*rfactor}

* WIRE LOADS
Cenb enb vss {0.15f*wire*cfactor}
Cntail ntail vss {0.15f*wire*cfactor}
Cisource isource vss {0.15f*wire*cfactor}
Cipairgatea ipairgatea vss {0.15f*wire*cfactor}
Cipairgateb ipairgateb vss {0.15f*wire*cfactor}
Cqpairgatea qpairgatea vss {0.15f*wire*cfactor}
Cqpairgateb qpairgateb vss {0.15f*wire*cfactor}
Cmixp mixp vss {0.15f*wire*cfactor}
Cmixn mixn vss {0.15f*wire*cfactor}
Cbuffercommon buffercommon vss {0.15f*wire*cfactor}
Cqsource qsource vss {0.15f*wire*cfactor}
Coutp outp vss {0.15f*wire*cfactor}
Coutn outn vss {0.15f*wire*cfactor}
Chalfb halfb vss {0.15f*wire*cfactor}
.ends pi
