* FLIP-FLOP, TRANSMISSION-GATE MASTER AND SLAVE
* Every device is one fin: the flop drives one transmission gate and one gate pair of the next flop.
.subckt rx_deser_flop d c cb q vdd vss params: wire=1
Nmtgn d cb mlatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps or more a hop
Nmtgp d c mlatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nminvp mout mlatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, FO2
Nminvn mout mlatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbp1 mfbp mout vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nmfbp2 mlatch cb mfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn2 mlatch c mfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn1 mfbn mout vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Nstgn mout c slatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum
Nstgp mout cb slatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsinvp q slatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ one TG and one inverter next, 6 ps at tt (inv_lvt_tt)
Nsinvn q slatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbp1 sfbp q vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nsfbp2 slatch c sfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn2 slatch cb sfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn1 sfbn q vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Cmlatch mlatch vss {0.15f*wire*cfactor}
Cmout mout vss {0.15f*wire*cfactor}
Cmfbp mfbp vss {0.15f*wire*cfactor}
Cmfbn mfbn vss {0.15f*wire*cfactor}
Cslatch slatch vss {0.15f*wire*cfactor}
Csfbp sfbp vss {0.15f*wire*cfactor}
Csfbn sfbn vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
.ends rx_deser_flop

* START FLIP-FLOP
* The flop with its master output m (inverted) as a port. m holds the bit from the clock's rise until its fall, so the next start flop, a quarter cycle on, takes a settled bit and keeps a quarter cycle of hold, whatever loads q.
.subckt rx_deser_startflop d c cb q m vdd vss params: wire=1
Nmtgn d cb mlatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps or more a hop
Nmtgp d c mlatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nminvp m mlatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, FO3 with the hop inverter
Nminvn m mlatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbp1 mfbp m vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nmfbp2 mlatch cb mfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn2 mlatch c mfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn1 mfbn m vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Nstgn m c slatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum
Nstgp m cb slatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsinvp q slatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ one TG and one inverter next, 6 ps at tt (inv_lvt_tt)
Nsinvn q slatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbp1 sfbp q vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nsfbp2 slatch c sfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn2 slatch cb sfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn1 sfbn q vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Cmlatch mlatch vss {0.15f*wire*cfactor}
Cm m vss {0.15f*wire*cfactor}
Cmfbp mfbp vss {0.15f*wire*cfactor}
Cmfbn mfbn vss {0.15f*wire*cfactor}
Cslatch slatch vss {0.15f*wire*cfactor}
Csfbp sfbp vss {0.15f*wire*cfactor}
Csfbn sfbn vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
.ends rx_deser_startflop

* OUTPUT FLIP-FLOP
* The port driver hangs on slatch beside the keeper inverter, so the logic load stays off the latch.
.subckt rx_deser_outflop d c cb q vdd vss params: wire=1
Nmtgn d cb mlatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps or more a hop
Nmtgp d c mlatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nminvp mout mlatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, FO2
Nminvn mout mlatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbp1 mfbp mout vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nmfbp2 mlatch cb mfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn2 mlatch c mfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn1 mfbn mout vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Nstgn mout c slatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum
Nstgp mout cb slatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsinvp state slatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ one TG and one inverter next, 6 ps at tt (inv_lvt_tt)
Nsinvn state slatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbp1 sfbp state vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nsfbp2 slatch c sfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn2 slatch cb sfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn1 sfbn state vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Noutp q slatch vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ port load about 1 fF
Noutn q slatch vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7

Cmlatch mlatch vss {0.15f*wire*cfactor}
Cmout mout vss {0.15f*wire*cfactor}
Cmfbp mfbp vss {0.15f*wire*cfactor}
Cmfbn mfbn vss {0.15f*wire*cfactor}
Cslatch slatch vss {0.15f*wire*cfactor}
Csfbp sfbp vss {0.15f*wire*cfactor}
Csfbn sfbn vss {0.15f*wire*cfactor}
Cstate state vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
.ends rx_deser_outflop

* CLOCK PHASE PAIR
.subckt rx_deser_clock in c cb vdd vss params: wire=1 fins=1
Ncbp cb in vdd vdd pmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncbn cb in vss vss nmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncp c cb vdd vdd pmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncn c cb vss vss nmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}

Ccb cb vss {0.15f*wire*cfactor}
Cc c vss {0.15f*wire*cfactor}
.ends rx_deser_clock

* LATCH, OPEN WITH C LOW, INVERTING
.subckt rx_deser_latch d c cb qb vdd vss params: wire=1
Ntgn d cb latch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, static enable
Ntgp d c latch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ninvp qb latch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ one 3-fin gate, 125 ps to settle
Ninvn qb latch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nfbp1 fbp qb vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nfbp2 latch cb fbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nfbn2 latch c fbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nfbn1 fbn qb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Clatch latch vss {0.15f*wire*cfactor}
Cfbp fbp vss {0.15f*wire*cfactor}
Cfbn fbn vss {0.15f*wire*cfactor}
Cqb qb vss {0.15f*wire*cfactor}
.ends rx_deser_latch

