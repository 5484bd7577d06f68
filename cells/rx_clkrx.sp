.subckt rx_clkrx inp inn en outp outn nbias vdd vss params: wire=1

* ENABLE
Nenablen enb en vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nenablep enb en vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ntailpassn nbias en ntail vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ passes nbias, about 5k with the pmos
Ntailpassp nbias enb ntail vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ passes nbias
Ntailoff ntail enb vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ pulls the tail gate low when disabled
Cenb enb vss {0.15f*wire*cfactor}
Cntail ntail vss {0.15f*wire*cfactor}

* PAIR
* The pad sits at vdd/2, so the common node falls to about 0.1 V at each crossing and the tail
* leaves saturation there. Both edges see the same dip, so the duty cycle is kept.
Ntail common ntail vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ 16 units, 170 uA at tt
Ninputp outn inp common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ vgs 0.24 V at 2.8 uA/fin at the crossing, gmid_nmos_slvt_tt
Ninputn outp inn common vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ matches
* 34k/16 rather than 30k/16 for the tail's lost current at the crossings
Rloadp vdd outp {2.1k*rfactor}
Rloadn vdd outn {2.1k*rfactor}
Ccommon common vss {0.15f*wire*cfactor}
Coutp outp vss {0.15f*wire*cfactor}
Coutn outn vss {0.15f*wire*cfactor}
.ends rx_clkrx
