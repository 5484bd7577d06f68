.subckt clkdiv ck rst q qb vdd vss params: wire=1

* INPUT LOAD OF THE TRANSISTOR CELL
Cck ck vss {0.25f*cfactor}
Crst rst vss {0.20f*cfactor}

* NEXT STATE
* Logic levels are smooth thresholds at vdd/2 so that the solver sees no step.
Bnext next vss V = v(vdd,vss) * (0.5 - 0.5*tanh((v(q,vss) - 0.5*v(vdd,vss))/0.02)) * (0.5 - 0.5*tanh((v(rst,vss) - 0.5*v(vdd,vss))/0.02))
Rnext next vss 1e9

* MASTER, TRANSPARENT WITH CK LOW
Bmaster vss master I = (0.5 - 0.5*tanh((v(ck,vss) - 0.5*v(vdd,vss))/0.02)) * (v(next,vss) - v(master,vss)) * 1m
Cmaster master vss 2f
Rmaster master vss 1e9

* SLAVE, TRANSPARENT WITH CK HIGH
Bslave vss slave I = (0.5 + 0.5*tanh((v(ck,vss) - 0.5*v(vdd,vss))/0.02)) * (v(master,vss) - v(slave,vss)) * 1m
Cslave slave vss 2f
Rslave slave vss 1e9

* OUTPUTS
* Three threshold stages with 20, 15 and 10 ps poles set about 33 ps from ck to q at tt, as the transistor cell.
Bstage1 stage1x vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(slave,vss) - 0.5*v(vdd,vss))/0.02))
Rstage1 stage1x stage1 {10k*rfactor}
Cstage1 stage1 vss {2f*cfactor}
Bstage2 stage2x vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(stage1,vss) - 0.5*v(vdd,vss))/0.02))
Rstage2 stage2x stage2 {7.5k*rfactor}
Cstage2 stage2 vss {2f*cfactor}

Bqsharp qsharp vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(stage2,vss) - 0.5*v(vdd,vss))/0.02))
Rqslow qsharp qslow {5k*rfactor}
Cqslow qslow vss {2f*cfactor}
Bqdrive qdrive vss V = v(qslow,vss)
Rq qdrive q {500*rfactor}
Cq q vss {0.15f*wire*cfactor}

Bqbsharp qbsharp vss V = v(vdd,vss) - v(qsharp,vss)
Rqbslow qbsharp qbslow {5k*rfactor}
Cqbslow qbslow vss {2f*cfactor}
Bqbdrive qbdrive vss V = v(qbslow,vss)
Rqb qbdrive qb {500*rfactor}
Cqb qb vss {0.15f*wire*cfactor}
.ends clkdiv
