* Behavioural view of pi for lane integration: B-sources, R and C only

.subckt pi ip in qp qn si sq t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 half en outp outn nbias vdd vss params: wire=1

* INPUT LOADS
* Pair gate of 24 fins through one sign gate, and the junctions of two sign gates
Cip ip vss 1.4f
Cin in vss 1.4f
Cqp qp vss 1.4f
Cqn qn vss 1.4f
Csi si vss 0.4f
Csq sq vss 0.4f
Cen en vss 0.2f
Chalf half vss 0.2f
Cnbias nbias vss 0.2f
Ct0 t0 vss 0.25f
Ct1 t1 vss 0.25f
Ct2 t2 vss 0.25f
Ct3 t3 vss 0.25f
Ct4 t4 vss 0.25f
Ct5 t5 vss 0.25f
Ct6 t6 vss 0.25f
Ct7 t7 vss 0.25f
Ct8 t8 vss 0.25f
Ct9 t9 vss 0.25f
Ct10 t10 vss 0.25f
Ct11 t11 vss 0.25f
Ct12 t12 vss 0.25f
Ct13 t13 vss 0.25f
Ct14 t14 vss 0.25f
Ct15 t15 vss 0.25f

* CODE DECODE
.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.03))}
Bweight weight vss V={hi(v(t0,vss))+hi(v(t1,vss))+hi(v(t2,vss))+hi(v(t3,vss))
+ +hi(v(t4,vss))+hi(v(t5,vss))+hi(v(t6,vss))+hi(v(t7,vss))
+ +hi(v(t8,vss))+hi(v(t9,vss))+hi(v(t10,vss))+hi(v(t11,vss))
+ +hi(v(t12,vss))+hi(v(t13,vss))+hi(v(t14,vss))+hi(v(t15,vss))}
Rweight weight vss 1G

* PAIRS
* The RC after each pair stands for the delay of the sign gates and pairs
Bipair ipair vss V={(1-2*hi(v(si,vss)))*tanh(v(ip,in)/0.12)}
Ripair ipair ipairlate 1k
Cipair ipairlate vss 4f
Bqpair qpair vss V={(1-2*hi(v(sq,vss)))*tanh(v(qp,qn)/0.12)}
Rqpair qpair qpairlate 1k
Cqpair qpairlate vss 4f

* TAILS AND LOADS
* The supply takes 460 uA/rfactor, but only 260 uA/rfactor of it swings the output,
* because the pairs run into triode at the low output level.
Bmix mix vss V={v(weight)*v(ipairlate)/16+(16-v(weight))*v(qpairlate)/16}
Rmix mix vss 1G
Boutp outp vss I={hi(v(en,vss))*(230u-130u*v(mix))/rfactor}
Boutn outn vss I={hi(v(en,vss))*(230u+130u*v(mix))/rfactor}
Rloadp vdd outp {1.3k*rfactor}
Rloadn vdd outn {1.3k*rfactor}
Cfilter outp outn {3f*cfactor}
Coutp outp vss {2.5f*cfactor}
Coutn outn vss {2.5f*cfactor}
.ends pi
