# Table makers: CPU

The model and lane benches run every table maker at every corner, six times in CI. We cut the CPU of benches/tables/zcal, benches/tables/pulse and benches/tables/deser without changing their tables beyond the tolerances below. slicer is measured but not changed yet.

| Table | Tolerance against the old maker |
|---|---|
| zcal.table | the same decision at every row |
| impedance.table | 0.1 ohm |
| pulse.table | 2 mV at every point |
| pulse.figures | 0.5 ps, 2 mV |
| slicer.table, slicer.figures | 0.2 mV, 0.5 ps |
| deser.figures | 1 ps |

## Method

- A scratch configuration under build/tablecpu/ includes signoff/acaphi.toml and adds one command bench a maker, with the model bench's cell list: `benches/tables/pulse $SIGNOFF_DIR 7 7`, `benches/tables/zcal $SIGNOFF_DIR`, `benches/tables/slicer $SIGNOFF_DIR` and `benches/tables/deser $SIGNOFF_DIR`, and the same for a copy of each old maker.
- Each run is `signoff sim CONFIG BENCH --corner CORNER`, one maker a run. CPU is the user time of that command, which includes its ngspice children. Deck times below are wall seconds, from the logs' times or ngspice's analysis time, on a machine shared with other jobs.
- The reference outputs come from the old makers at the same corner and codes (zp = zn = 7). The old pulse maker at tt stopped in its last step because we edited the script while bash was still reading it; its three decks had run, so we made its table and figures from their records with the unchanged pulse_table.awk. Its CPU is that of the whole run.

## Where the CPU went (old makers, tt)

| Maker | CPU-s | Decks (wall s) |
|---|---|---|
| zcal | 101 | impedance, 32 operating points (8 s); difference, 272 operating points (72 s); near, 32 operating points and 300 ps transients (35 s) |
| pulse | 230 | timing, 1 ns of the TX clock (19 s); static, two operating points and 2.1 ns (80 s, of which the ones level 38 s); data pulse, 3.75 ns with the TX (the rest; its operating point alone 40 s) |
| slicer | 89 | weights, 7 slicers by 9 bisection steps of 340 ps (39 s); rest, 25 slicers by 4 steps (58 s); resolve and clock to q (5 s); sampling instant (under 1 s) |
| deser | 53 | before the elastic rx_deser: window, 6 bisection steps of 172 ps with rx_deser (61 s wall); slicer clock to q (13 s). The elastic maker's decks: rx_deser-table-cpu.md |

Every operating point of the zcal difference deck went through dynamic gmin stepping, on the slicer's trim varactors. In the pulse static deck, the ones level solved after the 2.1 ns transient failed dynamic and true gmin stepping and ended in source stepping.

## Changes

### zcal

The difference and near decks take `.options noopiter gminsteps=0` beside the 1 Gohm shunt, so each operating point is found by source stepping alone, as in the slicer decks (slicer-operating-point.md). On the first 40 rows at tt, source stepping took 2.0 CPU-s against 8.7 and the input differences agreed within 0.1 uV.

### pulse

- The zeros level is the static transient's first point, which is its own operating point with both neighbour sources low, instead of a separate operating point before it.
- The deck resets before the ones level. Solved fresh, that operating point takes 2 s at tt with dynamic gmin stepping.

The data-pulse deck is unchanged and now carries most of the maker's CPU. Its operating point falls through dynamic and true gmin stepping to source stepping (about 40 s at tt). In a standalone operating point of that deck at tt, source stepping with gminsteps=0 failed, with and without noopiter, and ngspice fell back to a transient operating point, so we did not take it. Moving the pulse one word earlier would shorten the run by 0.5 ns, but at tt the pad is still more than 0.5 mV off the zeros level until 1.86 ns, so the settling check would fail; we kept the 2.6 ns rule.

### deser

The details are in rx_deser-table-cpu.md. The figures keep their meaning (rx_deser-elastic.md, Table figures). In this first cut every deck held the whole rx_deser cell; the second cut (rx_deser-table-cpu.md) gives each deck a partial cell that keeps every element the measured path and its clocks drive.

