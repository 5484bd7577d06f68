.subckt rx_amp in vref cal en outp outn vdd vss wire=1
Ndrive outn in vss vss nmos_lvt l=21n nfin=16
.ends rx_amp
