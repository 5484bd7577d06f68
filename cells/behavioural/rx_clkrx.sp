* Behavioural view of rx_clkrx for lane integration: B-sources, R and C only

.subckt rx_clkrx inp inn en outp outn nbias vdd vss params: wire=1

* INPUT LOADS
Cinp inp vss 1.5f
Cinn inn vss 1.5f
Cen en vss 0.2f
Cnbias nbias vss 0.5f

* PAIR
* The RC stands for the input pair's delay
.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.03))}
Bpair pair vss V={tanh(v(inp,inn)/0.08)}
Rpair pair pairlate 1k
Cpair pairlate vss 5f

* LOADS
* 0.36 V of swing at tt, 0.34 at ss, as the transistor cell
Boutp outp vss I={hi(v(en,vss))*0.5*(1-v(pairlate))*0.358/2.1k/rfactor}
Boutn outn vss I={hi(v(en,vss))*0.5*(1+v(pairlate))*0.358/2.1k/rfactor}
Rloadp vdd outp {2.1k*rfactor}
Rloadn vdd outn {2.1k*rfactor}
Coutp outp vss {3f*cfactor}
Coutn outn vss {3f*cfactor}
.ends rx_clkrx