- Source stepping solves each deck's operating point once; every bisection step starts Newton's method from its voltages (`benches/tables/deser_nodeset` writes them as .nodeset) and converges in a few iterations.
- `bypass=1` in every deck.
- The window's and read deck's bisections run over 32 ps brackets to a 0.5 ps last step, 6 steps each (6 and 7 steps to 1 ps before); the launch case's f0 edge leads by the measured tap delay, so the tap deck runs first.
- The window's runs take steps of up to 2 ps (their `.options maxstep=2p` had left them at the .tran line's 1 ps); the read deck stays at 1 ps, in runs of 252 ps instead of 402; the tap deck counts the read start in a second run with steps of up to 5 ps.
- A flop within 40-60 % of vdd at a step's check fails the run.

## Attempts not kept

- deser window deck at ff with a 2 ps time step and maximum step instead of 1 ps: analysis time 51 s against 81 s, but the e0 fall instant moved from 11.47 to 12.47 ps, at the edge of the 1 ps tolerance on setup and hold. The maker was not edited then; see the deser section below.

## Results

CPU is the user time of `signoff sim` for one maker at one corner, in CPU-s. The machine ran other jobs at the same time.

| Maker | Corner | Old | New | Comparison |
|---|---|---|---|---|
| zcal | tt | 101 | 40 | zcal.table the same at all 512 rows, impedance.table equal |
| zcal | ss | 115 | 47 | the same |
| zcal | ff | 132 | 41 | the same |
| pulse | tt | 230 | 213 | pulse.table equal at every point (0.0000 mV), figures equal |
| pulse | ff | 208 | 198 | the same |
| slicer | tt | 89 | not changed | |
| deser | tt | 863 | 544 | every figure within 0.25 ps, read_start_cycles 4 in both |
| deser | ss | 906 | 520 | within 0.29 ps, the same |
| deser | ff | 892 | 492 | within 0.36 ps, the same |

