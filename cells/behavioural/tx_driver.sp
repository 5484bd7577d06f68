* Behavioural view of tx_driver for lane integration: B-sources, R and C only
.subckt tx_driver inp inn pad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 vdd vss params: wire=1

* INPUT LOAD OF THE TRANSISTOR CELL
Cinp inp vss {20f*cfactor}
Cinn inn vss {37f*cfactor}

* CODE LINES
* The view stands for a calibrated driver, so the codes only load their lines.
Czp0 zp0 vss 0.2f
Czp1 zp1 vss 0.2f
Czp2 zp2 vss 0.2f
Czp3 zp3 vss 0.2f
Czn0 zn0 vss 0.2f
Czn1 zn1 vss 0.2f
Czn2 zn2 vss 0.2f
Czn3 zn3 vss 0.2f

* OUTPUT
* Switch level from both inputs, 5 ps pole (12 ps 10-90% into 50 ohm, as the cell), 45 ohm source.
Blevel levelx vss V = v(vdd,vss) * (0.5 + 0.25*tanh((v(inp,vss) - 0.5*v(vdd,vss))/0.03) - 0.25*tanh((v(inn,vss) - 0.5*v(vdd,vss))/0.03))
Rlevel levelx level {5k*rfactor}
Clevel level vss {1f*cfactor}
Bdrive drive vss V = v(level,vss)
Rpad drive pad {45*rfactor}
Cpad pad vss {0.15f*wire*cfactor}
.ends tx_driver
