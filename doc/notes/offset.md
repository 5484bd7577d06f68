# Offset after trim

The offset bench (`offset`, a command bench in signoff/acaphi.toml, script benches/offset/offset) runs rx_amp with its eight slicers over 32 fixed mismatch seeds, trims every slicer by the calibration logic's rule, and measures what is left. It prints `residual_mv`, which the specification's row holds to 15 mV at every corner, and `rail_hits`, which is printed and not judged.

## Bench

| Part | What the bench does |
|---|---|
| Circuit | rx_bias, rx_amp with cal high (its input on vref), eight slicers on outp and outn, each on its own two-inverter clock buffer and loaded by two 2-fin inverters as rx_deser's latch. All eight are clocked together. |
| Mismatch | Every device of rx_amp and of the eight slicers gets `delvtrand` with sigma 25 mV/sqrt(nfin). rx_bias and the bench devices get none. |
| Seeds | 1 to 32, each with its own copy of the subcircuits, written from $SIGNOFF_NETLIST by benches/offset/mismatch.py |
| Trim search | offset_cal's rule below, one decision a round, run by benches/offset/search.py; bit 3 is taken from bit 4 and decided only when a slicer ends at the edge of its half |
| Residual | pad search with cal open on the bisection's grid, below; a seed all high at the largest residual its worker has found keeps that as its bound |
| Decisions | one ngspice run each, from just before the clock edge reaches the slicers, stopped once decided (below) |
| Workers | OFFSET_WORKERS (default 4) workers, each one search.py process with its own folder `worker*/` under the run folder, take the seeds in turn |

### Draws

Seed s starts a SplitMix64 generator at state s. Each normal draw takes two of its outputs u1 and u2 (53 bits each, offset by half a step so neither is 0 or 1) and returns sqrt(-2 ln u1)·cos(2π u2). The devices take draws in netlist order, rx_amp's first, then slicer 0 to slicer 7. The generator is written out in mismatch.py, so the draws do not depend on the Python version. Each worker folder keeps `draws_seedS.txt` with every device's shift.

### Calibration rule

The bench follows this rule, which is also the rule for offset_cal in the logic:

1. cal is high and every trim code starts at 0.
2. For bit b from 4 down to 0, every slicer k is set to `code_k | 1<<b` and takes 64 decisions. When fewer than 32 are q = 1, bit b is set in `code_k`, otherwise it stays clear.
3. A check round at `code_k` takes 64 more decisions. Slicer k fails calibration only when `code_k = 0` and all 64 are q = 1, or `code_k = 31` and all 64 are q = 0.

q = 1 means `inp - inn + (trim - 16)·step > 0`, so a slicer that still says 1 at code 0, or 0 at code 31, has an offset beyond its trim. The bench counts these as `rail_hits`.

ngspice's devices make no noise in a transient, so 64 decisions from one static input repeat exactly, and the bench takes one decision a round. Each decision is read from the sign of the StrongARM outputs (op - on) once every slicer is latched, at most 75 ps into the clock edge (below), with time steps of at most 1 ps. The first decision after an operating point differed from the periodic one by 0.5 mV at code 0 and by less than the 0.125 mV bisection step at code 16 (one slicer at ss with the previous trim inverters, a scratch deck, transistors), which is small against the 15 mV limit.

The bench does not run the round of bit 3. A slicer whose bit 4 is set is taken low at 24, and one whose bit 4 is clear high at 8: a threshold 8 codes from the middle is 26 mV, about 3 sigma of the 8.5 mV offset budget. A slicer for which that is wrong runs every later round on one side and ends at the edge of its half, code 23 above or 8 below. Only when a slicer ends there does the bench run the round of bit 3 at the codes after bit 4, and when any of its decisions differs from the guess it runs bits 2 to 0 again from them. Every run the full search would make is then made with the same codes, so the codes are the full search's. A slicer within a code of 24 or 8 needs kickback of more than a code (3 mV) to break this; we saw up to 2 mV (Findings).

### Decisions

