# phases: CPU of the phase table run

`benches/tables/phases` makes phases.table from one stepped transistor run of the clock path. Stepping all four pi cells through 64 codes at 0.5 ns a code (34 ns) took 4109 CPU-s at tt in the lane bench (zp = zn = 7, loaded machine). It runs eight times in CI (the model and lane benches at each corner, the interp bench and the rx_amp fault's model run at ss), so we cut the run down.

## The run now

- The four pi cells sit a quadrant apart and step together through 16 codes.
- Each step is 425 ps: a 175 ps settle and one 250 ps period.
- The first step still starts at 2.0 ns, after the RX divider's release and start.
- rx_deser is replaced by the devices of it that hang on f0..f270.
- The TX runs once, 2.0 ns, and the stepped run replays its forwarded clock at the RX pads (Split run, below).
- Both runs solve with KLU (KLU and a shorter forwarded run, below).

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

## Split run: the forwarded clock replayed

About 1150 of the run's 2526 devices are the TX (three tx_mux4 and tx_driver, 918; div2, c2c, clkdiv and bias), and they only make the forwarded clock. With the TX data held low, that clock is periodic at the RX pads once the TX has started: 250 ps, the TX ck0 period. So the maker now runs the TX once, short, and the stepped run replays its clock.

| Run | Devices | Simulated | What it keeps |
|---|---|---|---|
| forwarded clock (`forward.sp`) | TX, channel_clock, rx_bias, rx_clkrx | 2.5 ns | the pads' last 250 ps and the TX ck0 rise in it (`forward.record`) |
| stepped run (`codes.sp`) | the RX clock path as before, pads driven by the record | 8.8 ns | codes.data as before, and the RX divider's start |

- rx_clkrx is the pads' only load in the forwarded run; the cells behind it do not reach the pads.
- `period.awk` takes the run's last 250 ps on the 0.5 ps grid and checks it against the period before: every crossing (each pad at vdd/2, p - n at 0, the ck0 rise) within 0.05 ps and each pad within 2 mV at every point, or the maker stops.
- Each pad is replayed as a behavioural source of its Fourier series, 60 harmonics, in the forwarded run's time frame. A PWL source would set a breakpoint at every recorded point, and after each breakpoint ngspice restarts at first order with a step cut to a tenth (we did not run it). Harmonics above about 50 are near 2 µV, the floor of the record's own linear interpolation; the series gives every recorded point within 0.75-1.5 mV (the kinks between the solver's points) and the p - n crossings within 0.012 ps.
- windows.awk takes the TX ck0 rises every 250 ps from the recorded one.
- The RX divider's release (1.0 ns) and the steps (from 2.0 ns) keep their absolute times, so the release keeps its phase to the clock. The stepped run checks the divider's start with `benches/div2/start_edge.awk`: edge 2, three rises after the release. The deck with the TX had no such check.

### Bounds on the repeat

In a forwarded run of 4 ns at tt (scratch deck, cells of the runs below), the clock still moves slowly with the TX bias (rx_bias-enable-droop.md): the ck0 rise and the p - n crossings creep earlier together.

| Period ending at | Pads, period to period | ck0 rise, period to period | p - n crossing after the ck0 rise |
|---|---|---|---|
| 1.5 ns | 0.55 ps, 14.5 mV | 0.036 ps | 93.764 ps |
| 2.0 ns | 0.042 ps, 1.0 mV | 0.026 ps | 93.752 ps |
| 2.5 ns | 0.030 ps, 0.72 mV | 0.019 ps | 93.745 ps |
| 4.0 ns | 0.011 ps, 0.28 mV | 0.008 ps | 93.737 ps |

phases.table is taken against the ck0 rise, so what counts is the crossing after the ck0 rise. Where the pads move 0.05 ps a period (about 2.0 ns at tt), that crossing is within 0.015 ps of its place at 4 ns, a tenth of the 0.2 ps settle error the steps already allow. 2 mV is about twice the voltage change at 2.0 ns, so the crossings set when a run passes. The 2.5 ns run passes with 0.030, 0.015 and 0.032 ps at tt, ff and ss.

### The pads' load

In a copy of the tt forwarded run with the RX div2 (released at 1.0 ns) and the two fixed-phase c2c behind rx_clkrx, the p - n crossing after the ck0 rise moved by 0.004 ps (93.746 against 93.750 ps at 2.18 ns). The cells behind rx_clkrx do not load the pads to any extent that matters here.

### Results of the split run

Scratch configuration build/phasescpu/ that includes signoff/acaphi.toml, one command bench for the maker on main's benches (a copy) and one for the new maker, both `benches/tables/phases $SIGNOFF_DIR 7 7` with the model bench's cells; `signoff sim CONFIG BENCH --corner C`. Transistors. CPU is user plus system of the whole command (/usr/bin/time), on a machine running five to six other ngspice jobs.

| Corner | Old maker | New maker | Forwarded run, stepped run (wall s) |
|---|---|---|---|
| tt | 960 s | 505 s | 116, 386 |
| ff | 1045 s | 527 s | 103, 421 |
| ss | 826 s | 384 s | 87, 294 |
| tt, the committed maker again | | 352 s | 71, 278 |

The last row is the same decks as the first, run from the committed tree with two to three other ngspice jobs on the machine; its tables are the same to the last digit. So CPU on this shared machine moves by about 30% with the load, and the old and new figures above are compared within one session at about the same load.

Largest difference from the old maker's tables, same cells and driver codes, at any code and column:

| Corner | phases.table | swing.table | duty.table | phases.table, mean (new - old) |
|---|---|---|---|---|
| tt | 0.224 ps (d90, code 45) | 0.4 mV | 0.135 ps | +0.067 ps |
| ff | 0.187 ps (f0, code 12) | 0.6 mV | 0.163 ps (f0) | +0.095 ps |
| ss | 0.186 ps (d90, code 28) | 0.6 mV | 0.150 ps | +0.076 ps |

The RX divider started on edge 2, three ckp rises after its release, at every corner. The new maker halves the CPU at every corner (0.47 to 0.53 of the old). The new phases are later by 0.07 to 0.10 ps on average. The pads' load is not the cause (above); we did not find it. One difference left between the decks is that the old one hung the TX on the same enable, tie_high and tie_low nets (100 Ω each) as the RX; we did not test it.

### A crossing at the record's edge

The first interp bench at ff with the trained driver codes (zp = zn = 1, transistors, `signoff sim signoff/acaphi.toml interp --corner ff` on a work tree with the new pi cell) stopped in the record step: "p - n crosses 4 times in one period and 5 in the period before". The pads still drift earlier by a few hundredths of a ps a period, and one crossing lay within that drift of the edge between the two compared periods, so it fell into both ends of the period before and into neither end of the last. The clock did repeat within 0.02 ps.

Fix: the two compared periods now end at the row of the record's last half period where p, n, p - n and ck0 are farthest from their levels, and the Fourier check takes the data and the series round the record's period from the same row. The record itself, its start and its harmonics are unchanged. On that ff run the record is then taken, with 0.0173 ps between the periods. Case `boundary` of tests/cases/interp/forward.sh puts a crossing 0.005 ps after the record's start with the pads 0.02 ps earlier a period; the old step refused it and the new one passes it.

### Release two periods earlier: not kept

With the pads driven from the start, we first moved the release to 0.5 ns and the steps to 1.5 ns (whole periods, so the same phase to the clock): 8.3 ns and 498 CPU-s at tt. The RX divider started on edge 2 and phases.table agreed within 0.292 ps, but the pi swing was 6.5-6.9 mV lower at the first step and still 1 mV lower at step 7: nbias settles over about 3 ns after enable (rx_bias-enable-droop.md), and the steps came 0.5 ns earlier on it. That breaks the 2 mV agreement on swing.table, so the times stay.

## KLU and a shorter forwarded run

Both runs now solve with KLU, and the forwarded run stops at 2.0 ns instead of 2.5 ns. The steps, the settle, the start and the step limit are unchanged.

**Failure after the merge with the reworked clock path.** In the clean-clone CI of 2ff119b the forwarded record at ss did not repeat: its last two periods differed by 0.0726 ps (0.0537 ps with the passives at 0.8) against period.awk's 0.05 ps, behind pi rounded by capacitance and rx_bias's stacked replica, so the model, lane and interp benches stopped at ss. At 2.0 ns it had passed at ss by 0.039 ps on the cells before, too little room. Fix: the forwarded run is back at 2.5 ns (about 35 CPU-s more a make); the KLU solver stays.

### Where the CPU went

Profile of the maker before this change at tt (zp = zn = 7, transistors; the stepped run halted at 2.0 ns with `stop when`, machine at a load of 4 to 8):

| Part | Time points | CPU-s |
|---|---|---|
| forwarded run, 2.5 ns | 1525 | 111 |
| stepped run, start to 2.0 ns | 1021 | 85 |
| stepped run, the 16 steps (CI's 484 s less the above) | about 3480 | about 290 |

The stepped run's points lie 1.95 ps apart on average, in the start and in the steps alike: the 2 ps limit sets them, and the truncation error rarely does. The forwarded run's operating point (dynamic gmin stepping) took 11.6 CPU-s of its run; the stepped run's took 1.7 s.

### Trials

Each trial is one change, transistors at tt unless said: KLU, bypass and the forwarded run's length against the maker before this round, the step limits and reltol against the maker with KLU and the 2.0 ns forwarded run; all one ngspice at a time on copies of the decks under build/ or a scratch configuration that includes signoff/acaphi.toml. CPU-s on this machine moved with its load: the forwarded run took 67 and 78 CPU-s in two runs of the same deck, and 115 CPU-s with 2.6% fewer iterations under reltol=2e-3. Time points and iterations do not move with the load.

| Change | Run | Result | Kept |
|---|---|---|---|
| KLU | stepped run to 1.0 ns, with its operating point | 34.0 against 47.4 CPU-s; 515 points both, 1855 against 1857 iterations; crossings within 0.0004 ps | yes |
| KLU | forwarded run to 1.0 ns, with its operating point | 42.5 against 63.8 CPU-s | yes |
| KLU | whole stepped run (A/B below) | 348 against 366 CPU-s; 4503 points both, 18064 against 18074 iterations | yes |
| `bypass=1` | stepped run to 1.0 ns | 53.9 against 47.4 CPU-s, the same points and iterations | no |
| forwarded run to 2.0 ns | CI's forward.data of 8784aac cut at 2.0 ns | last two periods within 0.042 ps and 1.02 mV (tt), 0.039 ps and 0.77 mV (ss), 0.033 ps and 0.85 mV (ff); period.awk allows 0.05 ps and 2 mV | yes |
| forwarded run to 1.75 ns | the same, cut at 1.75 ns | ss: 2.33 mV and 0.100 ps between the periods, so period.awk stops | no |
| shorter settle | CI's crossings of 8784aac (below) | 0.42, 0.54 and 0.22 ps at tt, ss and ff for 160 ps | no |
| steps of at most 3 ps | whole maker, with KLU and 2.0 ns | 3050 points and 13532 iterations against 4503 and 18064; phases.table +0.31 ps on average, 0.416 ps at most; duty.table 0.305 ps | no |
| steps of at most 2.5 ps | the same | 3632 points, 15190 iterations; phases.table +0.148 ps on average, 0.273 ps at most (d90, code 12); duty.table 0.162 ps | no |
| `reltol=2e-3` | the same, 2 ps | 4503 points, 17781 iterations in the stepped run and 4441 against 4562 in the forwarded run; phases.table within 0.032 ps | no |
| source stepping for the forwarded run's operating point (`noopiter gminsteps=0`) | operating point alone | source stepping failed, then the transient operating point (timestep too small at tie_high) | no |

- KLU changes the solver only, so it cuts the operating points and the matrix solves, not the device evaluations that carry most of a time point (tables-cpu.md, Solver and time steps): over the whole stepped run it saved 5%, against 28% on the first 1.0 ns with the operating point. KLU failed two operating points of other decks in CI's run of 6a53d64 (tables-cpu.md); both runs here converged with it at tt, ss and ff (below).
- The step limit moves every phase one way, by about 0.06 ps × (h² − 4 ps²)/ps² against 2 ps steps for a limit h: +0.30 ps at 3 ps (+0.31 measured), +0.14 ps at 2.5 ps (+0.148). The same rule gives the 0.2 ps that 2 ps steps moved phases against 1 ps (Time step, above). 2.5 ps would save about 16% of the stepped run's iterations and take 0.27 of the 0.3 ps allowed at tt, so we kept 2 ps.
- `reltol=2e-3` took 1.6% of the iterations, within the noise of this machine's CPU.

### Settle

In CI's runs of 8784aac at tt, ss and ff (zp = zn = 7, 14 and 13, 1 and 1), every rise that falls between a shorter settle and the 175 ps one has a successor one period later in the same step, which is the rise the maker takes now. The difference between the two is what a shorter settle would move in phases.table:

| Settle | tt | ss | ff |
|---|---|---|---|
| 160 ps | 0.416 ps (d270, step 11, rise at 170 ps) | 0.542 ps (e270, step 15, rise at 161 ps) | 0.215 ps |
| 125 ps | 0.447 ps | 0.653 ps | 0.223 ps |
| 100 ps | 0.518 ps | 0.653 ps | 0.306 ps |

A rise 161 to 170 ps after the code change still sits 0.4 to 0.5 ps from its place one period later, so the settle stays 175 ps. A step must then hold that settle and one whole period: the four cells' eight rises are spread over the period. One period is all a step measures already.

### Results

Transistors, through signoff with the model bench's cells and the trained driver codes (zp = zn = 7 at tt, 14 and 13 at ss, 1 and 1 at ff), against the old maker's tables of CI's run of 8784aac at the same codes and cells (tt from its model bench, ss from its interp bench, ff from its lane bench):

| Corner | Run | phases.table | swing.table | duty.table | RX divider start |
|---|---|---|---|---|---|
| tt | `signoff sim signoff/acaphi.toml model --corner tt --out build/s18/model_tt` | 0.028 ps (f0, code 13); d and e 0.022 ps; +0.013 ps on average | 0.1 mV | 0.020 ps | edge 2, 3 rises after the release |
| ss | the same with `MODEL_STEPS="zcal phases"` at ss | 0.017 ps (d90, code 30); +0.010 ps | the same | 0.016 ps | the same |
| ff | the same at ff | 0.017 ps (d90, code 31); +0.009 ps | 0.1 mV | 0.012 ps | the same |

0.1 mV is the table's last digit. The forwarded run's last two periods differ by 0.042 ps and 1.02 mV at tt, 0.038 ps and 0.77 mV at ss, 0.032 ps and 0.85 mV at ff.

CPU of the maker (user and system, `cpu_s_table_phases`), machine at a load of 8 to 10:

| Corner | Old maker, CI's run of 8784aac | New maker, this round |
|---|---|---|
| tt | 483.7 (model bench, beside the other makers) | 428.2 (model bench, beside the other makers); 357.5 alone (scratch configuration) |
| ss | about 440 (the interp bench's 494 less its zcal, about 51) | 395.8 (model bench, zcal and phases only) |
| ff | 509.8 (lane bench) | 432.9 (model bench, zcal and phases only) |

The old and new maker back to back in one scratch configuration at tt (`benches/tables/phases DIR 7 7` on the model bench's cells, the old one from ce6406a), the machine's load falling from about 8 to 4 during the old run and about 4 during the new:

| Run | Old maker | New maker |
|---|---|---|
| forwarded run | 112.7 CPU-s, 1525 points, 5731 iterations | 77.4 CPU-s, 1221 points, 4562 iterations |
| stepped run | 366.0 CPU-s, 4503 points, 18074 iterations | 348.0 CPU-s, 4503 points, 18064 iterations |
| whole maker | 481.7 CPU-s | 428.6 CPU-s |

So the maker is about 11% cheaper, not 2.5 times: the forwarded run by 31% (20% of it its length), the stepped run by 5%.

The goal of 200 CPU-s at tt, 2.5 times less, is not met; the best figure is 428.6 CPU-s in the A/B run (357.5 alone on a busier machine in the first trial). Three parts set the floor: the stepped run's 4503 time points at the 2 ps limit (the start and the 16 steps), the 175 ps settle with one period a step, and the forwarded run's 1221 points. About four Newton iterations a point over some 1600 BSIM-CMG devices make the stepped run's cost. KLU cuts only the solve; the number of points moves only with the step limit, which moves the phases (above), and the devices are the loads the table is about.

## Left to do

- A step limit above 2 ps where the waveform only settles (the start, the forwarded run's first 1.5 ns): ngspice takes one limit a run, so this needs two runs with the state handed over, or a driver of the shared library; neither was built.
- The lead before the steps is now set by nbias, not by the clock's arrival. The pi swing is still rising by 1 to 2.5 mV a period at 2.0-2.75 ns at tt (CI's run of 8784aac), so a shorter start would move swing.table by more than 2 mV.
