* FLIP-FLOP
* Master and slave are gated current sources on 2 fF; two threshold poles give about 30 ps from clock to q at tt.
.subckt rx_deser_model_flop d ck q vdd vss params: wire=1
Bmaster vss master I = (0.5 - 0.5*tanh((v(ck,vss) - 0.5*v(vdd,vss))/0.02)) * (v(vdd,vss)*(0.5 + 0.5*tanh((v(d,vss) - 0.5*v(vdd,vss))/0.02)) - v(master,vss)) * 1m
Cmaster master vss 2f
Rmaster master vss 1e8
Bslave vss slave I = (0.5 + 0.5*tanh((v(ck,vss) - 0.5*v(vdd,vss))/0.02)) * (v(master,vss) - v(slave,vss)) * 1m
Cslave slave vss 2f
Rslave slave vss 1e8
Bstage stagex vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(slave,vss) - 0.5*v(vdd,vss))/0.02))
Rstage stagex stage {10k*rfactor}
Cstage stage vss {2f*cfactor}
Bsharp sharp vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(stage,vss) - 0.5*v(vdd,vss))/0.02))
Rslow sharp slow {5k*rfactor}
Cslow slow vss {2f*cfactor}
Bdrive vss q I = (v(slow,vss) - v(q,vss)) / ({500*rfactor})
Cq q vss {0.15f*wire*cfactor}
.ends rx_deser_model_flop

* CAPTURE SELECT
* Stream p carries slicer (p - sel) mod 4 after about 20 ps.
.subckt rx_deser_model_mux in0 in1 in2 in3 sel0 sel1 out vdd vss params: wire=1
Bpick pickx vss V = v(vdd,vss) * ((1-(0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02)))*(1-(0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02)))*(0.5 + 0.5*tanh((v(in0,vss) - 0.5*v(vdd,vss))/0.02)) + (0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02))*(1-(0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02)))*(0.5 + 0.5*tanh((v(in1,vss) - 0.5*v(vdd,vss))/0.02)) + (1-(0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02)))*(0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02))*(0.5 + 0.5*tanh((v(in2,vss) - 0.5*v(vdd,vss))/0.02)) + (0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02))*(0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02))*(0.5 + 0.5*tanh((v(in3,vss) - 0.5*v(vdd,vss))/0.02)))
Rpick pickx pick {10k*rfactor}
Cpick pick vss {2f*cfactor}
Bout outx vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(pick,vss) - 0.5*v(vdd,vss))/0.02))
Rout outx out {5k*rfactor}
Cout out vss {1f*cfactor}
.ends rx_deser_model_mux

.subckt rx_deser d0 d1 d2 d3 e0 e1 e2 e3 f0 f90 f180 f270 sel0 sel1 rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck2 ck1 vdd vss params: wire=1

* INPUT LOAD OF THE TRANSISTOR CELL
Cd0 d0 vss {0.24f*cfactor}
Cd1 d1 vss {0.24f*cfactor}
Cd2 d2 vss {0.24f*cfactor}
Cd3 d3 vss {0.24f*cfactor}
Ce0 e0 vss {0.24f*cfactor}
Ce1 e1 vss {0.24f*cfactor}
Ce2 e2 vss {0.24f*cfactor}
Ce3 e3 vss {0.24f*cfactor}
Cf0 f0 vss {0.37f*cfactor}
Cf90 f90 vss {0.12f*cfactor}
Cf180 f180 vss {0.72f*cfactor}
Cf270 f270 vss {0.24f*cfactor}
Csel0 sel0 vss {0.48f*cfactor}
Csel1 sel1 vss {0.48f*cfactor}
Crst rst vss {0.30f*cfactor}

* CAPTURE SELECTS
Xdmux0 d0 d3 d2 d1 sel0 sel1 dstream0 vdd vss rx_deser_model_mux wire={wire}
Xdmux1 d1 d0 d3 d2 sel0 sel1 dstream1 vdd vss rx_deser_model_mux wire={wire}
Xdmux2 d2 d1 d0 d3 sel0 sel1 dstream2 vdd vss rx_deser_model_mux wire={wire}
Xdmux3 d3 d2 d1 d0 sel0 sel1 dstream3 vdd vss rx_deser_model_mux wire={wire}
Xemux0 e0 e3 e2 e1 sel0 sel1 estream0 vdd vss rx_deser_model_mux wire={wire}
Xemux1 e1 e0 e3 e2 sel0 sel1 estream1 vdd vss rx_deser_model_mux wire={wire}
Xemux2 e2 e1 e0 e3 sel0 sel1 estream2 vdd vss rx_deser_model_mux wire={wire}
Xemux3 e3 e2 e1 e0 sel0 sel1 estream3 vdd vss rx_deser_model_mux wire={wire}

