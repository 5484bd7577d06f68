.subckt rx_amp in vref cal en outp outn vdd vss params: wire=1

* CAL INVERTER
Ncalbn calb cal vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives four switch gates
Ncalbp calb cal vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives four switch gates

* INPUT SWITCHES
* Both switches meet at the driver gate, so cal high parks the amplifier on vref and opens the pad.
Npadn gatein calb in vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ 510 ohm at mid-rail with its pmos, own op; 3 ps into the 6 fF driver gate
Npadp gatein cal in vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ pmos half of the pad switch
Ncaln gatein cal vref vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same as the pad switch
Ncalp gatein calb vref vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same as the pad switch

* REFERENCE SWITCH
* Always on. It copies the pad switch so both driver gates see the same RC.
Nrefn gateref vdd vref vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ copy of the pad switch
Nrefp gateref vss vref vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ copy of the pad switch

* DRIVERS
Ndrvinn outn gatein foot vss nmos_lvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ gm 3.0 mS, gm/ID 12.6 at 6.4 uA/fin, gmid_nmos_lvt_tt
Ndrvinp outn gatein vdd vdd pmos_lvt l=21n nfin=64 aseo=7.616e-14 adeo=7.616e-14 pseo=9.088e-06 pdeo=9.088e-06 $ gm 3.3 mS, 4.8 uA/fin at vgs 0.35, gmid_pmos_lvt_tt, trip near vdd/2
Ndrvrefn outp gateref foot vss nmos_lvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches the pad side
Ndrvrefp outp gateref vdd vdd pmos_lvt l=21n nfin=64 aseo=7.616e-14 adeo=7.616e-14 pseo=9.088e-06 pdeo=9.088e-06 $ matches the pad side

* LOADS
* Diode-connected inverters set the gain to the driver over load ratio and the common mode to their trip point.
Nloadnn outn outn foot vss nmos_lvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ offset sigma 4.5 mV at the output needs 48 fins, see the note
Nloadnp outn outn vdd vdd pmos_lvt l=21n nfin=64 aseo=7.616e-14 adeo=7.616e-14 pseo=9.088e-06 pdeo=9.088e-06 $ fin ratio 4/3 from 5.8 and 4.1 uA/fin at vgs 0.35
Nloadpn outp outp foot vss nmos_lvt l=21n nfin=48 aseo=5.712e-14 adeo=5.712e-14 pseo=6.816e-06 pdeo=6.816e-06 $ matches the pad side
Nloadpp outp outp vdd vdd pmos_lvt l=21n nfin=64 aseo=7.616e-14 adeo=7.616e-14 pseo=9.088e-06 pdeo=9.088e-06 $ matches the pad side

* FOOTER
* Idle opens the footer, and the pmos halves pull both outputs to vdd.
Nfoot foot en vss vss nmos_lvt l=21n nfin=192 aseo=2.285e-13 adeo=2.285e-13 pseo=2.726e-05 pdeo=2.726e-05 $ 25 mV drop at 0.9 mA, 42 mV at full input

* WIRE LOADS
Cwirecalb calb vss {0.15f*wire*cfactor}
Cwiregatein gatein vss {0.15f*wire*cfactor}
Cwiregateref gateref vss {0.15f*wire*cfactor}
Cwireoutp outp vss {0.15f*wire*cfactor}
Cwireoutn outn vss {0.15f*wire*cfactor}
Cwirefoot foot vss {0.15f*wire*cfactor}
.ends rx_amp