* LATE CLOCK PHASE PAIR
* Eight minimum inverters ahead of the pair delay it by about 50 ps at tt.
.subckt rx_deser_lateclock in c cb vdd vss params: wire=1 fins=1
Nd1p d1 in vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, delay only
Nd1n d1 in vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd2p d2 d1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd2n d2 d1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd3p d3 d2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd3n d3 d2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd4p d4 d3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd4n d4 d3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd5p d5 d4 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd5n d5 d4 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd6p d6 d5 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd6n d6 d5 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd7p d7 d6 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd7n d7 d6 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nd8p d8 d7 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ drives the pair
Nd8n d8 d7 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ncbp cb d8 vdd vdd pmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncbn cb d8 vss vss nmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncp c cb vdd vdd pmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}
Ncn c cb vss vss nmos_lvt l=21n nfin={fins} aseo={fins*1.19e-15} adeo={fins*1.19e-15} pseo={fins*1.42e-7} pdeo={fins*1.42e-7}

Cd1 d1 vss {0.15f*wire*cfactor}
Cd2 d2 vss {0.15f*wire*cfactor}
Cd3 d3 vss {0.15f*wire*cfactor}
Cd4 d4 vss {0.15f*wire*cfactor}
Cd5 d5 vss {0.15f*wire*cfactor}
Cd6 d6 vss {0.15f*wire*cfactor}
Cd7 d7 vss {0.15f*wire*cfactor}
Cd8 d8 vss {0.15f*wire*cfactor}
Ccb cb vss {0.15f*wire*cfactor}
Cc c vss {0.15f*wire*cfactor}
.ends rx_deser_lateclock

* GATED CLOCK PAIR
* cb is the NAND of the clock and a latched enable, so c pulses only for the entry being written.
.subckt rx_deser_gate ck en c cb vdd vss params: wire=1
Npa cb ck vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7   $ eight flops, as the cw pair
Npb cb en vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7
Nna cb ck x vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7   $ series pair on the clock edge that writes
Nnb x en vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7
Ncp c cb vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7
Ncn c cb vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7

Cx x vss {0.15f*wire*cfactor}
Ccb cb vss {0.15f*wire*cfactor}
Cc c vss {0.15f*wire*cfactor}
.ends rx_deser_gate

.subckt rx_deser d0 d1 d2 d3 e0 e1 e2 e3 dclk dclkb f0 f90 f180 f270 wstart wphase0 wphase1 rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck2 ck1 vdd vss params: wire=1

* INPUT INVERTERS
* One fin each: a slicer output feeds one flop.
Nind0p dn0 d0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ one flop and wire, 0.12 fF on the slicer
Nind0n dn0 d0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind1p dn1 d1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind1n dn1 d1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind2p dn2 d2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind2n dn2 d2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind3p dn3 d3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nind3n dn3 d3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine0p en0 e0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine0n en0 e0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine1p en1 e1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine1n en1 e1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine2p en2 e2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine2n en2 e2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine3p en3 e3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nine3n en3 e3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* CLOCK PAIRS
Xclockw dclk cw cwb vdd vss rx_deser_clock wire={wire} fins=3   $ thirteen flops and three latches, FO5
Xclockh dclkb ch chb vdd vss rx_deser_clock wire={wire} fins=2   $ four flops, FO4
Xclock0 f0 c0 c0b vdd vss rx_deser_clock wire={wire} fins=1   $ start0
Xclock90 f90 c90 c90b vdd vss rx_deser_clock wire={wire} fins=1   $ start1
Xclock180 f180 c180 c180b vdd vss rx_deser_clock wire={wire} fins=1   $ start2 alone, so start3 takes it 62.5 ps on at ss (rx_deser-start-hop.md)
Xclockrs f180 crs crsb vdd vss rx_deser_clock wire={wire} fins=1   $ a1, a2 and rrun, FO3
Xclock270 f270 c270 c270b vdd vss rx_deser_clock wire={wire} fins=1   $ start3
* The read flops' pairs are eight stages later, so that the fill is centred (rx_deser-read-centre.md).
Xclockra f0 cra crab vdd vss rx_deser_lateclock wire={wire} fins=2   $ eight flops, FO4
Xclockd f180 cd cdb vdd vss rx_deser_lateclock wire={wire} fins=3   $ eight flops, FO3
Xclocke f180 ce ceb vdd vss rx_deser_lateclock wire={wire} fins=3   $ eleven flops, FO4
Xclockqd ck2 cqd cqdb vdd vss rx_deser_clock wire={wire} fins=3   $ eight flops, FO5
Xclockqe ck2 cqe cqeb vdd vss rx_deser_clock wire={wire} fins=3   $ eight flops, FO5