benches/offset/search.py runs the rule and writes one deck a decision under `worker*/decisions_seedS/`. Each deck holds the seed's circuit (`circuit_seedS.spice`, written by deck.sh with its `edge` clock, with the trims, pad, cal and the clock's start set by `.param` lines), a `.nodeset` of every node and `.ic` lines for the clock buffers.

- The nodeset is seed 1's operating point at code 0, with cal high and with cal open, found once a corner by source stepping and saved by `wrnodev` in the run folder's `op/`. The nodes a decision sets (trim inputs, both trim inverters, pad) are written at their new levels. Newton starts from it and converges in about five iterations; it needs `pivtol=1e-25` to pass the varactors' internal nodes (doc/notes/slicer-operating-point.md). Source stepping stays as the fallback, and `search_seedS.txt` counts the runs that took it.
- Start: until the clock edge reaches the slicers every decision sits at its operating point and only the clock buffers move. One run a corner (`op/start.sp`: seed 1 at code 0 with cal high, the earlier decision's deck and steps from the clock low, stopped once every slicer clock is up by 0.1 V) keeps the buffers' nodes at its last time point with every slicer clock below 10 mV: 16.54 ps at tt, 17.54 at ss, 15.54 at ff (`op/start.txt`). Each decision starts there: its operating point with those 24 nodes held by `.ic`, and the clock source from its level at that instant, a PWL to vdd at the edge's end with the pulse's breakpoint there (a behavioural source without it moved codes at ff, doc/notes/offset-started-decisions.md).
- `tran 10p 1000p 0 1p`: with the stop far past the read, ngspice's first step is a hundredth of the time to that breakpoint, two points fewer than with 75 ps as the stop. The read ends the run.
- Stop: a `.meas` on one behavioural expression and ngspice's `autostop` end the run at the first point at which it is decided: every slicer's |op - on| at least 0.3 V, or, for a pad test, one slicer latched against the test (low when every slicer is to be high, high when every slicer is to be low). The expression carries `0.3·t/(74.5 ps - start)`, so a run still undecided is read about 75 ps into the edge, as the earlier bench read it.

### Residual

After the check round cal is opened and the pad is driven through 45 Ω. The bench finds the lowest pad on the bisection's grid (0.5 mV steps up to 8 mV, then 0.4375 mV steps up to 64 mV) at which every slicer is high. A worker's first seed is searched from 4 mV, down while every slicer stays high or up until it is, and past 8 mV by the old bisection over 8 to 64 mV. While "every slicer high" rises with the pad this ends where the bisection ends. Each later seed of the worker is first tried at the largest residual the worker has found so far: when every slicer is high there the seed cannot raise the figure and prints that level as its bound (`upper SEED LEVEL 1 bound`); otherwise the search steps up from the level and is exact. When the check round left a slicer high, the bench tries the pad at minus the upper level (or minus the bound): when every slicer is low there, the lower side cannot be the larger and the bench prints that level as the lower bound. Otherwise it bisects below vref for the highest level at which every slicer is low, four steps over -8 to 0 mV and seven more down to -64 mV. A seed's residual is the larger of the upper level and minus the lower one, an upper bound of every slicer's threshold in millivolts at the amplifier input, within 0.5 mV when exact. `residual_mv` is the largest over the 32 seeds, and `offset.table` in the run folder lists each seed's residual, whether it is exact or a bound, its rail hits and codes. benches/offset/residual.py reads search.py's lines, and fails on a missing seed, slicer or bound, a garbled line, a threshold beyond 64 mV, and a largest residual that is only a bound.

Which seeds are exact depends on OFFSET_WORKERS; `residual_mv` does not, since every bound is a residual found exactly on an earlier seed of the same worker.

### Residual

After the check round cal is opened and the pad is driven through 45 Ω. The bench bisects the pad for the lowest level above vref at which every slicer is high: four steps over 0 to 8 mV, and seven more up to 64 mV only if 8 mV leaves a slicer low. When the check round left a slicer high, it first tries the pad at minus the upper level: when every slicer is low there, the lower side cannot be the larger and the bench prints that level as the lower bound. Otherwise it bisects below vref for the highest level at which every slicer is low in the same way. A seed's residual is the larger of the upper level and minus the lower one, so it is an upper bound of every slicer's threshold, in millivolts at the amplifier input, within 0.5 mV. `residual_mv` is the largest over the 32 seeds, and `offset.table` in the run folder lists each seed's residual, rail hits and codes. benches/offset/residual.py reads search.py's lines, and fails on a missing seed, slicer or bound, a garbled line, and a threshold beyond 64 mV.

A search that ends at the upper edge of its bit leaves every slicer just below its threshold, so the residual is one-sided and up to one trim step (3.1 mV at ss at the slicer, about 3.5 mV at the pad).

## Results

Transistors, schematic with wire loads, through `OFFSET_WORKERS=2 signoff sim signoff/acaphi.toml offset --corner C --out build/s18` (927b650), on a machine shared with other benches (load 8 to 11 on 8 cores). CPU is the bench's `cpu_s_offset_bench`. Iterations are the sum of ngspice's `Total iterations` over the bench's decisions, which the machine's load does not move; runs are its decisions.

| Corner | residual_mv | rail_hits | CPU (s) | Wall (s) | Runs | Iterations | Read at 75 ps | Earlier bench: CPU (s), runs, iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 4.5 | 0 | 234 (216 in an earlier run of the same decks) | 195 | 208 | 27146 | 0 | 655, 329, 81911 |
| ss | 5.5 | 0 | 298 (262) | 274 | 229 | 35523 | 0 | 683, 352, 84047 |
| ff | 5.5 | 0 | 203 | 150 | 209 | 23909 | 0 | 666, 332, 82953 |

The earlier bench's figures are those of the clean-clone CI of 8784aac (its run folders build/signoff/acaphi/spec/offset/C). We ran that bench again at ss beside this work (ce6406a's sources, `--out build/old_ref`, load 8 to 9): 624 CPU-s, with the same table, runs and iterations.

