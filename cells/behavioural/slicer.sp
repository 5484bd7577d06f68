.subckt slicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss params: wire=1

* INPUT LOADS
Cinp inp vss {2f*cfactor}
Cinn inn vss {2f*cfactor}
Cck ck vss {3f*cfactor}
Ctrim0 trim0 vss {0.1f*cfactor}
Ctrim1 trim1 vss {0.1f*cfactor}
Ctrim2 trim2 vss {0.2f*cfactor}
Ctrim3 trim3 vss {0.4f*cfactor}
Ctrim4 trim4 vss {0.8f*cfactor}

* SUPPLY
* The mean current of one slicer at 4 GHz and tt, 5.5 fJ a decision.
Bsupply vdd vss I = 31u

* CLOCK DELAY
* 21 ps to the 50% point, so q lands 31 ps after ck for 20 mV and 27 ps for 200 mV at tt.
Bckcopy ckcopy vss V = v(ck,vss)
Rckdelay ckcopy ckdelay 30k
Cckdelay ckdelay vss 1f

* REGENERATION
* State s grows from the trimmed input with a 2.1 ps time constant while the clock is high,
* saturates near 1.9 and is cleared while it is low. The trim step is 2.9 mV, as the cell at tt.
Bregen vss state I = 1f*(
+ (1/(1+exp(-(v(ckdelay,vss)-v(vdd,vss)/2)/0.02)))
+ * ((v(inp,inn) + 2.9m*(
+ 1/(1+exp(-(v(trim0,vss)-v(vdd,vss)/2)/0.02))
+ + 2/(1+exp(-(v(trim1,vss)-v(vdd,vss)/2)/0.02))
+ + 4/(1+exp(-(v(trim2,vss)-v(vdd,vss)/2)/0.02))
+ + 8/(1+exp(-(v(trim3,vss)-v(vdd,vss)/2)/0.02))
+ + 16/(1+exp(-(v(trim4,vss)-v(vdd,vss)/2)/0.02)) - 16))
+ + 2*tanh(v(state,vss)) - v(state,vss))/2.1p
+ - (1-1/(1+exp(-(v(ckdelay,vss)-v(vdd,vss)/2)/0.02)))*v(state,vss)/3p)
Cstate state vss 1f
Rstate state vss 1G

* SR LATCH
* q follows the sign of s once |s| passes 0.5 and holds while s is cleared.
Bq vss q I = 0.6m*(1/(1+exp(-(abs(v(state,vss))-0.5)/0.05)))
+ * (v(vdd,vss)/(1+exp(-v(state,vss)/0.05)) - v(q,vss))
Bqb vss qb I = 0.6m*(1/(1+exp(-(abs(v(state,vss))-0.5)/0.05)))
+ * (v(vdd,vss) - v(vdd,vss)/(1+exp(-v(state,vss)/0.05)) - v(qb,vss))
Cq q vss 2f
Cqb qb vss 2f
Rq q vss 1G
Rqb qb vss 1G
.ends slicer