* RETIMING ONTO THE DATA CLOCK
* Slicers 0 and 3 change within 40 ps of a dclk edge, so they are held on dclkb first.
Xhd0 dn0 ch chb hd0 vdd vss rx_deser_flop wire={wire}
Xhd3 dn3 ch chb hd3 vdd vss rx_deser_flop wire={wire}
Xrd0 hd0 cw cwb rd0 vdd vss rx_deser_flop wire={wire}
Xrd1 dn1 cw cwb rd1 vdd vss rx_deser_flop wire={wire}
Xrd2 dn2 cw cwb rd2 vdd vss rx_deser_flop wire={wire}
Xrd3 hd3 cw cwb rd3 vdd vss rx_deser_flop wire={wire}
Xhe0 en0 ch chb he0 vdd vss rx_deser_flop wire={wire}
Xhe3 en3 ch chb he3 vdd vss rx_deser_flop wire={wire}
Xre0 he0 cw cwb re0 vdd vss rx_deser_flop wire={wire}
Xre1 en1 cw cwb re1 vdd vss rx_deser_flop wire={wire}
Xre2 en2 cw cwb re2 vdd vss rx_deser_flop wire={wire}
Xre3 he3 cw cwb re3 vdd vss rx_deser_flop wire={wire}

* START CHAIN
* Each hop takes the previous master, not its q: the tap tree loads q for the chosen P, and at ss a hop from a loaded q missed its edge and started the read a cycle late (rx_deser-read-start-slip.md).
Xstart0 wstart c0 c0b start0 startm0 vdd vss rx_deser_startflop wire={wire}
Nhop1p hop1 startm0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps to settle
Nhop1n hop1 startm0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xstart1 hop1 c90 c90b start1 startm1 vdd vss rx_deser_startflop wire={wire}
Nhop2p hop2 startm1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nhop2n hop2 startm1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xstart2 hop2 c180 c180b start2 startm2 vdd vss rx_deser_startflop wire={wire}
Nhop3p hop3 startm2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nhop3n hop3 startm2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xstart3 hop3 c270 c270b start3 vdd vss rx_deser_flop wire={wire}

* LAUNCH TAP
* tap = start(wphase0 + 2 wphase1), a tree of transmission gates on static lines.
Nwphase0bp wphase0b wphase0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nwphase0bn wphase0b wphase0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwphase1bp wphase1b wphase1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static, also the eight read choices
Nwphase1bn wphase1b wphase1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap0n start0 wphase0b tap01 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, static select
Ntap0p start0 wphase0 tap01 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap1n start1 wphase0 tap01 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap1p start1 wphase0b tap01 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap2n start2 wphase0b tap23 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap2p start2 wphase0 tap23 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap3n start3 wphase0 tap23 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap3p start3 wphase0b tap23 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap01n tap01 wphase1b tap vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap01p tap01 wphase1 tap vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap23n tap23 wphase1 tap vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntap23p tap23 wphase1b tap vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* WRITE SIDE
* s0..s2 hold the write pointer one-hot; a low wrun returns it to entry 0.
Xlaunch tap cw cwb launch vdd vss rx_deser_flop wire={wire}
Xwrun launch cw cwb wrun vdd vss rx_deser_flop wire={wire}
Xs0 snext0 cw cwb s0 vdd vss rx_deser_flop wire={wire}
Xs1 snext1 cw cwb s1 vdd vss rx_deser_flop wire={wire}
Xs2 snext2 cw cwb s2 vdd vss rx_deser_flop wire={wire}
Nwenb0pa wenb0 wrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps to settle
Nwenb0pb wenb0 s0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb0na wenb0 wrun wenb0x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb0nb wenb0x s0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb1pa wenb1 wrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb1pb wenb1 s1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb1na wenb1 wrun wenb1x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb1nb wenb1x s1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb2pa wenb2 wrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb2pb wenb2 s2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb2na wenb2 wrun wenb2x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nwenb2nb wenb2x s2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext1p snext1 wenb0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext1n snext1 wenb0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext2p snext2 wenb1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext2n snext2 wenb1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext0pa snext0 wrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext0pb snext0 wenb2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext0na snext0 wrun snext0x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsnext0nb snext0x wenb2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* ENTRY CLOCKS
* Each enable is latched while dclk is low, so the gated clock cannot glitch when the pointer moves.
Xwenable0 wenb0 cw cwb wen0 vdd vss rx_deser_latch wire={wire}
Xwenable1 wenb1 cw cwb wen1 vdd vss rx_deser_latch wire={wire}
Xwenable2 wenb2 cw cwb wen2 vdd vss rx_deser_latch wire={wire}
Xgate0 dclk wen0 g0 g0b vdd vss rx_deser_gate wire={wire}
Xgate1 dclk wen1 g1 g1b vdd vss rx_deser_gate wire={wire}
Xgate2 dclk wen2 g2 g2b vdd vss rx_deser_gate wire={wire}

