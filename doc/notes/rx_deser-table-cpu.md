# rx_deser table maker: CPU

`benches/tables/deser` measures deser.figures on rx_deser (transistors) in six decks: the read hold and the read setup (one bisection each, the write delay from both), the tap delays, read start and ck2, the retiming window and launch setup (nine bisections in one run), and the slicer clock to q. Each deck now holds only the part of the cell its measured paths and their loads need, solves its matrix with KLU, and the setup's bracket comes from the hold runs' write delay. The maker costs 128 to 141 CPU-s a corner, against 544, 520 and 492 before this cut and 595, 572 and 597 s of analysis time in the clean-clone CI of 8784aac.

## Where the CPU went (CI's clean-clone run of 8784aac, analysis time)

| Deck | tt | ss | ff | What it ran |
|---|---|---|---|---|
| read | 370 s | 348 s | 340 s | 6 steps of 252 ps, two whole cells (1876 transistors each) |
| window | 85 s | 80 s | 112 s | 6 steps of 242 ps, one whole cell |
| tap | 92 s | 91 s | 72 s | 450 ps at 1 ps steps and 1400 ps at up to 5 ps, one whole cell |
| delay | 13 s | 18 s | 36 s | 160 ps, two slicers and a whole cell as their load |
| three operating points | 36 s | 47 s | 36 s | source stepping, 2 ps each |

## Changes

- **Partial cells.** `benches/deser/partial.py` writes a copy of the netlist with the listed rx_deser elements left out, and the wire capacitors on nets nothing else touches with them; every other subcircuit stays as it is, and a pattern that matches nothing fails the maker. Each deck keeps every flop, clock pair and gate that a measured node, a measured flop's clock or the measured clock and data ports drive, whole, so the measured paths see the cell's own loads; what goes is the part that only hangs behind them.

| Deck | Left out | Transistors kept |
|---|---|---|
| read | the output flops on ck2 (held low) and their clock pairs; entries 1 and 2, whose mux gates stay off | 1324 of 1876 |
| window | the read side: mux, read flops, read start and pointer, late clock pairs, output flops, dividers | 844 |
| tap | the data path: input inverters, retiming flops, write pointer and enables, entries, mux, read flops, outputs | 386 |
| delay | all but the two input inverters the slicers drive, the flops those drive and their clock pairs | 44 |

- **KLU** in every deck (`.options klu`). One window step at tt took 8.7 CPU-s against 12.3 s with Sparse, run side by side, with every crossing and level the same to six digits.
- **One cell a bisection, hold first.** The read deck's two cells become two one-cell decks from one operating point. The hold runs first over -46..-30 ps of dclk offset in 5 steps (it lay at -36.7, -39.7, -39.7 and -41.2 ps at tt, ss, ff and at ss with the passives at 0.8). Across those four the setup lead was 0.5946 to 0.5967 times the write delay, so the setup runs 3 steps over 4 ps about 0.5958 times the hold runs' write delay, less their lead-to-offset shift. Both brackets end on the wide brackets' 0.5 ps steps on whole and half picoseconds, so a step lands where the old maker's did. A case that leaves its bracket runs again over the old wide one (-54..-22 and -36..-4 ps, 6 steps) and says so on stderr. Eight one-cell runs replace twelve.
- **Earlier sources.** The read decks' clocks rise 40 ps earlier (read source at 60 ps, check at 210 ps, runs of 212 ps) and the tap deck's first f0 edge comes at 60 ps; the operating point already holds every flop, so nothing waits for it.

## Results

CPU is user plus system time of `signoff sim build/deser-cost/maker.toml deser_table --corner C --out build/deser-cost/C3`, a scratch configuration that includes signoff/acaphi.toml and adds `benches/tables/deser $SIGNOFF_DIR` with cells rx_deser, clkdiv and slicer (transistors), one corner a run, two runs side by side on a machine at a load of 7 to 9.

| | tt | ss | ff |
|---|---|---|---|
| CPU-s, this maker | 128 | 132 | 141 |
| CPU-s, the maker before it (first cut below) | 544 | 520 | 492 |
| read: operating point, hold, setup (analysis s) | 5, 52, 37 | 5, 56, 36 | 7, 61, 38 |
| tap: operating point, runs | 1, 10 | 1, 13 | 2, 15 |
| window: operating point, steps | 2, 27 | 2, 25 | 2, 38 |
| delay | 0.8 | 0.8 | 1.5 |

