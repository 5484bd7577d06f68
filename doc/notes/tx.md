# Transmitter: tx_ser2, tx_mux4, tx_driver

The data path is four tx_ser2 (2:1, 2 GHz words to 4 Gb/s), one tx_mux4 (quarter-rate 4:1 with retiming and pre-driver) and one tx_driver (SST) onto the pad. Word bit b goes to tx_ser2[b mod 4], the even half for b < 4 and the odd half for b >= 4, and tx_ser2[k] feeds d`k` of the mux, so the eight bits leave in order. The forwarded clock is two more tx_mux4 and tx_driver with their inputs tied to 1010 and 0101.

| Block | Ports (then vdd vss) | Levels |
|---|---|---|
| tx_ser2 | d_even d_odd ck2 ck2b q | CMOS. q carries d_even while ck2 is low, then d_odd while it is high |
| tx_mux4 | d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb | CMOS. Slot k opens on the ck(90k) rise and carries dk. out is the data, outb its complement |
| tx_driver | inp inn pad | CMOS in, complementary. pad high when inp high |

## Design

### tx_ser2

- Both halves are sampled on the ck2 rise by master-slave flip-flops of clocked-inverter latches with clocked keepers. The odd half passes one more latch, open while ck2 is low, so it moves on the ck2 fall.
- A 2:1 mux of two clocked inverters selects even while ck2 is low and odd while it is high. Each mux input changes only while the other one is selected, so q moves only on a ck2 edge and never glitches on data.
- Every latch device is one fin (FO4 11 ps at ss, inv_lvt_ss), the mux two fins and the output inverter 2:2 fins into one tx_mux4 data input.

### tx_mux4

