* Channel pulse response: a 62.5 ps pulse on the data line and on neighbour 1, 50 ohm source and loads
.include channel.sp

* PULSE
* 10 ps edges, 62.5 ps at half height; breakpoints on the 0.1 ps output grid
Vpulse src 0 pwl(0 0 20p 0 30p 1 82.5p 1 92.5p 0)

* DATA LINE DRIVEN
Rdata_source src data_tx 50
Xdata data_tx data_rx data_tn1 data_rn1 data_tn2 data_rn2 channel_data
Rdata_load data_rx 0 50
Rdata_tn1 data_tn1 0 50
Rdata_rn1 data_rn1 0 50
Rdata_tn2 data_tn2 0 50
Rdata_rn2 data_rn2 0 50

* NEIGHBOUR 1 DRIVEN, DATA RX END OBSERVED
Rfext_source src fext_tn1 50
Xfext fext_tx fext_rx fext_tn1 fext_rn1 fext_tn2 fext_rn2 channel_data
Rfext_tx fext_tx 0 50
Rfext_load fext_rx 0 50
Rfext_rn1 fext_rn1 0 50
Rfext_tn2 fext_tn2 0 50
Rfext_rn2 fext_rn2 0 50

.control
set wr_singlescale
set wr_vecnames
tran 0.1p 1.5n 0 0.1p
linearize v(src) v(data_rx) v(fext_rx)
wrdata build/channel/test/channel_tran.txt v(src) v(data_rx) v(fext_rx)
.endc
.end