- residual_mv and rail_hits are the earlier bench's at every corner. Every trim code of all 32 seeds is the earlier bench's at tt, ss and ff, and so is every exact residual (5 seeds at tt, 6 at ss, 4 at ff). Every bound is at or above its seed's earlier residual. No decision fell back to source stepping and none was left to its 75 ps read.
- By iterations the bench costs 33% of the earlier one at tt, 42% at ss and 29% at ff. Its CPU moved by 9% to 14% between two runs of the same decks with the machine's load, 234 and 216 CPU-s at tt and 298 and 262 at ss. ff is inside the aim of 220 CPU-s a corner, tt at its edge and ss above it, at 42% to 48% of the earlier bench's CPU beside it (CPU, Third round).
- With OFFSET_WORKERS at its default of 4 there are two more first seeds searched in full and two more levels to climb, a few more runs a corner than in the table.

### Earlier benches

Transistors, schematic with wire loads, through `OFFSET_WORKERS=2 signoff sim signoff/acaphi.toml offset --corner C --out build/offsetcpu/C`.

| Corner | residual_mv | rail_hits | CPU (s) | Wall (s) | Decisions | Runs to 75 ps | CPU (s), earlier bench |
|---|---|---|---|---|---|---|---|
| tt | 4.5 | 0 | 491 | 303 | 328 | 1 | 930 |
| ss | 5.5 | 0 | 620 | 336 | 333 | 19 | 974 |
| ff | 5.5 | 0 | 596 | 308 | 332 | 0 | 904 |

The specification's limit is 15 mV at every corner. At tt and ss each seed's codes, upper bound, check-round decisions and residual are those of the earlier bench's run (offset.table in the earlier run folders). At ff 31 seeds match and seed 21's upper bound is 4.5 mV against 5.0, one bisection step (see CPU); residual_mv is unchanged. The lower bounds differ only where the one run at minus the upper level settled them. No decision fell back to source stepping. The trim codes spread over 9 to 23 at tt, 9 to 24 at ss and 10 to 22 at ff, so no seed came near a rail.

