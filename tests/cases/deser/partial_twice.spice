.subckt rx_deser a y vdd vss
Xone a y vdd vss inv
.ends rx_deser
.subckt rx_deser a y vdd vss
Xone a y vdd vss inv
.ends rx_deser
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=1
.ends inv
