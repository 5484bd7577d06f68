# phases: CPU of the phase table run

`benches/tables/phases` makes phases.table from one stepped transistor run of the clock path. Stepping all four pi cells through 64 codes at 0.5 ns a code (34 ns) took 4109 CPU-s at tt in the lane bench (zp = zn = 7, loaded machine). It runs seven times in CI, so we cut the run down.

## The run now

- The four pi cells sit a quadrant apart and step together through 16 codes.
- Each step is 425 ps: a 175 ps settle and one 250 ps period.
- The first step still starts at 2.0 ns, after the RX divider's release and start.
- rx_deser is replaced by the devices of it that hang on f0..f270.

| Cell | Codes over the 16 steps | c2c outputs |
|---|---|---|
| pi_di | 0..15 | d0, d180 |
| pi_dq | 16..31 | d90, d270 |
| pi_ei | 32..47 | e0, e180 |
| pi_eq | 48..63 | e90, e270 |

## Why 16 steps fill 64 codes

The data and edge interpolators are identical cells with identical loads: each c2c output drives one slicer clock input, and the cells share i, ib, q, qb and nbias. So a cell's phase at a code does not depend on which cell it is.

- The I phase of code c (d0, e0) is cell int(c/16) at step c mod 16, c2c out.
- The Q phase of code c (d90, e90) is the I phase of code c+16: the next cell (mod 4) at the same step.
- d180, d270, e180, e270 are the c2c outb rises of the same cells, measured, not taken as d0 + 125 ps: the c2c duty moves them by up to 0.17 ps.
- e columns equal the d columns.
- f0 is measured at each step.

The old 64-step table at tt backs this up: d90 at code c and d0 at code c+16 differ by 0.115 ps at most (taken 8 ns apart in the run), and e0 equals d0 at every code.

## Settle

We measured the settle in the old run: for each clock rise in the first half of a code's 0.5 ns window, its phase against the same clock's rise one period later, by the rise's time after the code lines moved (d columns, 64 codes, tt):

| Rise after the code change | Largest error | Mean error |
|---|---|---|
| 0-40 ps | 4.65 ps | 2.4 ps |
| 40-60 ps | 7.40 ps | 7.4 ps |
| 60-100 ps | 1.59 ps | 0.4 ps |
| 100-120 ps | 0.78 ps | 0.74 ps |
| 120-180 ps | 0.20 ps | 0.1 ps |
| 180-240 ps | 0.05 ps | 0.02 ps |

The error at 120-180 ps is a tail of about 1% of the code step, at the codes with the large steps (codes 4-7 of each quadrant). We take a 175 ps settle, so the measured rise is within about 0.2 ps of its settled place at tt. A step must then hold one period more, 425 ps.

The duty rule changes with it: the high pulse of the measured rise if it ends inside the step, else one period less the low pulse that ends at that rise. Both lie after the settle. The old rule began a quarter window (125 ps) after the code change, inside the settle.

swing.awk reads the second half of a window, which in a 425 ps step would be shorter than a period. The table maker moves each step's settled 250 ps onto the second half of a 500 ps window before swing.awk reads it.

## Loads

| Block | Devices, old run | Devices, now |
|---|---|---|
| rx_deser | 926 | 20 clock-input devices and one clkdiv |
| pi | 624 | 624 |
| tx_mux4 | 528 | 528 |
| slicer | 472 | 472 |
| c2c | 248 | 248 |
| tx_driver | 180 | 180 |
| div2 | 156 | 156 |
| other | 56 | 88 |
| total | 3190 | 2316 |

rx_deser is the only block trimmed. On f0..f270 it has its five rx_deser_clock stages (fins 1, 1, 2, 3, 3) and the clkdiv on f0; its flops hang behind those stages. The run keeps exactly these, held in reset as before. The slicer clock inputs stay loaded by whole slicer cells.

## Time step

The old run took 21067 time points over 34 ns and the new one 5452 over 8.8 ns, 1.6 ps a point on average against the 2 ps step limit. The step limit sets the point count over the steps, so CPU goes about with simulated time.

A 5 ps step limit failed: timestep too small at 0.585 ns on node tie_high, after 208 CPU-s for 201 points (scratch run, cells of the lane run at tt). It spent about 1 CPU-s a point before it failed, against 0.21 s a point over the start of the 2 ps run (below). In the old run d0 toggles every 48 ps before the forwarded clock arrives (up to about 0.8 ns), which keeps the start's steps short. We keep 2 ps.

Where the CPU goes at tt (current cells): the same deck stopped at 2.0 ns took 253.7 CPU-s for 1234 points (0.21 s a point), so the 16 steps take about 695 CPU-s for 4254 points (0.16 s a point, 1.6 ps a point). The steps alone are about twice the goal; only a looser step limit over the steps, or fewer devices a point, would reach it.

No nodeset: the start is the TX divider's start, the forwarded clock's arrival and the RX divider's release (1.0 ns) and synchroniser, none of which a nodeset shortens, and a nodeset would need a first run at each corner.

## Results

Transistors, zp = zn = 7 unless said; CPU is user plus system of the whole command (/usr/bin/time).

| Run | Cells | CPU | Points |
|---|---|---|---|
| old 64-step run, lane bench, tt | lane run of 05:47 | 4109 s | 21067 |
| new run, tt (scratch deck) | lane run of 05:47 | 1026 s | 5452 |
| new run, tt (`phasestable` bench) | current | 949 s | 5488 |
| new run, tt (`phasestable` bench, rerun after the fix) | current | 854 s | 5488 |
| new run, ss (`interp` bench, zp = zn = 8) | current | 763 s | 5312 |
| new run, ff (`phasestable` bench) | current | 845 s | 5318 |

Against the old table with the same cells and header (tt):

| Table | Largest difference |
|---|---|
| phases.table, d and e columns | 0.155 ps |
| phases.table, f0 | 0.326 ps |
| duty.table, d and e columns | 0.184 ps |
| duty.table, f0 | 0.250 ps |
| swing.table | 0.012 V |

f0 in the old table moves 140.40-140.87 ps with the codes of the pi cells on div2; in the new run the four cells hold other code sets, so f0 repeats every 16 codes (140.72-140.81 ps).

The `phasestable` bench is a scratch command bench, `benches/tables/phases $SIGNOFF_DIR 7 7` with the model bench's cells. Its tt run stopped in windows.awk on a rounding slip in the settle check (425 - 175 ps came out a hair under one period); we fixed the check and ran the table maker's analysis on that run's data. At ss the interp bench gave inl_deg 9.753, nonmonotonic_steps 0 and pi_swing_v 0.3025 from the new tables, then stopped in its own duty step, which misreads the table header (reported to the interp owner).

From the new tables (transistors, current cells):

| Corner | Smallest pi swing | Largest duty error | Non-monotonic steps |
|---|---|---|---|
| tt | 0.389 V | 0.656 ps | 0 |
| ss | 0.3025 V | 0.697 ps | 0 |
| ff | 0.439 V | 0.974 ps | 0 |

The new run is 4x cheaper but misses the 6 CPU-minute goal by a factor of 2.1-2.6.

## Left to do

- A step limit above 2 ps over the steps only (the start needs 2 ps or less), checked against this table at tt, ss and ff.
- Start the steps earlier than 2.0 ns if the RX divider's release can move earlier; the start is 27% of the CPU.