CPU is user and system time of the whole `signoff sim` (/usr/bin/time), with two workers on a machine shared with other benches (load 7 to 12 on 8 cores); the earlier bench's figures were taken with one worker. The bench now costs 8 to 10 CPU-minutes a corner, 34% to 47% less than before and still above the plan's 5.

We ran the bench again unchanged (b927dfa) as the reference for the second CPU round below, through `OFFSET_WORKERS=2 /usr/bin/time signoff sim signoff/acaphi.toml offset --corner C --out build/reference/C` (transistors, schematic with wire loads), beside three other lane decks (load 3 to 9 on 8 cores).

| Corner | residual_mv | rail_hits | CPU (s) | Wall (s) | Decisions | Runs to 75 ps | Iterations a run |
|---|---|---|---|---|---|---|---|
| tt | 4.5 | 0 | 686 | 367 | 328 | 1 | 249 |
| ss | 5.5 | 0 | 737 | 393 | 333 | 19 | 239 |
| ff | 5.5 | 0 | 737 | 394 | 332 | 0 | 250 |

The figures, decision counts and code ranges are those of the table above, and seed 21's upper bound at ff is again 4.5 mV. At ss the offset.table is byte for byte that of an earlier ss run of this bench in the main tree (build/signoff/acaphi.sim.offset); for tt and ff we had no earlier table to compare seed by seed. The same work cost 19% to 40% more CPU than in the table above, on a busier machine.

## CPU

The bench cost about 15 CPU-minutes a corner against the plan's 5. We measured each change on single decisions and seeds at ss (seed 1's deck, seeds 1, 14 and 23 against the earlier ss run) before running the corners. Iterations are ngspice's `Total iterations` of one decision; CPU-s were taken on a machine shared with other benches (load 9 to 12 on 8 cores).

