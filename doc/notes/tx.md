# Transmitter: tx_ser2, tx_mux4, tx_driver

The data path is four tx_ser2 (2:1, 2 GHz words to 4 Gb/s), one tx_mux4 (quarter-rate 4:1 with retiming and pre-driver) and one tx_driver (SST) onto the pad. Word bit b goes to tx_ser2[b mod 4], the even half for b < 4 and the odd half for b >= 4, and tx_ser2[k] feeds d`k` of the mux, so the eight bits leave in order. The forwarded clock is two more tx_mux4 and tx_driver with their inputs tied to 1010 and 0101.

| Block | Ports (then vdd vss) | Levels |
|---|---|---|
| tx_ser2 | d_even d_odd ck2 ck2b q | CMOS. q carries d_even while ck2 is low, then d_odd while it is high |
| tx_mux4 | d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb | CMOS. Slot k opens on the ck(90k) rise and carries dk. out is the data, outb its complement |
| tx_driver | inp inn pad zp0 zp1 zp2 zp3 zn0 zn1 zn2 zn3 | CMOS. pad high when inp high; inn is a 2-fin load. zp and zn are the pull-up and pull-down codes, a higher code a stronger leg |

## Design

### tx_ser2

- Both halves are sampled on the ck2 rise by master-slave flip-flops of clocked-inverter latches with clocked keepers. The odd half passes one more latch, open while ck2 is low, so it moves on the ck2 fall.
- A 2:1 mux of two clocked inverters selects even while ck2 is low and odd while it is high. Each mux input changes only while the other one is selected, so q moves only on a ck2 edge and never glitches on data.
- Every latch device is one fin (FO4 11 ps at ss, inv_lvt_ss), the mux two fins and the output inverter 2:2 fins into one tx_mux4 data input.

### tx_mux4

