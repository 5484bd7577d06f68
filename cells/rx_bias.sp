.subckt rx_bias vref nbias vdd vss params: wire=1

* VREF
* 80 kOhm across the supply costs 9 uA. The decoupling keeps the amplifier's kickback off vref.
Rvreftop vdd vref {40k*rfactor}
Rvrefbottom vref vss {40k*rfactor}
Cvrefdecouple vref vss {1p*cfactor}
Cvref vref vss {0.15f*wire*cfactor}

* REPLICA
* A div2 latch half: 4 fins of tail, a clock device on, a pair at its crossing, 30k/4 of load
* split for a tap. The pair's gate sits on the tap, at vdd - IR/2, the common mode of the CML
* outputs that feed pairs, so this tail sits at a latch tail's drain (rx_bias-replica.md).
Rreplicatop vdd tap {3.75k*rfactor}
Rreplicabottom tap drain {3.75k*rfactor}
Nreplicapair drain tap pairsource vss nmos_slvt l=21n nfin=24 aseo=2.856e-14 adeo=2.856e-14 pseo=3.408e-06 pdeo=3.408e-06 $ both halves of a latch pair at its crossing, 6 fins a tail fin
Nreplicaclock pairsource vdd source vss nmos_slvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ a latch clock device on, 2 fins a tail fin
Nreplicatail source nbias vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ 4 tail fins, 43 uA at tt
Ctap tap vss {0.15f*wire*cfactor}
Cdrain drain vss {0.15f*wire*cfactor}
Cpairsource pairsource vss {0.15f*wire*cfactor}
Csource source vss {0.15f*wire*cfactor}

* TARGET
* The tap is held at 0.77 vdd, so I.R is 0.46 vdd: 0.306 V at ss, 0.322 at tt.
* Without an absolute reference the drop follows vdd, and 0.46 keeps ss above 0.30 V.
Rtargettop vdd target {23k*rfactor}
Rtargetbottom target vss {77k*rfactor}
Ctarget target vss {0.15f*wire*cfactor}

* AMPLIFIER BIAS
Rstart vdd amplifierbias {60k*rfactor}
Namplifierdiode amplifierbias amplifierbias vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ about 5 uA, gm/ID 15
Camplifierbias amplifierbias vss {0.15f*wire*cfactor}

* AMPLIFIER
* The tap drives the diode side, so nbias rises when the replica current is short
Namplifiertail common amplifierbias vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ eight times the diode, about 40 uA, for a fast recovery at tail enable
Ninputplus mirror tap common vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ gm/ID 25 at 1.2 uA/fin for gain, gmid_nmos_lvt_tt
Ninputminus nbias target common vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ matches the plus input
Nmirrordiode mirror mirror vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ 1.25 uA/fin puts the mirror near nbias, no systematic offset
Nmirrorout nbias mirror vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ matches the diode
Ccommon common vss {0.15f*wire*cfactor}
Cmirror mirror vss {0.15f*wire*cfactor}

* NBIAS
* The decoupling is the loop's dominant pole and holds the tails' gates against kickback.
* Enabling every tail pulls nbias down by 40 mV at ss, which the loop restores with a time
* constant of about 1 ns; with 8-fin amplifier devices and 0.5 pF it took 3.7 ns (rx_bias-replica.md).
Cnbiasdecouple nbias vss {0.25p*cfactor}
Cnbias nbias vss {0.15f*wire*cfactor}
.ends rx_bias
