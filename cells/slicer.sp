.subckt slicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss params: wire=1

* TAIL AND INPUT PAIR
Ntail tail ck vss vss nmos_lvt l=21n nfin=40 aseo=4.76e-14 adeo=4.76e-14 pseo=5.68e-06 pdeo=5.68e-06 $ 40 fins: resolve at ss 52 ps with 32, 49 with 48, own sweep
Ninp xp inp tail vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ 32 fins for 6.25 mV pair sigma; slvt gives 8.9 uA/fin at vgs 0.35, gmid_nmos_slvt_ss, lvt 5.0
Ninn xn inn tail vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ same as inp

* LATCH
Nlatchpn op on xp vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ 12 fins were no faster at ss, own sweep
Nlatchnn on op xn vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same
Nlatchpp op on vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ as the nmos, holds the decided side at vdd
Nlatchnp on op vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same

* RESET
Nresetop op ck vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ restores op and on well inside the low phase
Nreseton on ck vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nresetxp xp ck vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ as op and on
Nresetxn xn ck vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same

* TRIM INVERTERS
Ntrimbn0 trimb0 trim0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ half the fins of the bit's varactor, so every channel is held equally hard
Ntrimbp0 trimb0 trim0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same rule
Ntrimbbn0 trimbb0 trimb0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same rule
Ntrimbbp0 trimbb0 trimb0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same rule
Ntrimbn1 trimb1 trim1 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same rule
Ntrimbp1 trimb1 trim1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same rule
Ntrimbbn1 trimbb1 trimb1 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same rule
Ntrimbbp1 trimbb1 trimb1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same rule
Ntrimbn2 trimb2 trim2 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same rule
Ntrimbp2 trimb2 trim2 vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same rule
Ntrimbbn2 trimbb2 trimb2 vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same rule
Ntrimbbp2 trimbb2 trimb2 vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same rule
Ntrimbn3 trimb3 trim3 vss vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same rule
Ntrimbp3 trimb3 trim3 vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same rule
Ntrimbbn3 trimbb3 trimb3 vss vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same rule
Ntrimbbp3 trimbb3 trimb3 vdd vdd pmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ same rule
Ntrimbn4 trimb4 trim4 vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same rule
Ntrimbp4 trimb4 trim4 vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same rule
Ntrimbbn4 trimbb4 trimb4 vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same rule
Ntrimbbp4 trimbb4 trimb4 vdd vdd pmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ same rule

* TRIM VARACTORS
* trim_k high makes the xn varactors of bit k large and the xp ones small, and low the reverse.
* With the fixed unit on xp the imbalance is 2(trim - 16) units. Varactors keep the trim off any switched net,
* whose wire capacitor would add a code-dependent offset.
Nvaractorn0 trimb0 xn trimb0 vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ 2 fins a unit: 3.3 mV a code at tt, 3.1 at ss; 1 fin slvt gave 2.4, 3 fins slvt 3.4 with the older trim inverters
Nvaractorp0 trimbb0 xp trimbb0 vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ bit 0
Nvaractorn1 trimb1 xn trimb1 vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ bit 1
Nvaractorp1 trimbb1 xp trimbb1 vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ bit 1
Nvaractorn2 trimb2 xn trimb2 vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ bit 2
Nvaractorp2 trimbb2 xp trimbb2 vss nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ bit 2
Nvaractorn3 trimb3 xn trimb3 vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ bit 3
Nvaractorp3 trimbb3 xp trimbb3 vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ bit 3
Nvaractorn4 trimb4 xn trimb4 vss nmos_lvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ bit 4
Nvaractorp4 trimbb4 xp trimbb4 vss nmos_lvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ bit 4
Nvaractorfixed vss xp vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ one unit always on, so code 16 balances
Nvaractordummy vdd xn vdd vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ one unit always off, balances the fixed unit

* BUFFERS
* The NAND latch loads op and on differently in each state, which gave 13 mV of hysteresis.
* Each output drives one inverter instead, reset to the same state every cycle.
Nbufferp1n opb op vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ 1 fin against 3 pmos puts the trip high, so a falling op is seen early
Nbufferp1p opb op vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ see the nmos
Nbuffern1n onb on vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same
Nbuffern1p onb on vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same
Nbufferp2n set opb vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ drives one NAND input of 7 fins
Nbufferp2p set opb vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nbuffern2n reset onb vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nbuffern2p reset onb vdd vdd pmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same

* SR LATCH
Nsetn1 q set setmid vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ stacked pair for a few fF of rx_deser input and wire
Nsetn2 setmid qb vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nsetp1 q set vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ rise as fast as the stacked fall
Nsetp2 q qb vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same
Nresetn1 qb reset resetmid vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nresetn2 resetmid q vss vss nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ same
Nresetp1 qb reset vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same
Nresetp2 qb q vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-07 pdeo=4.26e-07 $ same

* WIRE LOADS
Cwiretail tail vss {0.15f*wire*cfactor}
Cwirexp xp vss {0.15f*wire*cfactor}
Cwirexn xn vss {0.15f*wire*cfactor}
Cwireop op vss {0.15f*wire*cfactor}
Cwireon on vss {0.15f*wire*cfactor}
Cwiretrimb0 trimb0 vss {0.15f*wire*cfactor}
Cwiretrimb1 trimb1 vss {0.15f*wire*cfactor}
Cwiretrimb2 trimb2 vss {0.15f*wire*cfactor}
Cwiretrimb3 trimb3 vss {0.15f*wire*cfactor}
Cwiretrimb4 trimb4 vss {0.15f*wire*cfactor}
Cwiretrimbb0 trimbb0 vss {0.15f*wire*cfactor}
Cwiretrimbb1 trimbb1 vss {0.15f*wire*cfactor}
Cwiretrimbb2 trimbb2 vss {0.15f*wire*cfactor}
Cwiretrimbb3 trimbb3 vss {0.15f*wire*cfactor}
Cwiretrimbb4 trimbb4 vss {0.15f*wire*cfactor}
Cwireopb opb vss {0.15f*wire*cfactor}
Cwireonb onb vss {0.15f*wire*cfactor}
Cwireset set vss {0.15f*wire*cfactor}
Cwirereset reset vss {0.15f*wire*cfactor}
Cwiresetmid setmid vss {0.15f*wire*cfactor}
Cwireresetmid resetmid vss {0.15f*wire*cfactor}
Cwireq q vss {0.15f*wire*cfactor}
Cwireqb qb vss {0.15f*wire*cfactor}
.ends slicer
