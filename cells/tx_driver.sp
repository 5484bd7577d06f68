* SST DRIVER
* Each leg pairs its main device with a helper of the other type on the complement.
* The helper keeps a leg within 41 to 53 ohm over the swing, where one device type
* alone spans 39 to 54 ohm (own DC sweep at tt).
.subckt tx_driver inp inn pad vdd vss params: wire=1

* PULL-UP LEG
Nupp up inn vdd vdd pmos_lvt l=21n nfin=340 aseo=4.046e-13 adeo=4.046e-13 pseo=4.828e-05 pdeo=4.828e-05 $ main, 7.5 kohm a fin at Vsd 50 mV, 11.8 kohm at 0.35 V (own sweep, tt)
Nupn vdd inp up vss nmos_lvt l=21n nfin=160 aseo=1.904e-13 adeo=1.904e-13 pseo=2.272e-05 pdeo=2.272e-05 $ helper, strong while the pad is low
Rup up pad {18*rfactor} $ 45 ohm at mid swing with the devices

* PULL-DOWN LEG
Ndownn down inn vss vss nmos_lvt l=21n nfin=260 aseo=3.094e-13 adeo=3.094e-13 pseo=3.692e-05 pdeo=3.692e-05 $ main, 43 uA a fin saturated (gmid_nmos_lvt_tt)
Ndownp vss inp down vdd pmos_lvt l=21n nfin=160 aseo=1.904e-13 adeo=1.904e-13 pseo=2.272e-05 pdeo=2.272e-05 $ helper, strong while the pad is high
Rdown down pad {18*rfactor} $ as the pull-up

* WIRE LOADS
Cup up vss {0.15f*wire*cfactor}
Cdown down vss {0.15f*wire*cfactor}
Cpad pad vss {0.15f*wire*cfactor}
.ends tx_driver
