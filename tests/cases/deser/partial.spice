.subckt inv a y vdd vss wire=1
Np y a vdd vdd pmos_lvt l=21n nfin=1
Nn y a vss vss nmos_lvt l=21n nfin=1
.ends inv
.subckt buf a y vdd vss wire=1
Xfirst a m vdd vss inv
Xsecond m y vdd vss inv
.ends buf
.subckt rx_deser a b y z vdd vss wire=1
Xone a m vdd vss buf wire={wire}
Xtwo m y vdd vss inv wire={wire}
Xthree b n vdd vss inv
Nfour z n vss vss nmos_lvt l=21n
+ nfin=1
Cm m vss {0.15f*wire*cfactor}
Cn n vss {0.15f*wire*cfactor}
Cy y vss {0.15f*wire*cfactor}
.ends rx_deser
.subckt inv a y vdd vss wire=1
Np y a vdd vdd pmos_lvt l=21n nfin=1
.ends inv
