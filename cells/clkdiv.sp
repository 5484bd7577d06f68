.subckt clkdiv ck rst q qb vdd vss params: wire=1

* CLOCK PHASES
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ FO3 on 2 fins, 9 ps at ss (inv_lvt_ss)
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nckdp ckd ckb vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ eight 1-fin gates, FO2, 6.7 ps at ss (inv_lvt_ss)
Nckdn ckd ckb vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7

* NEXT STATE, NOR OF STATE AND RESET
Nnorp1 norx rst vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ series pair, twice the NMOS
Nnorp2 next state norx vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nnorn1 next rst vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, 125 ps loop at 8 GHz
Nnorn2 next state vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* MASTER LATCH, OPEN WITH CK LOW
Nmtgn next ckb mlatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, loop delay only
Nmtgp next ckd mlatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nminvp mout mlatch vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, FO2
Nminvn mout mlatch vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbp1 mfbp mout vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nmfbp2 mlatch ckb mfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn2 mlatch ckd mfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nmfbn1 mfbn mout vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* SLAVE LATCH, OPEN WITH CK HIGH
Nstgn mout ckd slatch vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum, loop delay only
Nstgp mout ckb slatch vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsinvp state slatch vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ drives NOR and qb driver, FO4 6.9 ps at tt (inv_lvt_tt)
Nsinvn state slatch vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nsfbp1 sfbp state vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7   $ minimum keeper
Nsfbp2 slatch ckd sfbp vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn2 slatch ckb sfbn vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7
Nsfbn1 sfbn state vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-7 pdeo=1.42e-7

* OUTPUT DRIVERS
* q is one stage from slatch and qb two, so a cross-coupled pair pulls the late edge in.
Nqp q slatch vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7   $ four 2-fin inverters, FO2.7, 5 ps at tt (inv_lvt_tt)
Nqn q slatch vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7
Nqbp qb state vdd vdd pmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7   $ same as q
Nqbn qb state vss vss nmos_lvt l=21n nfin=3 aseo=3.57e-15 adeo=3.57e-15 pseo=4.26e-7 pdeo=4.26e-7
Nxqp qb q vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7   $ skew 13.6 ps without the pair, 0.3 ps with two fins (clkdiv bench, tt)
Nxqn qb q vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nxqbp q qb vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7
Nxqbn q qb vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-7 pdeo=2.84e-7

* WIRE LOADS
Cckb ckb vss {0.15f*wire*cfactor}
Cckd ckd vss {0.15f*wire*cfactor}
Cnorx norx vss {0.15f*wire*cfactor}
Cnext next vss {0.15f*wire*cfactor}
Cmlatch mlatch vss {0.15f*wire*cfactor}
Cmout mout vss {0.15f*wire*cfactor}
Cmfbp mfbp vss {0.15f*wire*cfactor}
Cmfbn mfbn vss {0.15f*wire*cfactor}
Cslatch slatch vss {0.15f*wire*cfactor}
Cstate state vss {0.15f*wire*cfactor}
Csfbp sfbp vss {0.15f*wire*cfactor}
Csfbn sfbn vss {0.15f*wire*cfactor}
Cq q vss {0.15f*wire*cfactor}
Cqb qb vss {0.15f*wire*cfactor}
.ends clkdiv