* ENTRIES
* Word order {r3, r0, r1, r2}: r3 is slicer 3 of the previous cycle.
Xw0d0 rd3 g0 g0b w0d0 vdd vss rx_deser_flop wire={wire}
Xw0d1 rd0 g0 g0b w0d1 vdd vss rx_deser_flop wire={wire}
Xw0d2 rd1 g0 g0b w0d2 vdd vss rx_deser_flop wire={wire}
Xw0d3 rd2 g0 g0b w0d3 vdd vss rx_deser_flop wire={wire}
Xw0e0 re3 g0 g0b w0e0 vdd vss rx_deser_flop wire={wire}
Xw0e1 re0 g0 g0b w0e1 vdd vss rx_deser_flop wire={wire}
Xw0e2 re1 g0 g0b w0e2 vdd vss rx_deser_flop wire={wire}
Xw0e3 re2 g0 g0b w0e3 vdd vss rx_deser_flop wire={wire}
Xw1d0 rd3 g1 g1b w1d0 vdd vss rx_deser_flop wire={wire}
Xw1d1 rd0 g1 g1b w1d1 vdd vss rx_deser_flop wire={wire}
Xw1d2 rd1 g1 g1b w1d2 vdd vss rx_deser_flop wire={wire}
Xw1d3 rd2 g1 g1b w1d3 vdd vss rx_deser_flop wire={wire}
Xw1e0 re3 g1 g1b w1e0 vdd vss rx_deser_flop wire={wire}
Xw1e1 re0 g1 g1b w1e1 vdd vss rx_deser_flop wire={wire}
Xw1e2 re1 g1 g1b w1e2 vdd vss rx_deser_flop wire={wire}
Xw1e3 re2 g1 g1b w1e3 vdd vss rx_deser_flop wire={wire}
Xw2d0 rd3 g2 g2b w2d0 vdd vss rx_deser_flop wire={wire}
Xw2d1 rd0 g2 g2b w2d1 vdd vss rx_deser_flop wire={wire}
Xw2d2 rd1 g2 g2b w2d2 vdd vss rx_deser_flop wire={wire}
Xw2d3 rd2 g2 g2b w2d3 vdd vss rx_deser_flop wire={wire}
Xw2e0 re3 g2 g2b w2e0 vdd vss rx_deser_flop wire={wire}
Xw2e1 re0 g2 g2b w2e1 vdd vss rx_deser_flop wire={wire}
Xw2e2 re1 g2 g2b w2e2 vdd vss rx_deser_flop wire={wire}
Xw2e3 re2 g2 g2b w2e3 vdd vss rx_deser_flop wire={wire}

