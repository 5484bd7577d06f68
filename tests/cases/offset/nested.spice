.subckt rx_amp in vref cal en outp outn vdd vss wire=1
Ndrive outn in vss vss nmos_lvt l=21n nfin=16
Xinner outn vss inverter
.ends rx_amp
.subckt slicer inp inn ck trim0 trim1 trim2 trim3 trim4 q qb vdd vss wire=1
Npair xp inp tail vss nmos_slvt l=21n nfin=1
.ends slicer
