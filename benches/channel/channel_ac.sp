* Channel AC: loss, far-end crosstalk, S21 for the pulse check, capacitance
.include channel.sp

* LINE BETWEEN 50 OHM PORTS
Vline line_src 0 dc 0 ac 1
Rline_source line_src line_in 50
Xline line_in line_out channel_line
Rline_load line_out 0 50

* DATA LINE WITH PADS, NEIGHBOURS TERMINATED
Vdata data_src 0 dc 0 ac 1
Rdata_source data_src data_tx 50
Xdata data_tx data_out data_tn1 data_rn1 data_tn2 data_rn2 channel_data
Rdata_load data_out 0 50
Rdata_tn1 data_tn1 0 50
Rdata_rn1 data_rn1 0 50
Rdata_tn2 data_tn2 0 50
Rdata_rn2 data_rn2 0 50

* NEIGHBOUR 1 DRIVEN, DATA RX END OBSERVED
Vfext1 fext1_src 0 dc 0 ac 1
Rfext1_source fext1_src fext1_tn1 50
Xfext1 fext1_tx fext1_out fext1_tn1 fext1_rn1 fext1_tn2 fext1_rn2 channel_data
Rfext1_tx fext1_tx 0 50
Rfext1_load fext1_out 0 50
Rfext1_rn1 fext1_rn1 0 50
Rfext1_tn2 fext1_tn2 0 50
Rfext1_rn2 fext1_rn2 0 50

* NEIGHBOUR 2 DRIVEN, DATA RX END OBSERVED
Vfext2 fext2_src 0 dc 0 ac 1
Rfext2_source fext2_src fext2_tn2 50
Xfext2 fext2_tx fext2_out fext2_tn1 fext2_rn1 fext2_tn2 fext2_rn2 channel_data
Rfext2_tx fext2_tx 0 50
Rfext2_load fext2_out 0 50
Rfext2_tn1 fext2_tn1 0 50
Rfext2_rn1 fext2_rn1 0 50
Rfext2_rn2 fext2_rn2 0 50

* CAPACITANCE, FAR ENDS OPEN
* Read at 1 MHz, where the series R and the dielectric corners (0.3 GHz and up) are negligible.
Vcap cap_in 0 dc 0 ac 1
Xcap cap_in cap_open channel_line
Vcap_pads cappad_in 0 dc 0 ac 1
Xcap_pads cappad_in cappad_open channel_line
Xcap_pad1 cappad_in channel_pad
Xcap_pad2 cappad_open channel_pad

.control
set wr_singlescale
set wr_vecnames

* 50 MHz steps from 0 Hz: a uniform grid for the inverse transform
ac lin 4001 0 200G
wrdata build/channel/test/channel_ac.txt v(line_out) v(data_out) v(fext1_out) v(fext2_out)

ac lin 1 1Meg 1Meg
wrdata build/channel/test/channel_cap.txt i(Vcap) i(Vcap_pads)
.endc
.end
