* Behavioural view of rx_bias for lane integration: B-sources, R and C only

.subckt rx_bias vref nbias vdd vss params: wire=1 nbias_volts=0.41

* VREF
* Divider of 2 x 40k with 1 pF of decoupling, as in the transistor cell
Bvref vrefsource vss V={0.5*v(vdd,vss)}
Rvref vrefsource vref {20k*rfactor}
Cvref vref vss {1p*cfactor}

* NBIAS
* The replica holds nbias at 0.409-0.411 V at all three corners
Bnbias nbiassource vss V={nbias_volts}
Rnbias nbiassource nbias {2k*rfactor}
Cnbias nbias vss {0.5p*cfactor}

* SUPPLY
* Divider, replica and amplifier: 90 uA at tt, 71 at ss, 120 at ff
Bsupply vdd vss I={90u/rfactor*min(1, v(vdd,vss)/0.5)}
.ends rx_bias