* READ POINTER
* p0..p2 one-hot on f180; a low rrun returns it to entry 0.
Xa1 start2 crs crsb a1 vdd vss rx_deser_flop wire={wire}
Xa2 a1 crs crsb a2 vdd vss rx_deser_flop wire={wire}
Xrrun a2 crs crsb rrun vdd vss rx_deser_flop wire={wire}
Xp0 pnext0 ce ceb p0 vdd vss rx_deser_flop wire={wire}
Xp1 pnext1 ce ceb p1 vdd vss rx_deser_flop wire={wire}
Xp2 pnext2 ce ceb p2 vdd vss rx_deser_flop wire={wire}
Nrenb0pa renb0 rrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps to settle
Nrenb0pb renb0 p0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb0na renb0 rrun renb0x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb0nb renb0x p0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb1pa renb1 rrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb1pb renb1 p1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb1na renb1 rrun renb1x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb1nb renb1x p1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb2pa renb2 rrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb2pb renb2 p2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb2na renb2 rrun renb2x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrenb2nb renb2x p2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext1p pnext1 renb0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext1n pnext1 renb0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext2p pnext2 renb1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext2n pnext2 renb1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext0pa pnext0 rrun vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext0pb pnext0 renb2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext0na pnext0 rrun pnext0x vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Npnext0nb pnext0x renb2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Np0bp p0b p0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ eight gates
Np0bn p0b p0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Np1bp p1b p1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Np1bn p1b p1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Np2bp p2b p2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Np2bn p2b p2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* READ MUX
* The entries hold inverted bits; the inverter after the three gates restores them.
Nm0d0n w0d0 p0 md0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum
Nm0d0p w0d0 p0b md0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d0n w1d0 p1 md0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d0p w1d0 p1b md0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d0n w2d0 p2 md0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d0p w2d0 p2b md0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd0p xd0 md0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ two transmission gates
Nmxd0n xd0 md0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d1n w0d1 p0 md1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d1p w0d1 p0b md1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d1n w1d1 p1 md1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d1p w1d1 p1b md1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d1n w2d1 p2 md1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d1p w2d1 p2b md1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd1p xd1 md1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd1n xd1 md1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d2n w0d2 p0 md2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d2p w0d2 p0b md2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d2n w1d2 p1 md2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d2p w1d2 p1b md2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d2n w2d2 p2 md2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d2p w2d2 p2b md2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd2p xd2 md2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd2n xd2 md2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d3n w0d3 p0 md3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0d3p w0d3 p0b md3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d3n w1d3 p1 md3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1d3p w1d3 p1b md3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d3n w2d3 p2 md3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2d3p w2d3 p2b md3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd3p xd3 md3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxd3n xd3 md3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e0n w0e0 p0 me0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e0p w0e0 p0b me0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e0n w1e0 p1 me0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e0p w1e0 p1b me0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e0n w2e0 p2 me0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e0p w2e0 p2b me0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe0p xe0 me0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe0n xe0 me0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e1n w0e1 p0 me1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e1p w0e1 p0b me1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e1n w1e1 p1 me1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e1p w1e1 p1b me1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e1n w2e1 p2 me1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e1p w2e1 p2b me1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe1p xe1 me1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe1n xe1 me1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e2n w0e2 p0 me2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e2p w0e2 p0b me2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e2n w1e2 p1 me2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e2p w1e2 p1b me2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e2n w2e2 p2 me2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e2p w2e2 p2b me2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe2p xe2 me2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe2n xe2 me2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e3n w0e3 p0 me3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm0e3p w0e3 p0b me3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e3n w1e3 p1 me3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm1e3p w1e3 p1b me3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e3n w2e3 p2 me3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nm2e3p w2e3 p2b me3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe3p xe3 me3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmxe3n xe3 me3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* READ ON F0 AND F180
* rb takes ra (the f0 read) for P < 2 and the entry for P >= 2.
Xrad0 xd0 cra crab rad0 vdd vss rx_deser_flop wire={wire}
Nb0d0n rad0 wphase1b bd0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, static select
Nb0d0p rad0 wphase1 bd0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d0n xd0 wphase1 bd0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d0p xd0 wphase1b bd0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbd0 bd0 cd cdb rbd0 vdd vss rx_deser_flop wire={wire}
Xrbprevd0 rbd0 cd cdb rbprevd0 vdd vss rx_deser_flop wire={wire}
Xrad1 xd1 cra crab rad1 vdd vss rx_deser_flop wire={wire}
Nb0d1n rad1 wphase1b bd1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0d1p rad1 wphase1 bd1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d1n xd1 wphase1 bd1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d1p xd1 wphase1b bd1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbd1 bd1 cd cdb rbd1 vdd vss rx_deser_flop wire={wire}
Xrbprevd1 rbd1 cd cdb rbprevd1 vdd vss rx_deser_flop wire={wire}
Xrad2 xd2 cra crab rad2 vdd vss rx_deser_flop wire={wire}
Nb0d2n rad2 wphase1b bd2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0d2p rad2 wphase1 bd2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d2n xd2 wphase1 bd2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d2p xd2 wphase1b bd2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbd2 bd2 cd cdb rbd2 vdd vss rx_deser_flop wire={wire}
Xrbprevd2 rbd2 cd cdb rbprevd2 vdd vss rx_deser_flop wire={wire}
Xrad3 xd3 cra crab rad3 vdd vss rx_deser_flop wire={wire}
Nb0d3n rad3 wphase1b bd3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0d3p rad3 wphase1 bd3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d3n xd3 wphase1 bd3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1d3p xd3 wphase1b bd3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbd3 bd3 cd cdb rbd3 vdd vss rx_deser_flop wire={wire}
Xrbprevd3 rbd3 cd cdb rbprevd3 vdd vss rx_deser_flop wire={wire}
Xrae0 xe0 cra crab rae0 vdd vss rx_deser_flop wire={wire}
Nb0e0n rae0 wphase1b be0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0e0p rae0 wphase1 be0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e0n xe0 wphase1 be0 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e0p xe0 wphase1b be0 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbe0 be0 ce ceb rbe0 vdd vss rx_deser_flop wire={wire}
Xrbpreve0 rbe0 ce ceb rbpreve0 vdd vss rx_deser_flop wire={wire}
Xrae1 xe1 cra crab rae1 vdd vss rx_deser_flop wire={wire}
Nb0e1n rae1 wphase1b be1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0e1p rae1 wphase1 be1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e1n xe1 wphase1 be1 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e1p xe1 wphase1b be1 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbe1 be1 ce ceb rbe1 vdd vss rx_deser_flop wire={wire}
Xrbpreve1 rbe1 ce ceb rbpreve1 vdd vss rx_deser_flop wire={wire}
Xrae2 xe2 cra crab rae2 vdd vss rx_deser_flop wire={wire}
Nb0e2n rae2 wphase1b be2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0e2p rae2 wphase1 be2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e2n xe2 wphase1 be2 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e2p xe2 wphase1b be2 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbe2 be2 ce ceb rbe2 vdd vss rx_deser_flop wire={wire}
Xrbpreve2 rbe2 ce ceb rbpreve2 vdd vss rx_deser_flop wire={wire}
Xrae3 xe3 cra crab rae3 vdd vss rx_deser_flop wire={wire}
Nb0e3n rae3 wphase1b be3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb0e3p rae3 wphase1 be3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e3n xe3 wphase1 be3 vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nb1e3p xe3 wphase1b be3 vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xrbe3 be3 ce ceb rbe3 vdd vss rx_deser_flop wire={wire}
Xrbpreve3 rbe3 ce ceb rbpreve3 vdd vss rx_deser_flop wire={wire}