* DATA CAPTURE, WORD ON F180 AND OUTPUTS ON CK2
Xdcap0 dstream0 f0 dcap0 vdd vss rx_deser_model_flop wire={wire}
Xdcap1 dstream1 f90 dcap1 vdd vss rx_deser_model_flop wire={wire}
Xdcap2 dstream2 f180 dcap2 vdd vss rx_deser_model_flop wire={wire}
Xdcap3 dstream3 f270 dcap3 vdd vss rx_deser_model_flop wire={wire}
Xdlate1 dcap1 f270 dlate1 vdd vss rx_deser_model_flop wire={wire}
Xdword0 dlate1 f180 dword0 vdd vss rx_deser_model_flop wire={wire}
Xdword1 dcap2 f180 dword1 vdd vss rx_deser_model_flop wire={wire}
Xdword2 dcap3 f180 dword2 vdd vss rx_deser_model_flop wire={wire}
Xdword3 dcap0 f180 dword3 vdd vss rx_deser_model_flop wire={wire}
Xdprev0 dword0 f180 dprev0 vdd vss rx_deser_model_flop wire={wire}
Xdprev1 dword1 f180 dprev1 vdd vss rx_deser_model_flop wire={wire}
Xdprev2 dword2 f180 dprev2 vdd vss rx_deser_model_flop wire={wire}
Xdprev3 dword3 f180 dprev3 vdd vss rx_deser_model_flop wire={wire}
Xdout0 dprev0 ck2 q0 vdd vss rx_deser_model_flop wire={wire}
Xdout1 dprev1 ck2 q1 vdd vss rx_deser_model_flop wire={wire}
Xdout2 dprev2 ck2 q2 vdd vss rx_deser_model_flop wire={wire}
Xdout3 dprev3 ck2 q3 vdd vss rx_deser_model_flop wire={wire}
Xdout4 dword0 ck2 q4 vdd vss rx_deser_model_flop wire={wire}
Xdout5 dword1 ck2 q5 vdd vss rx_deser_model_flop wire={wire}
Xdout6 dword2 ck2 q6 vdd vss rx_deser_model_flop wire={wire}
Xdout7 dword3 ck2 q7 vdd vss rx_deser_model_flop wire={wire}

* EDGE CAPTURE, WORD ON F180 AND OUTPUTS ON CK2
Xecap0 estream0 f0 ecap0 vdd vss rx_deser_model_flop wire={wire}
Xecap1 estream1 f90 ecap1 vdd vss rx_deser_model_flop wire={wire}
Xecap2 estream2 f180 ecap2 vdd vss rx_deser_model_flop wire={wire}
Xecap3 estream3 f270 ecap3 vdd vss rx_deser_model_flop wire={wire}
Xelate1 ecap1 f270 elate1 vdd vss rx_deser_model_flop wire={wire}
Xeword0 elate1 f180 eword0 vdd vss rx_deser_model_flop wire={wire}
Xeword1 ecap2 f180 eword1 vdd vss rx_deser_model_flop wire={wire}
Xeword2 ecap3 f180 eword2 vdd vss rx_deser_model_flop wire={wire}
Xeword3 ecap0 f180 eword3 vdd vss rx_deser_model_flop wire={wire}
Xeprev0 eword0 f180 eprev0 vdd vss rx_deser_model_flop wire={wire}
Xeprev1 eword1 f180 eprev1 vdd vss rx_deser_model_flop wire={wire}
Xeprev2 eword2 f180 eprev2 vdd vss rx_deser_model_flop wire={wire}
Xeprev3 eword3 f180 eprev3 vdd vss rx_deser_model_flop wire={wire}
Xeout0 eprev0 ck2 q8 vdd vss rx_deser_model_flop wire={wire}
Xeout1 eprev1 ck2 q9 vdd vss rx_deser_model_flop wire={wire}
Xeout2 eprev2 ck2 q10 vdd vss rx_deser_model_flop wire={wire}
Xeout3 eprev3 ck2 q11 vdd vss rx_deser_model_flop wire={wire}
Xeout4 eword0 ck2 q12 vdd vss rx_deser_model_flop wire={wire}
Xeout5 eword1 ck2 q13 vdd vss rx_deser_model_flop wire={wire}
Xeout6 eword2 ck2 q14 vdd vss rx_deser_model_flop wire={wire}
Xeout7 eword3 ck2 q15 vdd vss rx_deser_model_flop wire={wire}

* DIVIDERS
* As in the transistor cell, the /2 reset waits for ck1 low.
Brst2 rst2x vss V = v(vdd,vss) * (0.5 + 0.5*tanh((v(rst,vss) - 0.5*v(vdd,vss))/0.02)) * (0.5 - 0.5*tanh((v(ck1,vss) - 0.5*v(vdd,vss))/0.02))
Rrst2 rst2x rst2 {5k*rfactor}
Crst2 rst2 vss {1f*cfactor}
Xdivide2 f0 rst2 ck2 ck2b vdd vss clkdiv wire={wire}
Xdivide4 ck2 rst ck1 ck1b vdd vss clkdiv wire={wire}
.ends rx_deser
