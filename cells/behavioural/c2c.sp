* Behavioural view of c2c for lane integration: B-sources, R and C only

.subckt c2c inp inn en out outb nbias vdd vss params: wire=1

* INPUT LOADS
Cinp inp vss 0.4f
Cinn inn vss 0.4f
Cen en vss 0.3f
Cnbias nbias vss 0.2f

.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.03))}

* AMPLIFIER AND INVERTERS
* The RC stands for the amplifier and the first inverters
Bsense sense vss V={tanh(v(inp,inn)/0.02)}
Rsense sense senselate 1k
Csense senselate vss 10f

* OUTPUT BUFFERS
* Disabled, out rests low and outb high
Bout outsource vss V={v(vdd,vss)*hi(v(en,vss))*0.5*(1+v(senselate))}
Boutb outbsource vss V={v(vdd,vss)*(1-hi(v(en,vss))*0.5*(1+v(senselate)))}
Rout outsource out 1.5k
Routb outbsource outb 1.5k
Cout out vss {1f*cfactor}
Coutb outb vss {1f*cfactor}

* SUPPLY
* Amplifiers and switching at 4 GHz into two slicer clocks an output: 113 uA at tt
Bsupply vdd vss I={hi(v(en,vss))*113u}
.ends c2c