* OUTPUTS ON CK2
Xoutd0 rbprevd0 cqd cqdb q0 vdd vss rx_deser_outflop wire={wire}
Xoutd1 rbprevd1 cqd cqdb q1 vdd vss rx_deser_outflop wire={wire}
Xoutd2 rbprevd2 cqd cqdb q2 vdd vss rx_deser_outflop wire={wire}
Xoutd3 rbprevd3 cqd cqdb q3 vdd vss rx_deser_outflop wire={wire}
Xoutd4 rbd0 cqd cqdb q4 vdd vss rx_deser_outflop wire={wire}
Xoutd5 rbd1 cqd cqdb q5 vdd vss rx_deser_outflop wire={wire}
Xoutd6 rbd2 cqd cqdb q6 vdd vss rx_deser_outflop wire={wire}
Xoutd7 rbd3 cqd cqdb q7 vdd vss rx_deser_outflop wire={wire}
Xoute0 rbpreve0 cqe cqeb q8 vdd vss rx_deser_outflop wire={wire}
Xoute1 rbpreve1 cqe cqeb q9 vdd vss rx_deser_outflop wire={wire}
Xoute2 rbpreve2 cqe cqeb q10 vdd vss rx_deser_outflop wire={wire}
Xoute3 rbpreve3 cqe cqeb q11 vdd vss rx_deser_outflop wire={wire}
Xoute4 rbe0 cqe cqeb q12 vdd vss rx_deser_outflop wire={wire}
Xoute5 rbe1 cqe cqeb q13 vdd vss rx_deser_outflop wire={wire}
Xoute6 rbe2 cqe cqeb q14 vdd vss rx_deser_outflop wire={wire}
Xoute7 rbe3 cqe cqeb q15 vdd vss rx_deser_outflop wire={wire}

* DIVIDERS
* The /2 stays on while ck1 is high, so the /4 sees a ck2 edge and resets too; both end low.
Nrstbp rstb rst vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nrstbn rstb rst vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nrst2p1 rst2x rstb vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ series pair, twice the NMOS
Nrst2p2 rst2 ck1 rst2x vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nrst2n1 rst2 rstb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nrst2n2 rst2 ck1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Xdivide2 f0 rst2 ck2 ck2b vdd vss clkdiv wire={wire}
Xdivide4 ck2 rst ck1 ck1b vdd vss clkdiv wire={wire}

