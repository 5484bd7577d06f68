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

* CAPTURE SELECT, FOUR TRANSMISSION GATES AND AN INVERTER
.subckt rx_deser_mux4 in0 in1 in2 in3 w0 w1 w2 w3 w0b w1b w2b w3b out vdd vss params: wire=1
Ntg0n in0 w0 mix vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, about 3 ps a stage
Ntg0p in0 w0b mix vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg1n in1 w1 mix vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg1p in1 w1b mix vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg2n in2 w2 mix vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg2p in2 w2b mix vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg3n in3 w3 mix vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ntg3p in3 w3b mix vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Ninvp out mix vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ drives one flop input
Ninvn out mix vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

Cmix mix vss {0.15f*wire*cfactor}
Cout out vss {0.15f*wire*cfactor}
.ends rx_deser_mux4

.subckt rx_deser d0 d1 d2 d3 e0 e1 e2 e3 f0 f90 f180 f270 sel0 sel1 rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck2 ck1 vdd vss params: wire=1

* INPUT INVERTERS
* Two fins each: every slicer output feeds one gate of each of the four capture selects.
Nind0p dn0 d0 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ four TG diffusions and wire
Nind0n dn0 d0 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind1p dn1 d1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind1n dn1 d1 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind2p dn2 d2 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind2n dn2 d2 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind3p dn3 d3 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nind3n dn3 d3 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine0p en0 e0 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine0n en0 e0 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine1p en1 e1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine1n en1 e1 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine2p en2 e2 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine2n en2 e2 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine3p en3 e3 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nine3n en3 e3 vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7

* SELECT DECODE
* Static lines, so minimum devices with two-fin series PMOS.
Nsel0bp sel0b sel0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nsel0bn sel0b sel0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsel1bp sel1b sel1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsel1bn sel1b sel1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw0p1 w0x sel1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ series pair, twice the NMOS
Nw0p2 w0 sel0 w0x vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw0n1 w0 sel1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nw0n2 w0 sel0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw0bp w0b w0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ static
Nw0bn w0b w0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw1p1 w1x sel1 vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw1p2 w1 sel0b w1x vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw1n1 w1 sel1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw1n2 w1 sel0b vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw1bp w1b w1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw1bn w1b w1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw2p1 w2x sel1b vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw2p2 w2 sel0 w2x vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw2n1 w2 sel1b vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw2n2 w2 sel0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw2bp w2b w2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw2bn w2b w2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw3p1 w3x sel1b vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw3p2 w3 sel0b w3x vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nw3n1 w3 sel1b vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw3n2 w3 sel0b vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw3bp w3b w3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nw3bn w3b w3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* CAPTURE SELECTS
* Stream p is captured on f(90p) and carries slicer (p - sel) mod 4, so the four captures of one f0 cycle are consecutive bits.
Xdmux0 dn0 dn3 dn2 dn1 w0 w1 w2 w3 w0b w1b w2b w3b dstream0 vdd vss rx_deser_mux4 wire={wire}
Xdmux1 dn1 dn0 dn3 dn2 w0 w1 w2 w3 w0b w1b w2b w3b dstream1 vdd vss rx_deser_mux4 wire={wire}
Xdmux2 dn2 dn1 dn0 dn3 w0 w1 w2 w3 w0b w1b w2b w3b dstream2 vdd vss rx_deser_mux4 wire={wire}
Xdmux3 dn3 dn2 dn1 dn0 w0 w1 w2 w3 w0b w1b w2b w3b dstream3 vdd vss rx_deser_mux4 wire={wire}
Xemux0 en0 en3 en2 en1 w0 w1 w2 w3 w0b w1b w2b w3b estream0 vdd vss rx_deser_mux4 wire={wire}
Xemux1 en1 en0 en3 en2 w0 w1 w2 w3 w0b w1b w2b w3b estream1 vdd vss rx_deser_mux4 wire={wire}
Xemux2 en2 en1 en0 en3 w0 w1 w2 w3 w0b w1b w2b w3b estream2 vdd vss rx_deser_mux4 wire={wire}
Xemux3 en3 en2 en1 en0 w0 w1 w2 w3 w0b w1b w2b w3b estream3 vdd vss rx_deser_mux4 wire={wire}

* CLOCK PHASES
* One pair for each capture phase; f180 also clocks the word registers, and stream 2 is captured on that same pair so its 250 ps hop has no skew.
Xclock0 f0 c0 c0b vdd vss rx_deser_clock wire={wire} fins=1   $ two flops, FO4, 8 ps at tt (inv_lvt_tt)
Xclock90 f90 c90 c90b vdd vss rx_deser_clock wire={wire} fins=1   $ two flops
Xclock270 f270 c270 c270b vdd vss rx_deser_clock wire={wire} fins=2   $ four flops, FO4, 6.9 ps at tt (inv_lvt_tt)
Xclockd f180 cwd cwdb vdd vss rx_deser_clock wire={wire} fins=3   $ nine flops, FO6
Xclocke f180 cwe cweb vdd vss rx_deser_clock wire={wire} fins=3   $ nine flops, FO6
Xclockqd ck2 cqd cqdb vdd vss rx_deser_clock wire={wire} fins=3   $ eight flops, FO5
Xclockqe ck2 cqe cqeb vdd vss rx_deser_clock wire={wire} fins=3   $ eight flops, FO5

