* Two small subcircuits in the layout signoff writes, for the mismatch tests
.subckt rx_amp in vref cal en outp outn vdd vss wire=1
Ndrive outn in vss vss nmos_lvt l=21n nfin=16 aseo=1.904e-14 adeo=1.904e-14 pseo=2.272e-06 pdeo=2.272e-06
Nload outn outn vdd vdd pmos_lvt l=21n
+ nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07 $ continued line
Cwire outn vss {0.15f*wire*cfactor}
.ends rx_amp
.subckt slicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss wire=1
Npair xp inp tail vss nmos_slvt l=21n nfin=1 aseo=1.19e-15 adeo=1.19e-15 pseo=1.42e-07 pdeo=1.42e-07
.ends slicer
.subckt rx_bias vref nbias vdd vss wire=1
Rtop vdd vref {40k*rfactor}
.ends rx_bias
