.subckt rx_amp in vref cal en outp outn vdd vss params: wire=1

* INPUT LOADS
Cin in vss {6f*cfactor}
Cvref vref vss {6f*cfactor}
Ccal cal vss {2f*cfactor}
Cen en vss {12f*cfactor}

* SUPPLY
* The mean current of the cell under PRBS7 at tt, gated by en.
Bsupply vdd vss I = 1.37m*(1/(1+exp(-(v(en,vss)-v(vdd,vss)/2)/0.02)))

* INPUT SELECT AND GAIN
* Gain 0.94 at zero, limiting at 0.18 V differential, as the inverter pair at tt.
Bcore core vss V = (1/(1+exp(-(v(en,vss)-v(vdd,vss)/2)/0.02)))
+ * 0.0915*tanh(0.47*(1-1/(1+exp(-(v(cal,vss)-v(vdd,vss)/2)/0.02)))*(v(in,vss)-v(vref,vss))/0.0915)
Rcore core coreout 1k
Ccore coreout vss 3f

* OUTPUTS
* Common mode at 0.53 vdd. Idle pulls both outputs to vdd, as the footer switch does.
Bp outpsource vss V = 0.53*v(vdd,vss) + v(coreout,vss)
+ + (1-1/(1+exp(-(v(en,vss)-v(vdd,vss)/2)/0.02)))*0.47*v(vdd,vss)
Bn outnsource vss V = 0.53*v(vdd,vss) - v(coreout,vss)
+ + (1-1/(1+exp(-(v(en,vss)-v(vdd,vss)/2)/0.02)))*0.47*v(vdd,vss)
Rp outpsource outp 150
Rn outnsource outn 150
Cp outp vss {0.15f*wire*cfactor}
Cn outn vss {0.15f*wire*cfactor}
.ends rx_amp