The figures, CI's clean-clone run of 8784aac (the model bench's tables, the committed maker) against this maker:

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| retime_setup_ps | 7.24 | 7.24 | 11.24 | 11.24 | 4.74 | 4.74 |
| retime_hold_ps | 2.71 | 2.71 | 5.22 | 5.22 | 3.71 | 3.71 |
| tap_delay_ps | 46.03 | 46.03 | 68.34 | 68.34 | 32.70 | 32.71 |
| launch_setup_ps | 0.21 | 0.23 | -3.29 | -3.27 | -2.69 | -2.65 |
| write_delay_ps | 56.58 | 56.46 | 80.03 | 79.95 | 42.58 | 42.54 |
| read_setup_ps | -33.76 | -33.74 | -47.72 | -47.23 | -25.32 | -25.32 |
| read_hold_ps | 47.42 | 47.47 | 73.37 | 73.43 | 36.51 | 36.56 |
| read_start_cycles | 4 | 4 | 4 | 4 | 4 | 4 |
| deser_clock_ps | 34.30 | 34.32 | 46.07 | 46.10 | 27.16 | 27.18 |
| slicer_q_delay_ps | 28.98 | 28.98 | 37.40 | 37.40 | 23.73 | 23.73 |
| slicer_q_rise_ps | 23.38 | 23.38 | 29.71 | 29.71 | 19.38 | 19.38 |
| slicer_q_fall_ps | 28.98 | 28.98 | 37.40 | 37.40 | 23.73 | 23.73 |

Every figure is within 0.12 ps of the committed maker's but read_setup_ps at ss, 0.49 ps shorter: one 0.5 ps step, where a step 0.01 ps from the threshold decided the other way. write_delay_ps, the latest write of the runs, comes from eight runs at other offsets than the twelve before and is up to 0.12 ps shorter. The setup bracket and the read figures have since moved from awk into `benches/deser/read_figures.py`; on these runs' hold and setup figures it gives the same brackets and read.figures, and a rerun at tt with it (build/deser-cost/tt4) gave the same figures in 153 CPU-s, every deck 10 to 20 % slower than in the run above on the same shared machine. The run with entries 1 and 2 still in the read cell (CPU 156, 153 and 161 s) gave the same figures to 0.01 ps. At ss with the passives at 0.8, the wrap bench's own table (`signoff sim -j 1 signoff/acaphi.toml deser_wrap --corner ss --out build/s18/wrap`, 141 s of analysis time) gave every figure within 0.04 ps of the same bench's table in the clean-clone CI of 8784aac (launch_setup_ps -5.88 against -5.89, write_delay_ps 68.69 against 68.73), and the same 15 centring codes.

## Attempts not kept

- The window cell without entries 1 and 2 as well (588 transistors): 20.3 against 27.4 CPU-s at tt, but the launch instant moved from 0.228 to -0.294 ps, a whole step; the entries' gated clock pairs load dclk, whose crossing is the instant's reference. The entries stay.
- A sliding data edge, one window position a cycle: 64 cycles of 250 ps for 32 ps at 0.5 ps, against six 242 ps bisection runs.
- A hold bracket from the write delay: the hold was 0.84 to 0.93 times it across the four settings, too loose to save a step; its offset is steadier.

## Left

- The read decks are two thirds of the CPU: eight runs of 212 ps on 1324 transistors.
- The 0.5958 ratio is a fit to four settings. A cell change that moves the setup out of its 4 ps falls back to the wide bracket, six runs more.

## The first cut (d196445)

The maker measured the same figures on the whole cell in four decks: the write delay and read setup and hold (two cells, one bisection each), the tap delays, read start and ck2, the retiming window and launch setup, and the slicer clock to q. In CI's run of d196445 it cost 863, 906 and 892 CPU-s at tt, ss and ff.

### Where the CPU went (CI's run of d196445, analysis time)

| Deck | tt | ss | ff | What it ran |
|---|---|---|---|---|
| read | 605 s | 619 s | 636 s | 7 steps of 402 ps, two cells, each step's operating point by source stepping |
| window | 133 s | 148 s | 130 s | 6 steps of 222 ps, one cell, the same |
| tap | 108 s | 119 s | 148 s | one run of 1500 ps |
| delay | 12 s | 19 s | 26 s | one run of 160 ps, two slicers and rx_deser |