All tables are from transistor decks (the cells' netlists), pulse at zp = zn = 7. The deser rows' old CPU is the maker's in CI's run of d196445 (model bench at tt and ss, lane bench at ff), against whose deser.figures the new ones are compared; the 53 and 58 CPU-s measured before were of the maker before the elastic rx_deser. On this machine's load the old window deck took 160 s at tt against CI's 133 s, so on one load the ratio may be up to a fifth higher than the table's.

## Left

- pulse is 8% cheaper, not half. Its data-pulse deck (3.75 ns with the TX clock, serialiser and RX) and that deck's operating point are the next target, for example an operating point from a saved state.
- slicer: the trim decks spend their time in the 340 ps transients (one step of the rest deck: 1.8 CPU-s for the operating point, 12 CPU-s for the transient, tt), not in the operating points.
- deser: see rx_deser-table-cpu.md, Left.

## Tables in each bench

The store of shared tables is removed (design review C8). It let a bench copy a table another bench had made, so a bench's figures and CPU depended on which bench ran first. Now every bench makes every table it reads in its own run folder, and nothing is kept between benches.

- benches/tables/shared, benches/tables/subcircuits.py, their cases and build/tables are gone. The model, lane, tx and interp benches call each maker with their own folder (SIGNOFF_DIR); the lane's model steps run in the lane's folder. The `table_NAME_reused` lines are gone.
- A maker now reads the bench's whole netlist, not a cut of its own cells. On the same cells the model run at tt made every other table the same to the byte as CI's shared ones of 8784aac; phases.table moved within 0.03 ps (phases-cpu.md), and that moved the model's trained codes by one UI (training-phase-sensitivity.md).
- The model bench still runs the phase table maker beside the others, two simulations at most.
- The model and lane benches print their CPU through benches/common/cpu.sh, with the names they printed before (`cpu_s_table_NAME`, `cpu_s_model_bench`, `cpu_s_lane_deck`, `cpu_s_lane_bench`). tests/cases/tables/model_steps checks the model bench's steps on stand-in makers: each maker writes into the bench's folder, a step's CPU is its own (0.3 and 1.2 CPU-s in both orders), a failed or missing maker stops the bench.

Table CPU a bench makes at each corner, in CPU-s (transistors). tt is this round's whole model run; at ss and ff zcal and phases are this round's (`MODEL_STEPS="zcal phases"`) and the other makers CI's of 8784aac, which this round does not change. This machine ran at a load of 8 to 10 during this round's runs.

| Bench | Corners in CI | Makers | tt | ss | ff |
|---|---|---|---|---|---|
| model | tt, ss, ff | zcal, pulse, amp, slicer, deser, offsets, phases | 1383 | about 1375 | about 1565 |
| lane | tt, ss, ff | the same, through the model steps | the same | the same | the same |
| tx | tt, ss, ff | zcal | 57 | 51 | 55 |
| interp | ss | zcal, phases | | 473 for the whole bench (494 in CI) | |
| fault rx_amp_loads_doubled | the model bench at ss | all of the model's | | about 1375 | |

- Per maker at tt (this round, the phase maker beside the others): zcal 56.8, pulse 237.6, amp 16.2, slicer 114.1, deser 492.9, offsets 36.8, phases 428.2; the model bench 1394.8 in all.
- In CI's run of 8784aac each table was made once a corner, and the fault's model run made pulse, amp, slicer and deser again: about 5600 CPU-s of makers in all. Made in every bench, the same makers come to about 10600 CPU-s, about 5000 more (83 CPU-minutes), of which the lane's second set is about 4300. The phase maker's cut (phases-cpu.md) takes back about 50 CPU-s at each of its eight makes in CI.
- The tx bench took 166.3 CPU-s at tt against 114.6 in CI, where it copied zcal; its figures are the same.

## Solver and time steps

Every deck spends most of its CPU loading the BSIM-CMG devices: on the pulse table's data deck at ss (3.78 ns, 5029 equations) ngspice's own rusage gave 131 s of load, 17 s of factoring and 6 s of solving in 184 s of transient. We tried five changes, each first on one deck against the deck before it (copies of the ss and tt decks under build/exp, one ngspice each). One is kept.

| Change | Deck | CPU before, after | Largest difference | Kept |
|---|---|---|---|---|
| tx edge deck, steps of at most 1 ps (0.5 ps before) | tx bench, tt, less its zcal table | about 245 s, 112 s | driver_edge_ps 14.949 against 15.0 | yes |
| KLU in place of ngspice's own solver | pulse data deck, ss, 3 ps steps | 147 s, 104 s | 0.16 uV on rx_dq; the same time points and iterations | no, see below |
| steps of at most 3 ps (2 ps before) | pulse data deck, ss | 184 s, 147 s (2274, 1676 time points) | 0.21 ps on the ck0 edges, 7.9 mV on rx_dq at its edges | not taken for the pulse table |
| phase table run, steps of at most 3 ps | codes deck, tt, zp = zn = 8 | 947 s, 797 s (whole maker) | 0.62 ps in phases.table, 0.44 ps on average | no, see below |
| lane deck, steps of at most 3 ps | the lane bench at tt | 1432 s (CI's run of 433cb3b), 1444 s | 332.2 mV and 0.840 UI against 332.9 mV and 0.837 UI | no |

- At 6 ps the phase table run stopped 44 ps in with a time step too small.
- KLU went into every deck through the corner header (`[spice] options`) for CI's run of 6a53d64. There the deser bench's phase00 deck at ss and the deser table's delay deck at ff failed their operating points (source stepping, then the transient operating point, trouble with nodes f0 and f180), which both find with ngspice's own solver. The offset bench's decisions gave the same 5.5 mV at ss in the same CPU (634 against 620 s), and the small table decks gained nothing we could tell from the machine's load.
- Then the phase table run at ff with KLU and 3 ps steps (the committed ff table set's driver codes 1 and 1, transistors) stopped 353 ps in on a time step too small at node tie_high. With no time left for a run that tells KLU from the step, both went out: no deck takes KLU, and the phase table run is back at 2 ps, as it ran at every corner in CI before. Since then the phase table's two runs take KLU again at 2 ps, which told the two apart: with KLU alone both runs converge at tt, ss and ff with the same time points, for 5% less CPU over the stepped run and about 14% over the forwarded run (phases-cpu.md). The other decks keep ngspice's own solver.
- The lane deck's steps follow the truncation error of its data and clock edges, not the step limit: on a copy of the tt deck cut at 4 ns it took 2715 time points (2000 at the least for 2 ps steps) and 3.9 iterations a point. With KLU it took 1362 CPU-s at tt (332.85 mV, 0.837 UI). On the 4 ns copy, `trtol=14` took 6% less CPU and `reltol=2e-3` 10% less; we kept ngspice's tolerances.
- Three more trials on the same 4 ns copy of the tt lane deck (one ngspice each, three at once, on a machine at a load of 7 to 9): Gear integration with 2 ps steps, 11361 iterations and 2864 time points in 584 CPU-s; Gear with 3 ps steps, 10113 iterations, 2448 points and 131 rejected, 526 CPU-s; `trtol=10` with 3 ps steps, 10384 iterations, 2576 points and 267 rejected, 507 CPU-s. The trapezoidal run at 2 ps took 10692 iterations in 2715 points (493 CPU-s on a quieter machine). None cut the iterations by more than 5%, so none was kept: the lane deck's CPU is the BSIM-CMG load of about 3600 devices at about four iterations a 1.5 ps point, and the cuts have to come from the devices or the simulated time, not the solver.

## Pulse, slicer and amplifier, second cut

The model bench, the lane bench and the rx_amp fault's model run each make every table, so a CPU-second of a maker counts about 7 times in CI. In CI's clean-clone run of 8784aac the pulse maker cost 206 to 385 CPU-s a corner, the slicer maker 87 to 122 and the amplifier maker 10 to 17.

CPU below is user plus system time, of one maker through `signoff sim` of a scratch configuration under build/ (a command bench a maker, the model bench's cell list), of a step of the model bench (`cpu_s_table_*`), or of one ngspice on a copy of a deck. Other jobs kept the machine at a load of 2 to 10 on 8 cores, so compare within a row.

### Where the pulse maker's CPU went (old maker, tt)

| Deck | CPU-s | What it held |
|---|---|---|
| timing | 17.0 | the TX clock and tx_mux4 for 1 ns, for the first ck2 rise |
| static | 30.4 | tx_driver held, channel, rx_amp and eight held slicers, 2.1 ns and two operating points |
| data pulse | 173.6 | the whole TX, channel, rx_amp and eight held slicers, 3.76 ns |
| whole maker | 221.5 | |

On a copy of the data deck, ngspice's rusage gave 22 s for the operating point and 155 s for the transient, 117 s of it loading the devices. The eight slicers, held in reset on rx_amp's outputs, were 472 of its 800 devices and 90% of the static deck's.

### Changes

- pulse: no slicers in either deck; rx_amp alone loads the pad. On the tt decks the data pulse moved by 0.049 mV at most and the neighbours' pulses by 2.5 uV; the static deck took 6.5 CPU-s instead of 30.4 and the data deck 101 instead of 174.
- pulse: no timing deck. The words are placed for a first ck2 rise at 0.71 ns and the data deck measures its own (0.691, 0.708 and 0.734 ns at ff, tt and ss); pulse_table.awk fails the table when it lies 100 ps or more away. The sampling ck2 rise behind `tx_pipeline_ps` is now the data deck's own, 2 to 11 ps later than the timing deck's, which had no tx_ser2 on ck2.
- pulse: one tx_ser2, for slot 0; the bench holds tx_mux4's other three inputs low. The pulse moved by 0.44 mV (tt) and 0.32 mV (ff) at its falling edge, and the data deck took 78 CPU-s instead of 101 (tt).
- slicer: the 25 codes between the weight codes are bisected from +-1 mV around the line between their nearest weight codes in 3 steps, instead of from +-2 mV in 4. The line missed by 0.63 mV at most (CI's tables at tt, ss, ff and the rx_amp fault's ss). The +-1 mV bracket's halves are nodes of the +-2 mV bisection's tree, so a code inside it gets the same bracket as before; a code that ends at its edge is bisected again from +-2 mV in 4 steps (`benches/tables/slicer_edges.awk` finds them). A copy of the maker with +-0.25 mV brackets in 1 step sent all 25 codes round again and gave the old table byte for byte (tt). The weights keep +-64 mV and 9 steps: code 0 sits at 62.1 mV at ff.
- amp: the DC transfer runs in its own deck without the slicer loads, whose gates draw no DC current. The sweep moved by 2.4 uV at most and took 0.2 CPU-s instead of 4.8 (tt); the step response keeps the eight slicers.

### Attempts not kept

| Change | Deck | CPU-s before, after | Largest difference | Why not |
|---|---|---|---|---|
| `bypass=1` | pulse data deck, tt | 173.6, 174.6 | | nothing saved |
| system clock as a B source (`source_form=behavioural`) | pulse data deck without slicers, tt | 101, 82 | 1.05 mV at 81 ps, slot delay 0.017 ps | over 1 mV at tt |
| pipeline cleared after the operating point, pulse in the first word, run of 2.26 ns | pulse data deck without slicers, tt | 101, 58 | 5.06 mV at 151 ps | the TX clock path still settling (pulse-table-cpu.md) |
| the same by `.ic` on the latch outputs | the same | 101, 148 | 4.97 mV at 151 ps | operating point by source stepping, 87 s |
| operating point by source stepping alone (`noopiter gminsteps=0`) | pulse maker | tt 78 to 65 for the data deck, ss 83.4 to 73.4 for the maker | 0.43 mV (tt), 0.72 mV (ss), 5.46 mV and slot delay +0.19 ps (ff) | at ff the clock divider started elsewhere: first ck2 rise at 566.7 ps, and the maker failed on it |

A slicer bisection step is two 4 GHz decisions on the transistor cell, and that is what the table measures. Each rest code needs 3 steps to stay on the old 0.25 mV grid, and any other grid or time step moves a code by up to 0.25 mV, past the 0.2 mV aim, so the slicer maker kept its decisions and saved only the fourth rest step.

### Results

Old against new maker at the corner's driver codes (tt 7 and 7, ss 14 and 13, ff 1 and 1), transistors. The old tables at ss and ff are CI's of 8784aac, whose cells and makers are those of ce6406a; the old maker at tt, run here, gave CI's tt tables byte for byte.

| Maker | Corner | Old CPU-s | New CPU-s | Largest table difference | Figures |
|---|---|---|---|---|---|
| pulse | tt | 221.5 (here), 232.4 (CI lane) | 83.3, 87.2 | 0.44 mV at 151 ps | slot_delay_ps +0.017, others equal |
| pulse | ss | 206.2 (CI fault), 260.2 (CI lane) | 81.7, 91.5 | 2.65 mV at 168 ps | slot_delay_ps -0.079, others equal |
| pulse | ff | 385.1 (CI lane) | 88.5 | 0.32 mV at 139 ps | slot_delay_ps +0.009, tx_pipeline_ps +0.001 |
| slicer | tt | 103.0 (here), 93.3 (CI model) | 92.4, 100.1 | equal | equal |
| slicer | ss | 86.8 (CI fault), 97.4 (CI lane) | 93.5, 100.1 | equal | equal |
| slicer | ff | 121.9 (CI lane) | 95.1 | equal | equal |
| amp | tt | 13.7 (here), 9.6 (CI lane) | 10.5, 10.7 | 0.0028 mV | out_at_vref_mv by 0.06 nV, others equal |
| amp | ss | 14.4 (here), 12.3 (CI lane) | 12.0, 11.7 | 0.0079 mV | delay_ps +0.00002, pole_ps +0.00001, gain_small -0.000003, out_at_vref_mv by 0.6 nV |
| amp | ff | 17.0 (CI lane) | 11.0 | 0.0021 mV | gain +0.000001, out_at_vref_mv by 0.8 nV |

New figures are the steps of `MODEL_STEPS="zcal pulse amp slicer offsets" signoff sim signoff/acaphi.toml model --corner C`: a first run at each corner (the tt and ss ones with the old amp, whose new figure there is from the scratch bench) and, at tt and ss, a second with every maker as committed, at a higher load (offsets, unchanged, took 38.7 s against 28.8 at tt). Both runs gave the same pulse, slicer, zcal, impedance and offset tables. The CI figures of the lane ran beside its phase table.

- The pulse misses the aim of 70 CPU-s a corner by 12 to 22 s, and the ss table differs by 2.65 mV against an aim of 1 mV. A change of time steps alone moves the old ss deck by 10.8 mV (pulse-table-cpu.md), so no changed deck can be held to 1 mV at ss.
- The slicer misses its aim of 40 CPU-s: it saved about 10 CPU-s a corner.
- Over the seven makes of each table in CI, the cuts save about 1000 CPU-s (17 CPU-minutes), counting 135 CPU-s a pulse make, 10 a slicer make and 3 an amp make, as measured here at tt; CI's own old figures would give more.
