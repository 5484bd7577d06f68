* UNIT TAIL
* Each unit has an I tail and a Q tail whose gates are switched between ntail and vss.
* A series switch would need 2-4 kOhm of slvt per fin in the current path, and the
* tails have no headroom left for it at ss.
.subckt pi_unit tk ntail isource qsource vdd vss params: wire=1
Ninvn tkb tk vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static code line, minimum
Ninvp tkb tk vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static code line, minimum
Nigaten igate tkb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ parks the tail gate, minimum
Nigatep igate tkb ntail vdd pmos_slvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ slvt, on with only ntail (0.4 V) of vsg
Nqgaten qgate tk vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ parks the tail gate, minimum
Nqgatep qgate tk ntail vdd pmos_slvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ slvt, on with only ntail (0.4 V) of vsg
Nitail isource igate vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ 30 uA a unit at 10 uA/fin, 480 uA in all for about 0.4 mW a cell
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
Nastraightn pin signb gatea vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ about 3 kOhm with the pmos, 3 ps into the 16-fin pair gate
Nastraightp pin sign gatea vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ carries the upper half of the CML level
Nacrossn nin sign gatea vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Nacrossp nin signb gatea vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Nbstraightn nin signb gateb vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Nbstraightp nin sign gateb vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Nbcrossn pin sign gateb vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Nbcrossp pin signb gateb vdd pmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same as the straight gate
Csignb signb vss {0.15f*wire*cfactor}
Cgatea gatea vss {0.15f*wire*cfactor}
Cgateb gateb vss {0.15f*wire*cfactor}
.ends pi_sign

.subckt pi ip in qp qn si sq t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 en outp outn nbias vdd vss params: wire=1

* ENABLE
Nenbn enb en vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static enable, minimum
Nenbp enb en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static enable, minimum
Nntailpass ntail en nbias vss nmos_slvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only, nmos so it conducts from the first operating-point iteration
Nntailn ntail enb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ idle pulls every tail gate low

* SIGNS
Xisign ip in si igatea igateb vdd vss pi_sign wire={wire}
Xqsign qp qn sq qgatea qgateb vdd vss pi_sign wire={wire}

* PAIRS
Nia outn igatea isource vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06 $ 10 uA/fin balanced, vgs 0.37 at ss leaves 0.145 V for the tails, gmid_nmos_slvt_ss
Nib outp igateb isource vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06 $ matches Nia
Nqa outn qgatea qsource vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06 $ matches Nia
Nqb outp qgateb qsource vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06 $ matches Nia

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

* LOADS
* The load is above the 30 kOhm/N rule because the tails run below their knee and a
* mid-code vector sum is smaller than either input. At ss a larger load lowers the swing,
* because the pair that carries the current goes into triode: 1.3k gave 0.301 V, 1.2k 0.306 V.
Rloadp vdd outp {1.2k*rfactor}
Rloadn vdd outn {1.2k*rfactor}

* EDGE FILTER
* Saturated pairs give trapezoids whose 40 ps edges are shorter than the 62.5 ps between
* I and Q, so mid codes bunch at the quadrant ends. The cap slows the output edges to
* interpolate, at the cost of some swing.
Cfilter outp outn {3f*cfactor}

* WIRE LOADS
Cenb enb vss {0.15f*wire*cfactor}
Cntail ntail vss {0.15f*wire*cfactor}
Cisource isource vss {0.15f*wire*cfactor}
Cqsource qsource vss {0.15f*wire*cfactor}
Coutp outp vss {0.15f*wire*cfactor}
Coutn outn vss {0.15f*wire*cfactor}
.ends pi