A step costs about 2.6 Newton iterations a time point and a point a picosecond, most of it in loading the BSIM-CMG devices, so the CPU follows the cells and picoseconds simulated. In one read step at tt the operating point took 52 s and the 402 ps transient 60 s: source stepping on the two cells cost about 220 ms an iteration against 58 ms in the transient.

### Changes

- One operating point a deck. Source stepping solves it once, in a 2 ps run with the same .ic, and `wrnodev` writes it; `benches/tables/deser_nodeset` turns it into .nodeset lines, and each bisection step, with the same .ic, converges from them by Newton's method in 4 iterations. The read deck's two cells start alike, so source stepping solves cell a alone (16 s against 51 s for both at tt) and deser_nodeset copies its nodes to cell b. A window step at tt gave the old deck's launch lead to 0.1 fs (-9.9353 ps).
- `bypass=1` in every deck, so a device whose voltages have not moved is not evaluated again. One window step at tt took 18.4 CPU-s against 21.8 s without it, run side by side, with every crossing the same to seven digits.
- Steps of up to 2 ps in the window's runs (`.tran 1p T 0 2p`; with `.tran 1p T` the decks' `.options maxstep=2p` left them at 1 ps steps, 262 time points in a 222 ps window step against 159 with the limit in the .tran line). A window step took 469 iterations against 714, its flops' crossings within 0.05 ps of the 1 ps run's. The read deck keeps 1 ps steps: at 2 ps it took 239 s against 336 s at tt, but its setup came out 0.54 ps shorter at tt and read_setup_ps 0.79 ps off the old maker's at ff. The tap deck's first run also stays at 1 ps.
- Narrower brackets with a 0.5 ps last step: the window's leads over -16..16 ps (6 steps; -16..48 ps and 1 ps before), the read deck's dclk offsets over -36..-4 ps for setup and -54..-22 ps for hold (6 steps; -128..0 ps and 1 ps before). At tt, ss and ff every window instant lay within -6..12 ps and every read threshold 8 ps or more inside its bracket. The launch case's f0 edge used to lead the data clock by a fixed 40 ps, so at ss (a tap delay of 75 ps) its instant lay 33 ps into the offset and took the 64 ps bracket; the tap deck now runs first and the f0 edge leads by its tap delay at wphase 0. The finer step is there because a step's decision near an instant flips on a change of 0.01 ps in the deck, which moves a figure by a whole step (below).
- Shorter read runs: the read edges at 100 ps and the check 150 ps after them (252 ps against 402). All ra and rb levels of six read steps at tt were within 5 mV of a rail at the check.
- A flop between 40 and 60 % of vdd at a step's check fails the run, so an undecided step no longer passes for a decision. At ss some retiming flops still sit at 0.2 or 0.5 V at the window's check, in the old maker's runs too, so the band is no wider.
- The tap deck makes two runs from the same operating point: the first, at 1 ps steps, to ck2 after the second f0 edge (450 ps); the second counts f180 edges until the read pointer moves, with f0 and f90 rising once, f270 low and steps of up to 5 ps. Its start2 must rise within 5 ps of the first run's (0.26 ps at tt).

### Results

CPU is the user time of `signoff sim` on a scratch configuration under build/deser-cost/ that includes signoff/acaphi.toml and adds `benches/tables/deser $SIGNOFF_DIR` with cells rx_deser, clkdiv and slicer, one corner a run (transistors). The machine ran other ngspice jobs at a load of 6 to 8 on 8 cores, against CI's run beside its own benches, so the ratios are rough: the old maker's window deck, run here at tt beside the new maker's ff, took 160 s against CI's 133 s.