* DATA CAPTURE
Xdcap0 dstream0 c0 c0b dcap0 vdd vss rx_deser_flop wire={wire}
Xdcap1 dstream1 c90 c90b dcap1 vdd vss rx_deser_flop wire={wire}
Xdcap2 dstream2 cwd cwdb dcap2 vdd vss rx_deser_flop wire={wire}
Xdcap3 dstream3 c270 c270b dcap3 vdd vss rx_deser_flop wire={wire}
Xdlate1 dcap1 c270 c270b dlate1 vdd vss rx_deser_flop wire={wire}

* DATA WORD ON F180, IN SERIAL ORDER
Xdword0 dlate1 cwd cwdb dword0 vdd vss rx_deser_flop wire={wire}
Xdword1 dcap2 cwd cwdb dword1 vdd vss rx_deser_flop wire={wire}
Xdword2 dcap3 cwd cwdb dword2 vdd vss rx_deser_flop wire={wire}
Xdword3 dcap0 cwd cwdb dword3 vdd vss rx_deser_flop wire={wire}
Xdprev0 dword0 cwd cwdb dprev0 vdd vss rx_deser_flop wire={wire}
Xdprev1 dword1 cwd cwdb dprev1 vdd vss rx_deser_flop wire={wire}
Xdprev2 dword2 cwd cwdb dprev2 vdd vss rx_deser_flop wire={wire}
Xdprev3 dword3 cwd cwdb dprev3 vdd vss rx_deser_flop wire={wire}

* DATA OUTPUTS ON CK2
Xdout0 dprev0 cqd cqdb q0 vdd vss rx_deser_outflop wire={wire}
Xdout1 dprev1 cqd cqdb q1 vdd vss rx_deser_outflop wire={wire}
Xdout2 dprev2 cqd cqdb q2 vdd vss rx_deser_outflop wire={wire}
Xdout3 dprev3 cqd cqdb q3 vdd vss rx_deser_outflop wire={wire}
Xdout4 dword0 cqd cqdb q4 vdd vss rx_deser_outflop wire={wire}
Xdout5 dword1 cqd cqdb q5 vdd vss rx_deser_outflop wire={wire}
Xdout6 dword2 cqd cqdb q6 vdd vss rx_deser_outflop wire={wire}
Xdout7 dword3 cqd cqdb q7 vdd vss rx_deser_outflop wire={wire}

* EDGE CAPTURE
Xecap0 estream0 c0 c0b ecap0 vdd vss rx_deser_flop wire={wire}
Xecap1 estream1 c90 c90b ecap1 vdd vss rx_deser_flop wire={wire}
Xecap2 estream2 cwe cweb ecap2 vdd vss rx_deser_flop wire={wire}
Xecap3 estream3 c270 c270b ecap3 vdd vss rx_deser_flop wire={wire}
Xelate1 ecap1 c270 c270b elate1 vdd vss rx_deser_flop wire={wire}

* EDGE WORD ON F180, IN SERIAL ORDER
Xeword0 elate1 cwe cweb eword0 vdd vss rx_deser_flop wire={wire}
Xeword1 ecap2 cwe cweb eword1 vdd vss rx_deser_flop wire={wire}
Xeword2 ecap3 cwe cweb eword2 vdd vss rx_deser_flop wire={wire}
Xeword3 ecap0 cwe cweb eword3 vdd vss rx_deser_flop wire={wire}
Xeprev0 eword0 cwe cweb eprev0 vdd vss rx_deser_flop wire={wire}
Xeprev1 eword1 cwe cweb eprev1 vdd vss rx_deser_flop wire={wire}
Xeprev2 eword2 cwe cweb eprev2 vdd vss rx_deser_flop wire={wire}
Xeprev3 eword3 cwe cweb eprev3 vdd vss rx_deser_flop wire={wire}

* EDGE OUTPUTS ON CK2
Xeout0 eprev0 cqe cqeb q8 vdd vss rx_deser_outflop wire={wire}
Xeout1 eprev1 cqe cqeb q9 vdd vss rx_deser_outflop wire={wire}
Xeout2 eprev2 cqe cqeb q10 vdd vss rx_deser_outflop wire={wire}
Xeout3 eprev3 cqe cqeb q11 vdd vss rx_deser_outflop wire={wire}
Xeout4 eword0 cqe cqeb q12 vdd vss rx_deser_outflop wire={wire}
Xeout5 eword1 cqe cqeb q13 vdd vss rx_deser_outflop wire={wire}
Xeout6 eword2 cqe cqeb q14 vdd vss rx_deser_outflop wire={wire}
Xeout7 eword3 cqe cqeb q15 vdd vss rx_deser_outflop wire={wire}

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
Csel0b sel0b vss {0.15f*wire*cfactor}
Csel1b sel1b vss {0.15f*wire*cfactor}
Cw0x w0x vss {0.15f*wire*cfactor}
Cw0 w0 vss {0.15f*wire*cfactor}
Cw0b w0b vss {0.15f*wire*cfactor}
Cw1x w1x vss {0.15f*wire*cfactor}
Cw1 w1 vss {0.15f*wire*cfactor}
Cw1b w1b vss {0.15f*wire*cfactor}
Cw2x w2x vss {0.15f*wire*cfactor}
Cw2 w2 vss {0.15f*wire*cfactor}
Cw2b w2b vss {0.15f*wire*cfactor}
Cw3x w3x vss {0.15f*wire*cfactor}
Cw3 w3 vss {0.15f*wire*cfactor}
Cw3b w3b vss {0.15f*wire*cfactor}
Crstb rstb vss {0.15f*wire*cfactor}
Crst2x rst2x vss {0.15f*wire*cfactor}
Crst2 rst2 vss {0.15f*wire*cfactor}
.ends rx_deser
