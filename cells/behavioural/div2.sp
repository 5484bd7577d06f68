* Behavioural view of div2 for lane integration: B-sources, R and C only

.subckt div2 ckp ckn rst half en i ib q qb nbias vdd vss params: wire=1

* INPUT LOADS
Cckp ckp vss 1.8f
Cckn ckn vss 1.8f
Crst rst vss 0.2f
Chalf half vss 0.3f
Cen en vss 0.3f
Cnbias nbias vss 1f

.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.03))}
Bclock clock vss V={0.5*(1+tanh(v(ckp,ckn)/0.03))}
Rclock clock vss 1G

* RESET SYNCHRONISER
* Two latches sample rst on the rising edge of ckp, so the master is released just after edge 1
Bsyncfirst vss syncfirst I={1m*((1-v(clock))*(2*hi(v(rst,vss))-1)+v(clock)*tanh(3*v(syncfirst)))}
Rsyncfirst syncfirst vss 1k
Csyncfirst syncfirst vss 10f
Bsyncsecond vss syncsecond I={1m*(v(clock)*tanh(v(syncfirst)/0.05)+(1-v(clock))*tanh(3*v(syncsecond)))}
Rsyncsecond syncsecond vss 1k
Csyncsecond syncsecond vss 10f
Bhold hold vss V={0.5*(1+tanh(v(syncsecond)/0.05))}
Rhold hold vss 1G

* LATCHES
* State +1 is i high. The master tracks -i while ckp is low and is forced low in reset.
Bmaster vss master I={1m*((1-v(hold))*((1-v(clock))*tanh(-v(slave)/0.05)+v(clock)*tanh(3*v(master)))-v(hold))}
Rmaster master vss 1k
Cmaster master vss 12f
Bslave vss slave I={1m*(v(clock)*tanh(v(master)/0.05)+(1-v(clock))*tanh(3*v(slave)))}
Rslave slave vss 1k
Cslave slave vss 12f

* OUTPUTS
* CML levels of the output buffers, 0.37 V of swing at tt into four pi cells and a c2c
Bi i vss I={hi(v(en,vss))*0.367/1.1k/rfactor*0.5*(1-tanh(2*v(slave)))}
Bib ib vss I={hi(v(en,vss))*0.367/1.1k/rfactor*0.5*(1+tanh(2*v(slave)))}
Bq q vss I={hi(v(en,vss))*0.367/1.1k/rfactor*0.5*(1+tanh(2*v(master)))}
Bqb qb vss I={hi(v(en,vss))*0.367/1.1k/rfactor*0.5*(1-tanh(2*v(master)))}
Ri vdd i {1.1k*rfactor}
Rib vdd ib {1.1k*rfactor}
Rq vdd q {1.1k*rfactor}
Rqb vdd qb {1.1k*rfactor}
Ci i vss {2f*cfactor}
Cib ib vss {2f*cfactor}
Cq q vss {2f*cfactor}
Cqb qb vss {2f*cfactor}

* HALF RATE LOAD
Bhalfi i vss I={hi(v(half,vss))*6f*cfactor*ddt(v(i,vss))}
Bhalfib ib vss I={hi(v(half,vss))*6f*cfactor*ddt(v(ib,vss))}
Bhalfq q vss I={hi(v(half,vss))*6f*cfactor*ddt(v(q,vss))}
Bhalfqb qb vss I={hi(v(half,vss))*6f*cfactor*ddt(v(qb,vss))}

* SUPPLY
* Latches, clock converter and reset flop: 1.02 mA in all at tt
Bsupply vdd vss I={hi(v(en,vss))*355u/rfactor}
.ends div2
