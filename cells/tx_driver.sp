* PULL-UP SLICE, ON WHILE INP AND ENABLE ARE HIGH
* Weight 1 is 32 fins and 1090 ohm. The resistor is 84% of a slice at tt, because the
* device alone spans 2:1 from ff to ss and 16 binary codes on 22 fixed units reach 1.6:1.
.subckt tx_driver_up inp enable pad vdd vss params: wire=1 weight=1
Ngaten1 gate inp stack vss nmos_lvt l=21n nfin={12*weight} aseo={12*weight*1.19e-15} adeo={12*weight*1.19e-15} pseo={12*weight*1.42e-7} pdeo={12*weight*1.42e-7} $ NAND, stack of two as 6 fins into 32, FO5
Ngaten2 stack enable vss vss nmos_lvt l=21n nfin={12*weight} aseo={12*weight*1.19e-15} adeo={12*weight*1.19e-15} pseo={12*weight*1.42e-7} pdeo={12*weight*1.42e-7} $ static
Ngatep1 gate inp vdd vdd pmos_lvt l=21n nfin={6*weight} aseo={6*weight*1.19e-15} adeo={6*weight*1.19e-15} pseo={6*weight*1.42e-7} pdeo={6*weight*1.42e-7} $ turns the leg off, half the pull-down
Ngatep2 gate enable vdd vdd pmos_lvt l=21n nfin={1*weight} aseo={1*weight*1.19e-15} adeo={1*weight*1.19e-15} pseo={1*weight*1.42e-7} pdeo={1*weight*1.42e-7} $ static hold
Nleg leg gate vdd vdd pmos_slvt l=21n nfin={32*weight} aseo={32*weight*1.19e-15} adeo={32*weight*1.19e-15} pseo={32*weight*1.42e-7} pdeo={32*weight*1.42e-7} $ 215 ohm at tt with the pad at vdd/2, slvt spreads less than lvt
Rleg leg pad {1090*rfactor/weight}
Cgate gate vss {0.15f*wire*cfactor}
Cstack stack vss {0.15f*wire*cfactor}
Cleg leg vss {0.15f*wire*cfactor}
.ends tx_driver_up

* PULL-DOWN SLICE, ON WHILE INP IS LOW AND DISABLE IS LOW
* Weight 1 is 16 fins and 960 ohm. The NMOS spreads less, so its share may be 26%.
.subckt tx_driver_down inp disable pad vdd vss params: wire=1 weight=1
Ngatep1 stack disable vdd vdd pmos_lvt l=21n nfin={10*weight} aseo={10*weight*1.19e-15} adeo={10*weight*1.19e-15} pseo={10*weight*1.42e-7} pdeo={10*weight*1.42e-7} $ NOR, stack of two as 5 fins into 16, FO3
Ngatep2 gate inp stack vdd pmos_lvt l=21n nfin={10*weight} aseo={10*weight*1.19e-15} adeo={10*weight*1.19e-15} pseo={10*weight*1.42e-7} pdeo={10*weight*1.42e-7} $ switching device next to the output
Ngaten1 gate inp vss vss nmos_lvt l=21n nfin={4*weight} aseo={4*weight*1.19e-15} adeo={4*weight*1.19e-15} pseo={4*weight*1.42e-7} pdeo={4*weight*1.42e-7} $ turns the leg off
Ngaten2 gate disable vss vss nmos_lvt l=21n nfin={1*weight} aseo={1*weight*1.19e-15} adeo={1*weight*1.19e-15} pseo={1*weight*1.42e-7} pdeo={1*weight*1.42e-7} $ static hold
Nleg leg gate vss vss nmos_slvt l=21n nfin={16*weight} aseo={16*weight*1.19e-15} adeo={16*weight*1.19e-15} pseo={16*weight*1.42e-7} pdeo={16*weight*1.42e-7} $ 336 ohm at tt with the pad at vdd/2
Rleg leg pad {960*rfactor/weight}
Cgate gate vss {0.15f*wire*cfactor}
Cstack stack vss {0.15f*wire*cfactor}
Cleg leg vss {0.15f*wire*cfactor}
.ends tx_driver_down

* SST DRIVER WITH 4-BIT PULL-UP AND PULL-DOWN CODES
.subckt tx_driver inp inn pad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd vss params: wire=1

* FIXED LEGS
* 22 units stay on and the codes add 0 to 15. A step is one unit, under 5% of
* the leg wherever calibration lands (codes 1, 7 and 14 at ff, tt and ss).
Xupfixed inp vdd pad vdd vss tx_driver_up wire={wire} weight=22
Xdownfixed inp vss pad vdd vss tx_driver_down wire={wire} weight=22

* CODED LEGS
Xup0 inp zp0 pad vdd vss tx_driver_up wire={wire} weight=1
Xup1 inp zp1 pad vdd vss tx_driver_up wire={wire} weight=2
Xup2 inp zp2 pad vdd vss tx_driver_up wire={wire} weight=4
Xup3 inp zp3 pad vdd vss tx_driver_up wire={wire} weight=8
Xdown0 inp disable0 pad vdd vss tx_driver_down wire={wire} weight=1
Xdown1 inp disable1 pad vdd vss tx_driver_down wire={wire} weight=2
Xdown2 inp disable2 pad vdd vss tx_driver_down wire={wire} weight=4
Xdown3 inp disable3 pad vdd vss tx_driver_down wire={wire} weight=8

* PULL-DOWN CODE INVERTERS
Ncoden0 disable0 zn0 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncodep0 disable0 zn0 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncoden1 disable1 zn1 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncodep1 disable1 zn1 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncoden2 disable2 zn2 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncodep2 disable2 zn2 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncoden3 disable3 zn3 vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum
Ncodep3 disable3 zn3 vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ static, minimum

* INN
* Every slice switches on inp. inn carries a load of 1 fin a side so that the
* pre-driver's complementary output stays defined.
Ninnn innload inn vss vss nmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum
Ninnp innload inn vdd vdd pmos_lvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07 $ minimum

* WIRE LOADS
Cpad pad vss {0.15f*wire*cfactor}
Cdisable0 disable0 vss {0.15f*wire*cfactor}
Cdisable1 disable1 vss {0.15f*wire*cfactor}
Cdisable2 disable2 vss {0.15f*wire*cfactor}
Cdisable3 disable3 vss {0.15f*wire*cfactor}
Cinnload innload vss {0.15f*wire*cfactor}
.ends tx_driver