* WIRE LOADS
Cdn0 dn0 vss {0.15f*wire*cfactor}
Cdn1 dn1 vss {0.15f*wire*cfactor}
Cdn2 dn2 vss {0.15f*wire*cfactor}
Cdn3 dn3 vss {0.15f*wire*cfactor}
Cen0 en0 vss {0.15f*wire*cfactor}
Cen1 en1 vss {0.15f*wire*cfactor}
Cen2 en2 vss {0.15f*wire*cfactor}
Cen3 en3 vss {0.15f*wire*cfactor}
Ccw cw vss {0.15f*wire*cfactor}
Ccwb cwb vss {0.15f*wire*cfactor}
Cch ch vss {0.15f*wire*cfactor}
Cchb chb vss {0.15f*wire*cfactor}
Cc0 c0 vss {0.15f*wire*cfactor}
Cc0b c0b vss {0.15f*wire*cfactor}
Cc90 c90 vss {0.15f*wire*cfactor}
Cc90b c90b vss {0.15f*wire*cfactor}
Cc180 c180 vss {0.15f*wire*cfactor}
Cc180b c180b vss {0.15f*wire*cfactor}
Ccrs crs vss {0.15f*wire*cfactor}
Ccrsb crsb vss {0.15f*wire*cfactor}
Cc270 c270 vss {0.15f*wire*cfactor}
Cc270b c270b vss {0.15f*wire*cfactor}
Ccra cra vss {0.15f*wire*cfactor}
Ccrab crab vss {0.15f*wire*cfactor}
Ccd cd vss {0.15f*wire*cfactor}
Ccdb cdb vss {0.15f*wire*cfactor}
Cce ce vss {0.15f*wire*cfactor}
Cceb ceb vss {0.15f*wire*cfactor}
Ccqd cqd vss {0.15f*wire*cfactor}
Ccqdb cqdb vss {0.15f*wire*cfactor}
Ccqe cqe vss {0.15f*wire*cfactor}
Ccqeb cqeb vss {0.15f*wire*cfactor}
Chd0 hd0 vss {0.15f*wire*cfactor}
Chd3 hd3 vss {0.15f*wire*cfactor}
Crd0 rd0 vss {0.15f*wire*cfactor}
Crd1 rd1 vss {0.15f*wire*cfactor}
Crd2 rd2 vss {0.15f*wire*cfactor}
Crd3 rd3 vss {0.15f*wire*cfactor}
Che0 he0 vss {0.15f*wire*cfactor}
Che3 he3 vss {0.15f*wire*cfactor}
Cre0 re0 vss {0.15f*wire*cfactor}
Cre1 re1 vss {0.15f*wire*cfactor}
Cre2 re2 vss {0.15f*wire*cfactor}
Cre3 re3 vss {0.15f*wire*cfactor}
Cstart0 start0 vss {0.15f*wire*cfactor}
Cstart1 start1 vss {0.15f*wire*cfactor}
Cstart2 start2 vss {0.15f*wire*cfactor}
Cstart3 start3 vss {0.15f*wire*cfactor}
Cstartm0 startm0 vss {0.15f*wire*cfactor}
Cstartm1 startm1 vss {0.15f*wire*cfactor}
Cstartm2 startm2 vss {0.15f*wire*cfactor}
Chop1 hop1 vss {0.15f*wire*cfactor}
Chop2 hop2 vss {0.15f*wire*cfactor}
Chop3 hop3 vss {0.15f*wire*cfactor}
Cwphase0b wphase0b vss {0.15f*wire*cfactor}
Cwphase1b wphase1b vss {0.15f*wire*cfactor}
Ctap01 tap01 vss {0.15f*wire*cfactor}
Ctap23 tap23 vss {0.15f*wire*cfactor}
Ctap tap vss {0.15f*wire*cfactor}
Claunch launch vss {0.15f*wire*cfactor}
Cwrun wrun vss {0.15f*wire*cfactor}
Csnext0 snext0 vss {0.15f*wire*cfactor}
Cs0 s0 vss {0.15f*wire*cfactor}
Csnext1 snext1 vss {0.15f*wire*cfactor}
Cs1 s1 vss {0.15f*wire*cfactor}
Csnext2 snext2 vss {0.15f*wire*cfactor}
Cs2 s2 vss {0.15f*wire*cfactor}
Cwenb0 wenb0 vss {0.15f*wire*cfactor}
Cwenb0x wenb0x vss {0.15f*wire*cfactor}
Cwenb1 wenb1 vss {0.15f*wire*cfactor}
Cwenb1x wenb1x vss {0.15f*wire*cfactor}
Cwenb2 wenb2 vss {0.15f*wire*cfactor}
Cwenb2x wenb2x vss {0.15f*wire*cfactor}
Csnext0x snext0x vss {0.15f*wire*cfactor}
Cwen0 wen0 vss {0.15f*wire*cfactor}
Cwen1 wen1 vss {0.15f*wire*cfactor}
Cwen2 wen2 vss {0.15f*wire*cfactor}
Cg0 g0 vss {0.15f*wire*cfactor}
Cg0b g0b vss {0.15f*wire*cfactor}
Cg1 g1 vss {0.15f*wire*cfactor}
Cg1b g1b vss {0.15f*wire*cfactor}
Cg2 g2 vss {0.15f*wire*cfactor}
Cg2b g2b vss {0.15f*wire*cfactor}
Cw0d0 w0d0 vss {0.15f*wire*cfactor}
Cw0d1 w0d1 vss {0.15f*wire*cfactor}
Cw0d2 w0d2 vss {0.15f*wire*cfactor}
Cw0d3 w0d3 vss {0.15f*wire*cfactor}
Cw0e0 w0e0 vss {0.15f*wire*cfactor}
Cw0e1 w0e1 vss {0.15f*wire*cfactor}
Cw0e2 w0e2 vss {0.15f*wire*cfactor}
Cw0e3 w0e3 vss {0.15f*wire*cfactor}
Cw1d0 w1d0 vss {0.15f*wire*cfactor}
Cw1d1 w1d1 vss {0.15f*wire*cfactor}
Cw1d2 w1d2 vss {0.15f*wire*cfactor}
Cw1d3 w1d3 vss {0.15f*wire*cfactor}
Cw1e0 w1e0 vss {0.15f*wire*cfactor}
Cw1e1 w1e1 vss {0.15f*wire*cfactor}
Cw1e2 w1e2 vss {0.15f*wire*cfactor}
Cw1e3 w1e3 vss {0.15f*wire*cfactor}
Cw2d0 w2d0 vss {0.15f*wire*cfactor}
Cw2d1 w2d1 vss {0.15f*wire*cfactor}
Cw2d2 w2d2 vss {0.15f*wire*cfactor}
Cw2d3 w2d3 vss {0.15f*wire*cfactor}
Cw2e0 w2e0 vss {0.15f*wire*cfactor}
Cw2e1 w2e1 vss {0.15f*wire*cfactor}
Cw2e2 w2e2 vss {0.15f*wire*cfactor}
Cw2e3 w2e3 vss {0.15f*wire*cfactor}
Ca1 a1 vss {0.15f*wire*cfactor}
Ca2 a2 vss {0.15f*wire*cfactor}
Crrun rrun vss {0.15f*wire*cfactor}
Cpnext0 pnext0 vss {0.15f*wire*cfactor}
Cp0 p0 vss {0.15f*wire*cfactor}
Cpnext1 pnext1 vss {0.15f*wire*cfactor}
Cp1 p1 vss {0.15f*wire*cfactor}
Cpnext2 pnext2 vss {0.15f*wire*cfactor}
Cp2 p2 vss {0.15f*wire*cfactor}
Crenb0 renb0 vss {0.15f*wire*cfactor}
Crenb0x renb0x vss {0.15f*wire*cfactor}
Crenb1 renb1 vss {0.15f*wire*cfactor}
Crenb1x renb1x vss {0.15f*wire*cfactor}
Crenb2 renb2 vss {0.15f*wire*cfactor}
Crenb2x renb2x vss {0.15f*wire*cfactor}
Cpnext0x pnext0x vss {0.15f*wire*cfactor}
Cp0b p0b vss {0.15f*wire*cfactor}
Cp1b p1b vss {0.15f*wire*cfactor}
Cp2b p2b vss {0.15f*wire*cfactor}
Cmd0 md0 vss {0.15f*wire*cfactor}
Cxd0 xd0 vss {0.15f*wire*cfactor}
Cmd1 md1 vss {0.15f*wire*cfactor}
Cxd1 xd1 vss {0.15f*wire*cfactor}
Cmd2 md2 vss {0.15f*wire*cfactor}
Cxd2 xd2 vss {0.15f*wire*cfactor}
Cmd3 md3 vss {0.15f*wire*cfactor}
Cxd3 xd3 vss {0.15f*wire*cfactor}
Cme0 me0 vss {0.15f*wire*cfactor}
Cxe0 xe0 vss {0.15f*wire*cfactor}
Cme1 me1 vss {0.15f*wire*cfactor}
Cxe1 xe1 vss {0.15f*wire*cfactor}
Cme2 me2 vss {0.15f*wire*cfactor}
Cxe2 xe2 vss {0.15f*wire*cfactor}
Cme3 me3 vss {0.15f*wire*cfactor}
Cxe3 xe3 vss {0.15f*wire*cfactor}
Crad0 rad0 vss {0.15f*wire*cfactor}
Cbd0 bd0 vss {0.15f*wire*cfactor}
Crbd0 rbd0 vss {0.15f*wire*cfactor}
Crbprevd0 rbprevd0 vss {0.15f*wire*cfactor}
Crad1 rad1 vss {0.15f*wire*cfactor}
Cbd1 bd1 vss {0.15f*wire*cfactor}
Crbd1 rbd1 vss {0.15f*wire*cfactor}
Crbprevd1 rbprevd1 vss {0.15f*wire*cfactor}
Crad2 rad2 vss {0.15f*wire*cfactor}
Cbd2 bd2 vss {0.15f*wire*cfactor}
Crbd2 rbd2 vss {0.15f*wire*cfactor}
Crbprevd2 rbprevd2 vss {0.15f*wire*cfactor}
Crad3 rad3 vss {0.15f*wire*cfactor}
Cbd3 bd3 vss {0.15f*wire*cfactor}
Crbd3 rbd3 vss {0.15f*wire*cfactor}
Crbprevd3 rbprevd3 vss {0.15f*wire*cfactor}
Crae0 rae0 vss {0.15f*wire*cfactor}
Cbe0 be0 vss {0.15f*wire*cfactor}
Crbe0 rbe0 vss {0.15f*wire*cfactor}
Crbpreve0 rbpreve0 vss {0.15f*wire*cfactor}
Crae1 rae1 vss {0.15f*wire*cfactor}
Cbe1 be1 vss {0.15f*wire*cfactor}
Crbe1 rbe1 vss {0.15f*wire*cfactor}
Crbpreve1 rbpreve1 vss {0.15f*wire*cfactor}
Crae2 rae2 vss {0.15f*wire*cfactor}
Cbe2 be2 vss {0.15f*wire*cfactor}
Crbe2 rbe2 vss {0.15f*wire*cfactor}
Crbpreve2 rbpreve2 vss {0.15f*wire*cfactor}
Crae3 rae3 vss {0.15f*wire*cfactor}
Cbe3 be3 vss {0.15f*wire*cfactor}
Crbe3 rbe3 vss {0.15f*wire*cfactor}
Crbpreve3 rbpreve3 vss {0.15f*wire*cfactor}
Crstb rstb vss {0.15f*wire*cfactor}
Crst2x rst2x vss {0.15f*wire*cfactor}
Crst2 rst2 vss {0.15f*wire*cfactor}
Cck2b ck2b vss {0.15f*wire*cfactor}
Cck1b ck1b vss {0.15f*wire*cfactor}
.ends rx_deser