- The first rank takes all four inputs on the ck180 rise, 125 ps after the ck0 rise that starts the frame. tx_ser2 moves about 50 ps after a ck0 rise (clkdiv's delay plus its own), so this rank sits in the middle of its bit.
- d0 is used from the first rank. d1 passes a latch that is open while ck90 is low, d2 a flip-flop on ck0 and d3 one on ck90, so every dk is settled about 90 ps before its slot opens and moves again 60 ps or more after it closes (see tx-mux4-d1-setup.md for why d1 has a latch).
- Slot k is a 3-high clocked stack onto one shared node, open while ck(90k) and ck(90k-90) are both high, that is from the ck(90k) rise to the ck(90k+90) rise. Slot edges therefore come from clock edges only. The opening clock is the device next to the shared node, and the data device sits at the rail.
- The pre-driver gives outb through four inverters and out through three and a pass gate, so both arrive together, with cross-coupled pairs at the second and third stages. The last stages drive 600 fins on inn (37 fF) and 320 fins on inp (20 fF) at FO4.5.
- ck0 and ck180 carry the first rank, so ck90 and ck270 get 0.87 fF each (14 gate fins) to keep the four c2c loads equal, 2.4 fF a phase (see tx-clock-balance.md).

### tx_driver

- Each leg has a main device on inn (PMOS 340 fins up, NMOS 260 down) and a helper of the other type on inp (NMOS 160 up, PMOS 160 down), then 18 Ω·rfactor to the pad. The helper is strong where the main device is weak, which flattens the leg's resistance over the swing. In a DC sweep at tt a leg of 400 PMOS fins and 20 Ω goes from 54 Ω to 39 Ω over the swing, a leg of 320 PMOS and 160 NMOS fins with 18 Ω from 53 Ω to 41 Ω.
- Sized for about 45 Ω while the pad crosses mid-rail, the point that sets the first step into the line (own DC sweep at tt, 7.5 kΩ a PMOS fin at 50 mV, 11.8 kΩ at 0.35 V).

## Timing contract

| Event | Timing |
|---|---|
| tx_ser2 samples d_even and d_odd | on the ck2 rise. The sampling instant is 20.2 ps before the rise at tt and 30.5 ps before at ss (ser2_aperture, bisection to 1 ps), so data must be stable from about 40 ps before the rise (with 10 ps margin) until the rise |
| Bench and lane drive d_even and d_odd | changing 250 ps after each ck2 rise (on the ck2 fall), 15 ps edges through 1 kΩ, so each word has 250 ps of setup and hold |
| tx_ser2 q | the even half moves on the ck2 fall after the sampling rise, the odd half on the next ck2 rise, 10.4 ps on average and 12.5 ps at most at tt (13.8 and 17.6 ps at ss) after the ck2 edge |
| ck2 against ck0 | ck2 follows the ck0 rise by clkdiv's delay (35.7 ps tt, 47.5 ps ss from its bench), so q moves about 46 ps at tt and 61 ps at ss after a ck0 rise |
| tx_mux4 first rank | all four dk on the ck180 rise. q must settle at least 30 ps before it at ss, so clkdiv's delay plus tx_ser2's ck2 to q may reach 95 ps. They reach 65 ps at ss |
| tx_mux4 second rank | d0 none, d1 latch closing on the ck90 rise, d2 on the ck0 rise, d3 on the ck90 rise |
| Slot k on the line | from the ck(90k) rise to the ck(90k+90) rise, plus the mux and driver delay. Word bit 0 leaves in the slot that opens on a ck0 rise |
| Latency | 549.3 ps at tt and 556.5 ps at ss from the ck2 rise that samples a word to the start of its bit 0 at the rx pad |

## Results

Bench: `make block-tx CORNER=tt` (and ss) runs four decks in `benches/blocks/tx/`. tx_prbs sends 20 PRBS7 words through the whole TX and the forwarded-clock replicas into the channel model (`channel_data` with quiet neighbours held low through 45 Ω, `channel_clock`), clocks from bench sources with 12 ps edges through 20 Ω and ck2 delayed by clkdiv's delay at the corner. tx_edge drives one mux4 and driver with 1100 into 50 Ω at vdd/2 with 150 fF. channel_step sends an ideal 45 Ω step with 10 ps edges into the same data line. ser2_aperture finds tx_ser2's sampling instant. All figures are from transistors, except channel_step, which has no transistors. `make block-tx-plot CORNER=tt` draws the rx pad eye from the last run (doc/plots/tx_eye_tt.png and tx_eye_ss.png, block-tx at tt and ss, transistors), and `make block-tx-test` checks the analysis on synthetic waveforms with known figures and bad input.

| Figure | Target | tt | ss |
|---|---|---|---|
| PRBS7 bits compared at the rx pad, errors | error-free | 153, 0 | 153, 0 |
| Word bit 0 in slot (0 opens on ck0) | 0 | 0 | 0 |
| Forwarded clock slots 0, 1, 2, 3 at the rx pad (ps) | 62.5 | 62.72, 62.28, 62.72, 62.28 | 62.90, 62.09, 62.91, 62.09 |
| Worst slot error (ps) | 1 | 0.22 | 0.41 |
| Duty error of one clock line (ps) | 1 | 0.22 | 0.41 |
| Duty error of the differential clock (ps) | 1 | 0.03 | 0.09 |
| Data crossings against clock crossings at the rx pad (ps) | | 1.77 | 3.86 |
| Spread of data crossings at the rx pad, PRBS7 (ps) | | 8.53 | 21.04 |
| rx pad at the slot centre, lowest one and highest zero (V) | | 0.630, 0.071 | 0.497, 0.159 |
| rx and tx pad swing (V) | full | 0.708, 0.701 | 0.667, 0.666 |
| Driver 10-90% into 50 Ω and 150 fF, rise and fall (ps) | 25 | 11.9, 11.8 | 15.0, 15.0 |
| Driver pull-up and pull-down resistance, pad at vdd/2 ± 0.18 V (Ω) | 45 at tt | 40.8, 40.0 | 57.4, 52.7 |
| rx pad 10-90%, worst PRBS7 edge, rise and fall (ps) | | 40.3, 39.8 | 451, 313 |
| rx pad 10-90% from an ideal 45 Ω step with 10 ps edges (ps) | | 40.1 | 40.1 |
| tx_ser2 output valid, worst single bit of 250 ps (ps) | 200 at ss | 241.0 | 236.0 |
| tx_ser2 sampling instant against the ck2 rise (ps) | | -20.2 | -30.5 |

The driver meets the 25 ps edge into the line's 50 Ω at both corners. At the rx pad every edge is slower than 25 ps even from an ideal source, because the channel's skin-effect tail takes the last 10% of the step (channel_step gives 40.1 ps at both corners). At tt the transistor TX adds 0.2 ps to that. At ss the driver's 57 Ω against the line's 50 Ω leaves the first arrival at the open end just under 90% of vdd, so the 90% point waits for the tail and the 10-90% figure reads 451 ps. The eye at the slot centre is still open by 338 mV at ss.

## Energy and supply current

Supply charge over 10 ns of PRBS7 (160 slots), each block on its own source (block-tx at tt and ss, transistors).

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

`cells/behavioural/tx_ser2.sp`, `tx_mux4.sp` and `tx_driver.sp` have the same subcircuits and ports, built from B-sources, R and C. Latches are gated current sources on 2 fF, slot windows are products of smooth clock levels, and threshold stages with poles set the delays. Their input loads are those of the cells: 0.12 fF a data input, 0.87 fF on ck2 and ck2b, 2.4 fF a 4 GHz phase, 20 fF on inp and 37 fF on inn. The views draw no supply current. In tx_prbs at tt the views give 0 errors in 153 bits, a slot error of 0.04 ps, 544.1 ps of latency (549.3 ps for the cells) and 8.8 ps from ck2 to q (10.4 ps), run once by hand with the block-tx deck pointed at the views.

## Not done

- ff was not run.
- tx_prbs takes about 13 CPU minutes at tt, far over the 5 minutes a corner for all block benches in the CPU budget of Acaphi architecture (Budgets). A shorter word count or a deck without the clock replicas would cut it.
- The driver's impedance at ss is 57 Ω up and 53 Ω down, above the line's 50 Ω. We did not add a corner trim.
- The bench clocks are ideal sources, not clkdiv and c2c. The neighbours of the data line are quiet.
- The wire loads were not doubled.
