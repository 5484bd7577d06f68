* PULL-UP REPLICA, A QUARTER OF THE DRIVER'S PULL-UP
* Weight 1 is 8 fins and 4 x 1090 ohm. Code lines are active high, so each coded slice
* takes an inverter. fixed sets the always-on part in units.
.subckt tx_zcal_up z0 z1 z2 z3 out vdd vss params: wire=1 fixed=22
Nfixed fixedleg vss vdd vdd pmos_slvt l=21n nfin={8*fixed} aseo={8*fixed*1.19e-15} adeo={8*fixed*1.19e-15} pseo={8*fixed*1.42e-7} pdeo={8*fixed*1.42e-7} $ a quarter of the driver's fixed leg
Rfixed fixedleg out {4360*rfactor/fixed}
Ninvn0 gate0 z0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ninvp0 gate0 z0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nleg0 leg0 gate0 vdd vdd pmos_slvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ a quarter of weight 1
Rleg0 leg0 out {4360*rfactor}
Ninvn1 gate1 z1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ninvp1 gate1 z1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nleg1 leg1 gate1 vdd vdd pmos_slvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ a quarter of weight 2
Rleg1 leg1 out {2180*rfactor}
Ninvn2 gate2 z2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ninvp2 gate2 z2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nleg2 leg2 gate2 vdd vdd pmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ a quarter of weight 4
Rleg2 leg2 out {1090*rfactor}
Ninvn3 gate3 z3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ninvp3 gate3 z3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nleg3 leg3 gate3 vdd vdd pmos_slvt l=21n nfin=64 aseo=7.616e-14 adeo=7.616e-14 pseo=9.088e-06 pdeo=9.088e-06 $ a quarter of weight 8
Rleg3 leg3 out {545*rfactor}
Cfixedleg fixedleg vss {0.15f*wire*cfactor}
Cgate0 gate0 vss {0.15f*wire*cfactor}
Cgate1 gate1 vss {0.15f*wire*cfactor}
Cgate2 gate2 vss {0.15f*wire*cfactor}
Cgate3 gate3 vss {0.15f*wire*cfactor}
Cleg0 leg0 vss {0.15f*wire*cfactor}
Cleg1 leg1 vss {0.15f*wire*cfactor}
Cleg2 leg2 vss {0.15f*wire*cfactor}
Cleg3 leg3 vss {0.15f*wire*cfactor}
.ends tx_zcal_up

* PULL-DOWN REPLICA, A QUARTER OF THE DRIVER'S PULL-DOWN
* Weight 1 is 4 fins and 4 x 960 ohm. The NMOS gates take the code lines directly.
.subckt tx_zcal_down z0 z1 z2 z3 out vdd vss params: wire=1 fixed=22
Nfixed fixedleg vdd vss vss nmos_slvt l=21n nfin={4*fixed} aseo={4*fixed*1.19e-15} adeo={4*fixed*1.19e-15} pseo={4*fixed*1.42e-7} pdeo={4*fixed*1.42e-7} $ a quarter of the driver's fixed leg
Rfixed fixedleg out {3840*rfactor/fixed}
Nleg0 leg0 z0 vss vss nmos_slvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ a quarter of weight 1
Rleg0 leg0 out {3840*rfactor}
Nleg1 leg1 z1 vss vss nmos_slvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06 $ a quarter of weight 2
Rleg1 leg1 out {1920*rfactor}
Nleg2 leg2 z2 vss vss nmos_slvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06 $ a quarter of weight 4
Rleg2 leg2 out {960*rfactor}
Nleg3 leg3 z3 vss vss nmos_slvt l=21n nfin=32 aseo=3.808e-14 adeo=3.808e-14 pseo=4.544e-06 pdeo=4.544e-06 $ a quarter of weight 8
Rleg3 leg3 out {480*rfactor}
Cfixedleg fixedleg vss {0.15f*wire*cfactor}
Cleg0 leg0 vss {0.15f*wire*cfactor}
Cleg1 leg1 vss {0.15f*wire*cfactor}
Cleg2 leg2 vss {0.15f*wire*cfactor}
Cleg3 leg3 vss {0.15f*wire*cfactor}
.ends tx_zcal_down

* IMPEDANCE CALIBRATION REPLICA
.subckt tx_zcal rpad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 leg ck dec vdd vss params: wire=1

* REPLICAS
* The replica under test is half a unit short of the driver, so the successive
* approximation lands on the nearest code rather than the first one below.
* The pull-down's reference is an exact pull-up replica at the calibrated zp.
Xuptest zp0 zp1 zp2 zp3 rpad vdd vss tx_zcal_up wire={wire} fixed=21.5
Xupreference zp0 zp1 zp2 zp3 middle vdd vss tx_zcal_up wire={wire} fixed=22
Xdowntest zn0 zn1 zn2 zn3 middle vdd vss tx_zcal_down wire={wire} fixed=21.5

* HALF SUPPLY
Rvrefup vdd vref {5k*rfactor}
Rvrefdown vref vss {5k*rfactor}
Cvref vref vss {1p*cfactor} $ holds vref against the slicer's kickback, 2.5 ns to settle at power-up

* INPUT SELECT
* leg low: rpad against vref. leg high: vref against middle, so dec is high
* whenever the leg under test is stronger than its reference.
Nlegn legb leg vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Nlegp legb leg vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Npadn rpad legb positive vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only, 2 fins settle the slicer input in a few ps
Npadp rpad leg positive vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nvrefpositiven vref leg positive vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nvrefpositivep vref legb positive vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nvrefnegativen vref legb negative vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nvrefnegativep vref leg negative vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nmiddlen middle leg negative vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only
Nmiddlep middle legb negative vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ DC only

* COMPARATOR AT TRIM 16
Xslicer positive negative ck vss vss vss vss vdd decision decisionb vdd vss slicer wire={wire}

* OUTPUT
Ndecn decisionbuffer decision vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ to the zcal logic, minimum
Ndecp decisionbuffer decision vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Nbufn dec decisionbuffer vss vss nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ drives the logic's input
Nbufp dec decisionbuffer vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07 $ same
Ndummyn decisionbload decisionb vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ loads qb as q, so the latch stays symmetric
Ndummyp decisionbload decisionb vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ same

* WIRE LOADS
Crpad rpad vss {0.15f*wire*cfactor}
Cmiddle middle vss {0.15f*wire*cfactor}
Cvrefwire vref vss {0.15f*wire*cfactor}
Clegb legb vss {0.15f*wire*cfactor}
Cpositive positive vss {0.15f*wire*cfactor}
Cnegative negative vss {0.15f*wire*cfactor}
Cdecision decision vss {0.15f*wire*cfactor}
Cdecisionb decisionb vss {0.15f*wire*cfactor}
Cdecisionbuffer decisionbuffer vss {0.15f*wire*cfactor}
Cdecisionbload decisionbload vss {0.15f*wire*cfactor}
Cdec dec vss {0.15f*wire*cfactor}
.ends tx_zcal