| | tt | ss | ff |
|---|---|---|---|
| CPU-s, old maker (CI's run of d196445) | 863 | 906 | 892 |
| CPU-s, new maker | 544 | 520 | 492 |
| read deck: operating point, steps (analysis s) | 17, 324 | 13, 294 | 18, 286 |
| tap deck | 8, 81 | 14, 81 | 15, 76 |
| window deck | 11, 80 | 14, 79 | 19, 56 |
| delay deck | 18 | 22 | 15 |

The figures, old maker (CI's run of d196445: the model bench at tt and ss, the lane bench at ff) against new:

| Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| retime_setup_ps | 7.49 | 7.24 | 11.49 | 11.24 | 4.49 | 4.74 |
| retime_hold_ps | 2.46 | 2.71 | 5.47 | 5.22 | 3.46 | 3.71 |
| tap_delay_ps | 50.48 | 50.48 | 75.05 | 75.05 | 36.00 | 36.00 |
| launch_setup_ps | 1.08 | 1.28 | -1.52 | -1.81 | -1.64 | -2.00 |
| write_delay_ps | 56.52 | 56.58 | 79.96 | 80.03 | 42.63 | 42.60 |
| read_setup_ps | -34.02 | -33.78 | -47.47 | -47.72 | -25.11 | -25.34 |
| read_hold_ps | 48.12 | 47.88 | 73.13 | 73.37 | 36.28 | 36.51 |
| read_start_cycles | 4 | 4 | 4 | 4 | 4 | 4 |
| deser_clock_ps | 34.30 | 34.30 | 46.07 | 46.07 | 27.16 | 27.16 |
| slicer_q_delay_ps | 28.98 | 28.98 | 37.40 | 37.40 | 23.73 | 23.73 |
| slicer_q_rise_ps | 23.38 | 23.38 | 29.71 | 29.71 | 19.38 | 19.38 |
| slicer_q_fall_ps | 28.98 | 28.98 | 37.40 | 37.40 | 23.73 | 23.73 |

The bisected figures move by a quarter of a picosecond, half the new last step, as the 1 ps steps' midpoints give way to the 0.5 ps steps'; the tap, clock and slicer figures are the same to 0.01 ps, and write_delay_ps, the latest write of the steps, moves with the steps run.

### Attempts not kept

- Each step from the saved voltages with uic, with no operating point: the device models' internal nodes, which wrnodev does not write, start at 0 V. An f0 edge 34 ps into the run reached the tap 0.2 ps later than from a solved operating point (launch lead -9.740 against -9.935 ps), and the tap delay at wphase 0 came out 0.22 ps low with its f0 edge 40 ps in. From .nodeset with Newton's method the same step reproduced the old deck.
- Steps of up to 5 ps: one window step took 311 iterations against 714 and its flops' crossings moved by up to 0.14 ps, but the read deck gave a write delay 0.5 ps later, a setup 1.3 ps longer and a hold 2.7 ps longer than at 1 ps (tt). Only the tap deck's counting run takes them.
- The read deck at steps of up to 2 ps, in a whole maker run at tt, ss and ff: 478, 484 and 515 CPU-s, every figure within 0.36 ps of the old maker's but read_setup_ps, 0.79 ps shorter at ff.
- The counting run at steps of up to 10 ps with all four clocks running stopped with a time step too small at node f0 (tt).
- The window's data clock at 80 ps with the check 60 ps after it (142 ps runs): at tt one probe of d2 was at 0.31 V at the check and took the word by 100 ps, so that instant moved by 0.5 ps. The check stays 100 ps after the edge, and the data clock is at 140 ps, so that the launch case's f0 edge comes 40 ps into the run or later at ss.
- A 1 ps last step on the old steps' whole picoseconds gives the old decisions only while the decks are identical: with the data clock 40 ps earlier or from saved voltages, the e0 and e1 steps at tt, 0.01 ps from their instants, flipped and retime_hold_ps moved from 2.46 to 3.46 ps.

### Left then

- The maker is about 1.6 to 1.8 times cheaper, not eight. Each bisection step is a whole-cell transient, and the read deck's twelve cell-steps of 252 ps and the window's six of 242 ps are set by the brackets, the 0.5 ps last step and the flops' settling. Fewer steps need narrower brackets: across the corners the read setup lead is 0.59 to 0.60 times the write delay and the hold 0.85 to 0.92 times it, so brackets from a first step's write delay could drop one or two steps a bisection, at the risk of a failed maker when the cell changes.
- The tap deck's counting run still simulates four f180 cycles for a count.
- `bypass=1` and a step limit in the .tran line may help other decks the same way: a deck with `.tran 1p` runs at 1 ps steps whatever its `.options maxstep` says.
