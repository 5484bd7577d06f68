.subckt rx_deser a y vdd vss
Xone a y vdd vss nand
.ends rx_deser