- The first rank takes all four inputs on the ck180 rise, 125 ps after the ck0 rise that starts the frame. tx_ser2 moves about 50 ps after a ck0 rise (clkdiv's delay plus its own), so this rank sits in the middle of its bit.
- d0 is used from the first rank. d1 passes a latch that is open while ck90 is low, d2 a flip-flop on ck0 and d3 one on ck90, so every dk is settled about 90 ps before its slot opens and moves again 60 ps or more after it closes (see tx-mux4-d1-setup.md for why d1 has a latch).
- Slot k is a 3-high clocked stack onto one shared node, open while ck(90k) and ck(90k-90) are both high, that is from the ck(90k) rise to the ck(90k+90) rise. Slot edges therefore come from clock edges only. The opening clock is the device next to the shared node, and the data device sits at the rail.
- The pre-driver gives outb through four inverters and out through three and a pass gate, with cross-coupled pairs at the second and third stages. Every driver slice switches on inp, so the last `out` stage is 72 and 60 fins into 1184 fins (73 fF, FO9) and the last `outb` stage 4 and 3 fins into the 2-fin load on inn.
- ck0 and ck180 carry the first rank, so ck90 and ck270 carry three dummy flip-flops and a dummy latch of the same cells, and the four phases see the same devices (see tx-clock-balance.md).

### tx_driver

- Sliced pull-up and pull-down legs: 22 fixed units and binary slices of 1, 2, 4 and 8 units on the codes. A pull-up unit is 32 slvt PMOS fins and 1090 Ω, a pull-down unit 16 slvt NMOS fins and 960 Ω, so the resistors carry most of each leg and 16 codes cover the three corners in steps under 5%.
- Each slice has its own gate: a NAND of inp and zpK for the pull-up, a NOR of inp and the inverted znK for the pull-down, sized with the slice.
- tx_zcal holds a quarter-scale replica, and the zcal logic sets the codes at power-up. The sizing arithmetic and the results at each corner are in tx-driver-impedance.md, the replica and its rule in zcal.md.

## Timing contract

| Event | Timing |
|---|---|
| tx_ser2 samples d_even and d_odd | on the ck2 rise. The sampling instant is 20.2 ps before the rise at tt and 30.5 ps before at ss (ser2_aperture, bisection to 1 ps), so data must be stable from about 40 ps before the rise (with 10 ps margin) until the rise |
| Bench and lane drive d_even and d_odd | changing 250 ps after each ck2 rise (on the ck2 fall), 15 ps edges through 1 kΩ, so each word has 250 ps of setup and hold |
| tx_ser2 q | the even half moves on the ck2 fall after the sampling rise, the odd half on the next ck2 rise, 10.4 ps on average and 12.5 ps at most at tt (13.8 and 17.6 ps at ss) after the ck2 edge |
| ck2 against ck0 | ck2 follows the ck0 rise by clkdiv's delay: 35.7 ps at tt and 47.5 ps at ss in clkdiv's own bench, with an ideal 12 ps clock through 100 Ω, so there q moves about 46 ps at tt and 61 ps at ss after a ck0 rise. In the lane's clocking ck0 comes from c2c and carries three tx_mux4, and the delay is longer: 59.1 ps at ss with ck2 carrying the four tx_ser2 and one BUFx2_ASAP7_75t_R |
| ck2 load | the four tx_ser2 and one clock-tree buffer input (BUFx2_ASAP7_75t_R) for tx_logic. Eight flip-flop clock inputs directly on ck2 make tx_mux4's first rank fail at ss (doc/blocks.md, Transmit clocking) |
| tx_mux4 first rank | all four dk on the ck180 rise. The margin at ss is small. With eight flip-flop clock inputs on ck2, ck0 to ck2 grew to 66.6 ps, and the first rank took a tx_ser2 output that fell 33-35 ps before the ck180 rise as a one, while outputs that rose 36 ps before it were taken correctly (TX at ss, transistors, a deck outside the benches). No setup time or reach of ck2 is stated for this rank |
| tx_mux4 second rank | d0 none, d1 latch closing on the ck90 rise, d2 on the ck0 rise, d3 on the ck90 rise |
| Slot k on the line | from the ck(90k) rise to the ck(90k+90) rise, plus the mux and driver delay. Word bit 0 leaves in the slot that opens on a ck0 rise |
| Latency | 549.3 ps at tt and 556.5 ps at ss from the ck2 rise that samples a word to the start of its bit 0 at the rx pad |

## Results

The `tx` bench (`signoff sim signoff/acaphi.toml tx --corner CORNER`, or `make tx CORNER=...`) runs the zcal tables, applies the zcal rule and measures the driver at the codes it picks: tx-driver-impedance.md. The `duty` bench measures the forwarded clock from the TX clock generation to the RX divider: duty.md.

The first version of this note had a PRBS7 run of 153 bits through the whole TX at tt and ss, error-free, with the first driver, from a runner that swapped corner headers with sed. That runner and its decks (benches/blocks/tx) were removed, and those figures and the energy table below were not measured again with the sliced driver. The timing contract above comes from the same runner at tt and ss, and still describes tx_ser2 and tx_mux4, whose data path did not change.

## Energy and supply current

Supply charge over 10 ns of PRBS7 (160 slots), each block on its own source, from the removed runner at tt and ss with the first driver (transistors). The sliced driver switches about twice the gate charge on inp, so the driver and clock replica rows are low for the present cells.

| Part | Budget at tt (pJ/bit) | tt (pJ/bit) | tt (µA) | ss (pJ/bit) |
|---|---|---|---|---|
| Four tx_ser2 | | 0.0006 | 12.7 | 0.0006 |
| tx_mux4 with pre-driver | | 0.0089 | 203.6 | 0.0074 |
| tx_driver with the data line | 0.10 (line) | 0.0754 | 1722.6 | 0.0576 |
| TX data | 0.25 | 0.0848 | 1939 | 0.0656 |
| One clock replica's tx_mux4 | about 0.075 | 0.0161 | | 0.0133 |
| One clock replica's tx_driver with its line | | 0.1296 | | 0.0893 |
| Both clock replicas | 0.15 plus lines 0.42 | 0.2914 | 6664.3 | 0.2052 |

The data line costs less than the 0.10 budget because PRBS7 toggles on about half its bits and the pad-to-pad capacitance of the channel model is 0.75 pF. The clock lines reach only about 0.03 V to 0.66 V at the rx pad at 8 GHz, so they take less than the 0.21 pJ/bit each of a full swing.

## Behavioural views

`cells/behavioural/tx_ser2.sp`, `tx_mux4.sp` and `tx_driver.sp` have the same subcircuits and ports, built from B-sources, R and C. Latches are gated current sources on 2 fF, slot windows are products of smooth clock levels, and threshold stages with poles set the delays. Their input loads were those of the first cells: 0.12 fF a data input, 0.87 fF on ck2 and ck2b, 2.4 fF a 4 GHz phase, 20 fF on inp and 37 fF on inn. The views draw no supply current. In tx_prbs at tt the views give 0 errors in 153 bits, a slot error of 0.04 ps, 544.1 ps of latency (549.3 ps for the cells) and 8.8 ps from ck2 to q (10.4 ps), run once by hand with the block-tx deck pointed at the views.

## Not done

- No PRBS run through the whole TX with the sliced driver. The lane is the only such run now.
- Energy of the sliced driver and the clock replicas was not measured.
- The behavioural tx_driver view still carries the first driver's input loads (20 fF on inp, 37 fF on inn); the cell now has about 73 fF on inp and 2 fins on inn.
- The tx bench's clocks are ideal sources through 20 Ω, not clkdiv and c2c. The duty bench runs the real TX clock generation.
- The wire loads were not doubled.