| Attempt | Iterations a decision | Figures | Kept |
|---|---|---|---|
| Earlier bench: source stepping, then 75 ps at 1 ps steps | 127 + 267 (87 time points) | | |
| Newton without `noopiter` | singular matrix, then source stepping | same | no |
| Gmin stepping, dynamic or true, with or without a nodeset | 270 to 2000 | same | no |
| Fixed source stepping (`srcsteps=3` or 6) | failed | | no |
| `optran` for the operating point | 466 | | no |
| KLU instead of Sparse | same; 3.3 and 3.8 s a decision against 3.2 to 3.4 s | | no |
| Nodeset of the same point, `pivtol=1e-25` | 4 for the point | | |
| Same nodeset after a trim change | singular matrix, source stepping | | no |
| Nodeset with the trim, pad and cal nodes left out | Newton failed, then source stepping failed with cal open | | no |
| Nodeset with the trim and pad nodes at their new levels, one point with cal high and one with cal open | about 283 in all | seeds 1, 14, 23 at ss: every code and bound as before; no fallback | yes |
| Time step 3 ps | 143 | seed 14: one code 15 to 16, upper 5.5 to 4.0 mV; seed 23: a check-round sign flipped | no |
| Time step 1.5 ps | about 215 | at ss seeds 14 and 23 as at 1 ps; at ff see below | no |
| Lower side settled at minus the upper level | | same residual; 3 runs fewer in each seed with a lower search | yes |
| One operating point a corner (seed 1's) instead of one a seed | one more Newton iteration a decision | seed 14 at ss as before; seed 21 at ff one bisection step lower (below) | yes |
| `stop when` and `resume` at 50 ps | | ngspice logs "simulation interrupted", which run_spice fails | no |
| Read at 60 ps when every slicer is latched, else 75 ps | 173 against 213 (one ss deck at 1.5 ps); 249 a run over tt, 239 over ss, 250 over ff at 1 ps | see below | yes |

The 3 ps step moved a code because the latch grows by e in about 2 ps: three-picosecond steps are too coarse to integrate a slicer within a fraction of a millivolt of its threshold. At 1.5 ps we ran all three corners (with the early read and one operating point a corner, build/offsetcpu/*_1.5p): tt and ss matched the earlier bench seed for seed at 435 and 419 CPU-s (a tt run before that, with one operating point a seed and no early read, matched too at 579 CPU-s), but at ff the upper bound of seeds 5, 22 and 27 rose by one 0.5 mV step and three check-round decisions changed sign (seeds 16, 25, 30), at 507 CPU-s. residual_mv stayed 5.5. Seed 5 at ff gave 5.0 mV at 1 ps and at 0.5 ps and 5.5 at 1.5 ps, with and without the early read, so the step, not the other changes, moved it; the ff latch is faster than the ss one that we had checked. The bench keeps 1 ps.

At 1 ps the ff run matched the earlier bench in 31 seeds; seed 21's upper bound came out 4.5 mV against 5.0. With the 75 ps read and seed 1's operating point it was 4.5 again, and with seed 21's own operating point as the nodeset 5.0. Newton stops within ngspice's tolerances, so a different start leaves a slightly different operating point, and a slicer whose threshold lies within a few microvolts of a bisection level can then decide the other way at that level. The earlier bench's source stepping at every decision is one more such start. This moves a seed's bound by at most one 0.5 mV step, the residual's stated resolution, so the bench keeps one operating point a corner.

For the early read we reran 72 decisions of the new bench with op - on printed at 50, 55, 60, 65 and 75 ps (17 at tt from seeds 1 and 2, at 1.5 ps steps; 34 at ss from seeds 14 and 23 at 1.5 ps and seed 1 at 1 ps; 21 at ff from seeds 16 and 21, at 1 ps). No slicer's sign at 50 to 65 ps differed from its sign at 75 ps, down to 13 mV of op - on at 50 ps. At tt every slicer was above 0.38 V at 50 ps and at ff above 0.62 V; at ss one run in 34 had a slicer under 0.3 V at 60 ps and would take the 75 ps run as well. Reading at 55 ps would have sent 8 of 34 ss runs to 75 ps, and at 60 ps a run costs 81% of the 75 ps one.

What is left is 8 to 10 CPU-minutes a corner, not the plan's 5:

- A run to 0.01 ps (setup of the circuit's BSIM-CMG devices, the operating point and the first steps) costs 0.27 s of a 0.77 s decision (tt, 1.5 ps steps, read at 60 ps); the header and kit alone load in 0.01 s. One ngspice session a seed would not remove the setup, because a nodeset is read only with the circuit.
- The rest is the transient, about 215 of a decision's 250 Newton iterations at 1 ps steps, most of them in the latch's regeneration, where coarser steps move decisions.
- The number of decisions is the rule's: six a seed for the search and check round and four for the upper bisection, 10.3 a seed on average now.
- At tt and ff every slicer was latched by 50 ps in the runs above, and a run to 50 ps costs about 70% of one to 75 ps (one ss deck). A read at 50 ps where it holds, falling back to 60 ps, was not tried.

### Second round: one session a seed

The aim was half the bench's CPU, 250 CPU-s a corner, with the rule, seeds, draws, the 60 ps read (75 ps when a latch is slow) and the 1 ps step kept and every code, check-round decision and bound unchanged. The idea was that each decision paid for a parse and a setup, so one ngspice session a seed, altering the trim, pad and cal sources, would save most of it. We profiled one decision first: seed 1's first at tt from the reference run, with `rusage all` (transistors).

| Part of one decision | Figure |
|---|---|
| Netlist load, subcircuit expansion and parse | 0.057 s |
| ngspice with the header and kit, no circuit | 0.01 s |
| Operating point from the nodeset | 4 iterations |
| Transient to 60 ps | 72 time points, 244 iterations |
| Matrix load (device evaluation) | 1.60 s of the 1.81 s analysis |
| Factor, solve, reorder, truncation | 0.05, 0.02, 0.05, 0.04 s |

Device evaluation is nearly all of a decision, and the parse and start-up that a session saves are about 4%. The earlier estimate of the setup above (a run to 0.01 ps, 0.27 s) was mostly Newton iterations: ngspice's first step scales with the stop time, so that run took 16 time points and 34 iterations. We then measured the session itself with a scratch Python script over libngspice (ctypes), not committed, on seed 1's eleven decisions at tt, one process at a time.

| Attempt | Figures | CPU a decision (s) | Kept |
|---|---|---|---|
| Bench as it is (reference runs above) | 249 iterations a run at tt | 2.1 | |
| One process a seed, each decision's deck loaded whole with `ngSpice_Circ` | the same iteration counts and signs as the separate runs | 2.02 | no |
| One session a seed, the circuit loaded once, the trim, pad and cal sources altered and the transient run again | every decision after the first fell back to source stepping (the nodeset is the first decision's, and Newton starts from the last transient's state), 340 to 430 iterations; signs as before | 2.6 to 3.4 | no |
| Only the 16 latch outputs saved (`.save`), seed 1's first decision, two runs each | | 2.08 and 2.12 against 2.04 and 1.92 | no |
| reltol 2e-3; 1e-2; 1e-2 with vntol 1e-4 and abstol 1e-9, seed 1's first decision (iterations only) | 246, 234 and 212 iterations against 248 | | no |

We did not run 32 seeds batched into one deck: the device evaluations are the same, and the seeds would share their time steps and Newton iterations, so each seed's numbers would change. Nor a session started from the previous operating point without a nodeset: the operating point is 4 of a decision's 248 iterations.

No change was kept, and the bench stays as it is. Half its CPU is out of reach within these limits:

- A decision costs its Newton iterations times the evaluation of 561 BSIM-CMG devices. The 72 time points are set by the 1 ps step and the clock's breakpoints, and the 3.4 iterations a point hardly move with the tolerances (above). A cheaper transient needs a coarser step, which moved bounds at ff in the 1.5 ps runs above, or an earlier read, which moves the decision instant (a run of the same deck to 50 ps took 210 iterations against 248; not tried in the bench).
- The six decisions of the search and the check round are the rule's: 192 of the 328 at tt. With a free residual search the bench would still cost about 59% of today, about 400 CPU-s a corner on this machine.
- What is left is small. A session saves about 4%. Running a slow latch on from 60 ps to 75 ps, in place of a second run, would save about 5% at ss and nothing at tt and ff, but ngspice's first step depends on the stop time, so those 19 reads would not be the same numbers. Guessing the upper bound from the check round and running only its two grid neighbours would save at most 2 of about 10.3 decisions a seed, and gives the bisection's answer only where "every slicer high" is monotonic in the pad.
- A decision's CPU follows the machine's load: the same deck took 1.7 to 2.1 s as the load went from 5 to 9.

### Third round: from the clock edge, stopped once decided

The aim was a third of the bench's CPU, at most 220 CPU-s a corner, with the same 32 seeds, the same residual_mv and rail_hits, and the codes that the rule leaves. We first split one decision of the earlier bench by where its run ends (seed 1's first at tt, the same deck stopped at each time, scratch decks, transistors):

| Run ends at | Time points | Iterations | CPU (s) |
|---|---|---|---|
| 16 ps, the clock edge reaching the slicers | 27 | 75 | 0.74 |
| 30 ps | 43 | 133 | 1.11 |
| 41 ps, every slicer past 0.3 V but one | 53 | 172 | 1.35 |
| 60 ps, the bench's read | 72 | 248 | 1.81 |

About 30% of a decision is spent before the slicers see the clock, where only the clock buffers move, and another 30% after every latch has resolved. The parse of the deck is 0.07 to 0.1 s of it. Of the 10.3 runs a seed, the six of the rule take 192 of 328 at tt and the residual the rest.

| Attempt | Figures | Cost | Kept |
|---|---|---|---|
| Stop each run once every slicer's \|op - on\| is 0.3 V (`autostop` on a `.meas`), from t = 0 | op - on to five digits as in the 60 ps run, up to the stop | 195 iterations against 248 (seed 1's first at tt) | yes |
| Start at 17 ps: the decision's operating point with the clock buffers' nodes held by `.ic` at their levels in the earlier deck's run at its last point before 17 ps, the clock source from its level there | seed 14's slicer 3 at ss, cal open: threshold 5.328 to 5.336 mV against 5.336 to 5.344 in the earlier deck (bisection to 8 µV) | 184 against 231 iterations to the same 60 ps | yes, at the last point with every slicer clock below 10 mV |
| The same started at 19 ps | 5.375 to 5.383 mV, 40 µV up | 169 iterations | no |
| Stop at 20 mV of \|op - on\| | a slicer 85 µV from its threshold turned after -16.6 mV (doc/notes/offset-started-decisions.md) | | no |
| Bit 3 taken from bit 4, decided only for a slicer that ends at the edge of its half | codes of the full search in the model over every pair of offsets from -52 to +52 mV; at tt, ss and ff every code as the earlier bench | one run fewer a seed, and one more in 0 to 4 seeds a corner | yes |
| Residual from 4 mV by the grid, later seeds of a worker tried first at the largest residual found | exact residuals as the earlier bench's; bounds at or above them | 6.5 runs a seed at tt against 10.3 | yes |
| One search.py process a worker; python3 is a pyenv shim here and cost 0.25 s a start, two a seed before | | about 15 CPU-s a corner | yes |
| `tran 10p 1000p 0 1p`, the read ending the run | | two points fewer a run | yes |
| A behavioural clock source, no breakpoint at 19 ps | four codes one off at ff, one at ss (doc/notes/offset-started-decisions.md); figures unchanged | 13% fewer iterations at ff | no |
| A first step of 0.5 ps (`tran 50p 5000p`, on the behavioural source's deck) | | the same iterations: the first step stays 0.1 ps | no |
| `bypass=1` | | the same iterations and CPU | no |

The bench now runs 6.5 to 7.2 decisions a seed at 114 to 155 iterations each, against 10.3 to 11 at 239 to 250. ss is the corner that misses the aim:

- Its latches resolve later, about 52 ps into the edge against 41 at tt, so a run that stops once decided saves less of the earlier 60 ps read, and its 13 seeds with a slicer high in the check round need a run at minus the level.
- The decisions left are the rule's four rounds and its check round, and one pad run for each seed's residual; five of a seed's runs are the rule's.
- What is left is small. A stop at 0.2 V would save about one point a run (the latch doubles in about 2 ps at ss) against a margin that we did not measure below 0.3 V. Dropping the check round where no code is at a rail, and always running the lower pad test in its place, would save the 13 lower runs at ss, but the check round is the rule's. A later start moved the threshold (19 ps above).
- CPU follows the machine's load: the same started deck took 1.33 and 1.54 s back to back.

## Findings

- The eight slicers share the amplifier's outputs, and their kickback reaches each other through them. With the other slicers' trims changed, a slicer within a fraction of a millivolt of its threshold can decide the other way in the check round than it did in its own search round (seed 1 at tt: slicers 5 and 7, both within 0.5 mV). The bench therefore searches below vref whenever a slicer is high in the check round. In the lane the slicers are clocked at eight different phases; the bench clocks them together and was not run with staggered clocks.
- The worst seeds (seed 14 at ss, seed 6 at ff) left 5.5 mV, more than one trim step referred to the pad (3.5 mV at ss, 4.1 at ff). The same kickback through the shared outputs moves each slicer's search decisions with the other seven's trims, and in the lower searches it was worth up to 2 mV (seed 23 at ss). The residual stays well inside 15 mV, so the search is left as the logic runs it.
- A residual from only two runs was tried first: the latch outputs at the pad on vref and 4 mV above it, read while both were small, give each slicer's threshold by a straight line. The latch grows by e in about 2 ps, so only a few time points lie between balance and limiting, and the estimate moved by 0.4 mV or more with the instant taken (seed 1 at tt). The bench bisects the pad instead.
- The budget for this bench was about 5 CPU-minutes a corner. The earlier bench spent about 2.5 CPU-s a decision (75 ps of transient and an operating point by source stepping) and 10 to 14 decisions a seed, about 15 CPU-minutes a corner. The operating point is now nearly free and most of what is left is the circuit's setup and the transient, about 250 Newton iterations a decision (see CPU).
