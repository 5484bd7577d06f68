# Idle bench

benches/idle/idle runs the RX with its tails gated as the idle logic will leave it, reads each block's supply current, then enables the tails and times the return to full clock swing (review R3 of the design review). It is a command bench of signoff/acaphi.toml at ss.

## Deck

- The RX as the lane wires it: rx_bias, rx_amp on the data pad, rx_clkrx on the clock pads, div2, the four pi cells at static codes (data 8, edge 0, each Q cell 16 on), the six c2c cells, the eight slicers on the amplifier, and as loads rx_deser's clock-input devices on d0, d180 and f0 to f270, its three write gates on d0 and its f0 divider held in reset, as in the interp bench's clock path.
- Each block has its own supply source; pi and c2c have one a cell.
- Idle: en low, div2's rst high, the forwarded clock parked at vdd/2 ∓ 0.25 V through 50 Ω with the pads' 150 fF, the data pad parked low through 45 Ω. rx_bias stays on. The gated stages ahead of c2c leave its inputs at vdd, as in silicon.
- Tail enable at 100 ps (15 ps edge). Two runs follow it:

| Run | Deck | After the enable | Record, steps | Measures |
|---|---|---|---|---|
| clocked | the whole RX above | clock starts and div2 is released at the enable | 1.4 ns, at most 2 ps | idle currents (mean from 50 ps to the enable), the twelve c2c outputs |
| parked | the blocks on nbias: rx_bias, rx_clkrx, div2, pi, c2c | clock parked, div2 in reset, as at a wake | 8 ns, at most 10 ps | the CML levels of rx_clkrx and div2's i and q |

## Measures

- currents.awk: the mean of each supply current from 50 ps to the enable; pi and c2c print the largest of their cells (idle_current_pi_ua, idle_current_c2c_ua). idle_c2c_current_ua is the row's figure, the same value.
- swing.awk: the swing at time t is taken over the 250 ps before it, the largest |outp - outn| for a CML net (a level held by the reset counts) and max - min for a CMOS clock. The settled swing is the mean over the last 250 ps of the record. Full swing is reached at the first time after which the swing stays within 5% of the settled swing; the figure is that time less the enable. The record must be long enough that the mean swing a quarter of the record earlier is within 1% of the settled swing, or the bench fails.
- worst.awk: tail_enable_to_swing_div2_ps is the later of i and q, tail_enable_to_swing_c2c_ps the latest of the twelve c2c outputs, and tail_enable_to_swing_ps the later of the two.
- Tests: benches/idle/test_idle.sh (make idle-test) with known answers (a CMOS clock that starts at 400 ps reads 300 ps, a CML level that reaches its swing at 600 ps reads 500 ps, one low pulse later moves the figure to 1050 ps), the worst in both orders, and garbled, short, missing, flat, backwards and unsettled inputs, which fail.

## Results

`signoff sim signoff/acaphi.toml idle --corner C --out build/s18` on the cell with the mirror switch (doc/notes/c2c-idle-current.md), transistors. Only ss is a row; tt ran on the bench before its parked run lost rx_amp and the slicers and took 10 ps steps, and tt and ff before rx_deser's write gates and f0 divider joined the loads (the same idle state and enable otherwise).

| Figure | ss | tt | ff |
|---|---|---|---|
| idle_current_rx_bias_ua | 71.45 µA | 90.41 µA | 120.20 µA |
| idle_current_rx_amp_ua | 0.26 µA | 0.05 µA | 0.03 µA |
| idle_current_rx_clkrx_ua | 0.03 µA | 0.01 µA | 0.01 µA |
| idle_current_div2_ua | 0.37 µA | 0.22 µA | 0.22 µA |
| idle_current_pi_ua, largest cell | 0.26 µA | 0.11 µA | 0.10 µA |
| idle_current_c2c_ua, largest cell | 0.146 µA (30.1 µA on the cell before) | 0.043 µA | 0.037 µA |
| idle_current_slicer_ua, eight slicers | 2.97 µA | 0.86 µA | 0.54 µA |
| idle_current_rx_deser_ua, clock inputs only | 0.31 µA (with the write gates and divider) | 0.09 µA | 0.08 µA |
| tail_enable_to_swing_div2_ps (level held by the reset) | 3805 ps (0.314 V) | 2465 ps | 1560 ps |
| tail enable to swing at rx_clkrx | 3795 ps (0.332 V) | 2455 ps | 1555 ps |
| tail_enable_to_swing_c2c_ps | 228 ps | 210 ps | 199 ps |
| cpu_s_idle_bench | 104.6 CPU-s (109.6 with the write gates and divider) | 121.5 CPU-s | 155.0 CPU-s |

- The CML levels take 3.8 ns at ss because nbias dips when the tails' gates charge from it, and rx_bias's loop restores it with a time constant of about 3 ns (the levels at 4, 6 and 8 ns after the enable). The wake count must cover this; the link model is to take the figure. It is on today's rx_bias; a new replica moves it.
- The c2c outputs reach full swing 150-230 ps after the enable with the clock running from it, the divider's start on its second edge included.
- The slicers first read 357 µA: at the operating point each StrongARM and its SR latch sat at their balanced point, which a deck without noise never leaves, and conducted through both halves. The trims are varactors and do not unbalance them at DC, and a nodeset did not hold. A 20 µA, 10 ps kick into op and q at the start decides them, and the currents are read from 50 ps to the enable. A decided slicer draws 0.4 µA at ss.
- The parked run first stopped on a time step too small just after the enable: at ss with ngspice's own charge tolerance (so chgtol is 1e-16), and at ff with 20 ps steps (so 10 ps).
- The bench takes 105 CPU-s at ss against an aim of 60: the parked record must run about five time constants of the nbias recovery to pass its own settle check, and the clocked run is 0.9 ns of the whole RX. Leaving rx_amp, the slicers and rx_deser's clock inputs out of the parked run saved about 25 CPU-s.

## With the reworked clock path

On the merged cells (pi rounded by capacitance with its half bit, rx_bias's stacked replica with its faster loop, div2's resized latches) the clocked run of 0.9 ns failed its own settle check: e0's swing was still moving over the record's last quarter. We lengthened it to 1.4 ns; with rx_bias's loop now recovering in about 1 ns, the parked run was cut from 16 to 8 ns. `signoff sim -j 1 signoff/acaphi.toml idle --corner ss`, transistors, 126 CPU-s of the whole command:

| Figure at ss | Merged cells | Before (above) |
|---|---|---|
| idle_current_rx_bias_ua | 91.3 µA (its 16-fin amplifier) | 71.45 µA |
| idle_current_div2_ua | 2.03 µA | 0.37 µA |
| idle_c2c_current_ua | 0.146 µA | 0.146 µA |
| tail enable to swing at rx_clkrx, div2 i, div2 q | 1750, 1780, 1775 ps | 3795, 3805 ps |
| tail enable to swing at the c2c outputs | 175-431 ps | 150-230 ps |

The other idle currents are unchanged to the digits above.
