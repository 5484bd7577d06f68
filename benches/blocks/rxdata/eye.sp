rx_amp eye with PRBS7 through the channel, loaded by eight slicers
.include benches/common/tt.spice
.include benches/channel/channel.sp
.include cells/rx_amp.sp
.include cells/rx_bias.sp
.include cells/slicer.sp

* benches/blocks/rxdata/rxdata writes the PRBS sources (Vdata, Vneighbour1, Vneighbour2) here, 176 bits from 0.2 ns.
.include sources.inc

.param period=250p
.param ui=62.5p

* SUPPLIES
* Each block has its own source so that its current is measured alone.
Vamp vamp 0 {vdd}
Vbias vbias 0 {vdd}
Vslicer vslicer 0 {vdd}
Vbench vbench 0 {vdd}

* TRANSMITTER AND CHANNEL
* The sources swing rail to rail with 15 ps edges behind the 45 ohm of the driver.
Rdata data tx_dq 45
Rneighbour1 neighbour1 tx_n1 45
Rneighbour2 neighbour2 tx_n2 45
Xchannel tx_dq pad tx_n1 rx_n1 tx_n2 rx_n2 channel_data

* REFERENCE
Xbias vref nbias vbias 0 rx_bias

* AMPLIFIER
Rcal cal 0 1k
Ren vbench en 1k
Xamp pad vref cal en outp outn vamp 0 rx_amp

* SLICER CLOCKS
* Data slicer k on d(90k), edge slicer k half a UI earlier, each through a two-inverter buffer.
.subckt bench_clock_buffer in out vdd
Rin in pre 100
Nan mid pre 0 0 nmos_lvt l=21n nfin=4 aseo=4.76e-15 adeo=4.76e-15 pseo=5.68e-07 pdeo=5.68e-07
Nap mid pre vdd vdd pmos_lvt l=21n nfin=6 aseo=7.14e-15 adeo=7.14e-15 pseo=8.52e-07 pdeo=8.52e-07
Nbn out mid 0 0 nmos_lvt l=21n nfin=8 aseo=9.52e-15 adeo=9.52e-15 pseo=1.136e-06 pdeo=1.136e-06
Nbp out mid vdd vdd pmos_lvt l=21n nfin=12 aseo=1.428e-14 adeo=1.428e-14 pseo=1.704e-06 pdeo=1.704e-06
Cmid mid 0 {0.15f*cfactor}
Cout out 0 {0.15f*cfactor}
.ends
.param dphase=70p
Vd0 d0src 0 pulse(0 {vdd} {dphase+0*ui} 19p 19p {period/2-19p} {period})
Vd1 d1src 0 pulse(0 {vdd} {dphase+1*ui} 19p 19p {period/2-19p} {period})
Vd2 d2src 0 pulse(0 {vdd} {dphase+2*ui} 19p 19p {period/2-19p} {period})
Vd3 d3src 0 pulse(0 {vdd} {dphase+3*ui} 19p 19p {period/2-19p} {period})
Ve0 e0src 0 pulse(0 {vdd} {dphase+0*ui+ui/2} 19p 19p {period/2-19p} {period})
Ve1 e1src 0 pulse(0 {vdd} {dphase+1*ui+ui/2} 19p 19p {period/2-19p} {period})
Ve2 e2src 0 pulse(0 {vdd} {dphase+2*ui+ui/2} 19p 19p {period/2-19p} {period})
Ve3 e3src 0 pulse(0 {vdd} {dphase+3*ui+ui/2} 19p 19p {period/2-19p} {period})
Xbufd0 d0src d0 vbench bench_clock_buffer
Xbufd1 d1src d1 vbench bench_clock_buffer
Xbufd2 d2src d2 vbench bench_clock_buffer
Xbufd3 d3src d3 vbench bench_clock_buffer
Xbufe0 e0src e0 vbench bench_clock_buffer
Xbufe1 e1src e1 vbench bench_clock_buffer
Xbufe2 e2src e2 vbench bench_clock_buffer
Xbufe3 e3src e3 vbench bench_clock_buffer

* SLICERS AT ZERO TRIM
Rtrimlow trimlow 0 1k
Rtrimhigh vbench trimhigh 1k
Xslicerd0 outp outn d0 trimlow trimlow trimlow trimlow trimhigh qd0 qbd0 vslicer 0 slicer
Xslicerd1 outp outn d1 trimlow trimlow trimlow trimlow trimhigh qd1 qbd1 vslicer 0 slicer
Xslicerd2 outp outn d2 trimlow trimlow trimlow trimlow trimhigh qd2 qbd2 vslicer 0 slicer
Xslicerd3 outp outn d3 trimlow trimlow trimlow trimlow trimhigh qd3 qbd3 vslicer 0 slicer
Xslicere0 outp outn e0 trimlow trimlow trimlow trimlow trimhigh qe0 qbe0 vslicer 0 slicer
Xslicere1 outp outn e1 trimlow trimlow trimlow trimlow trimhigh qe1 qbe1 vslicer 0 slicer
Xslicere2 outp outn e2 trimlow trimlow trimlow trimlow trimhigh qe2 qbe2 vslicer 0 slicer
Xslicere3 outp outn e3 trimlow trimlow trimlow trimlow trimhigh qe3 qbe3 vslicer 0 slicer

* SLICER LOADS
* Two-fin inverters stand in for the rx_deser capture latches.
.subckt bench_latch_load in vdd
Nn out in 0 0 nmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Np out in vdd vdd pmos_lvt l=21n nfin=2 aseo=2.38e-15 adeo=2.38e-15 pseo=2.84e-07 pdeo=2.84e-07
Cout out 0 {0.15f*cfactor}
.ends
Xloadqd0 qd0 vbench bench_latch_load
Xloadqbd0 qbd0 vbench bench_latch_load
Xloadqd1 qd1 vbench bench_latch_load
Xloadqbd1 qbd1 vbench bench_latch_load
Xloadqd2 qd2 vbench bench_latch_load
Xloadqbd2 qbd2 vbench bench_latch_load
Xloadqd3 qd3 vbench bench_latch_load
Xloadqbd3 qbd3 vbench bench_latch_load
Xloadqe0 qe0 vbench bench_latch_load
Xloadqbe0 qbe0 vbench bench_latch_load
Xloadqe1 qe1 vbench bench_latch_load
Xloadqbe1 qbe1 vbench bench_latch_load
Xloadqe2 qe2 vbench bench_latch_load
Xloadqbe2 qbe2 vbench bench_latch_load
Xloadqe3 qe3 vbench bench_latch_load
Xloadqbe3 qbe3 vbench bench_latch_load

* Source stepping alone for the operating point: Newton and gmin stepping hit a singular matrix
* on the slicer's trim varactors, whose drain and source are one net.
.options method=gear noopiter gminsteps=0
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5p 11.2n 0 0.5p
wrdata eye.txt v(pad) v(vref) v(outp) v(outn) i(vamp) i(vbias) i(vslicer) v(d0) v(qd0)
.endc
.end
