# Crossed corners

The locked corners move process, supply, temperature and the passives together: ss is slow devices at 0.665 V, 105 °C and +20% on every resistor and capacitor, ff the opposite. The specification's ranges allow every mix of these (supply 0.665 to 0.735 V, -10 to 105 °C, rfactor and cfactor 0.8 to 1.2). We ran the shortest bench of each block once at four crossings of those ranges, outside CI, to find margins that the locked corners hide. These runs are not signoff rows, and the locked corners stay as they are.

## Crossings

Every run is `signoff sim signoff/acaphi.toml BENCH` with the options below and `--out build/crossed/BENCH_CROSSING`. Several `--at` options combine, and each run's `header.spice` shows the values that took. The slicer deck uses no `rfactor`, which signoff refuses to set, so its passive crossings set `cfactor` alone. The offset bench ran with `OFFSET_WORKERS=1`, so that we never had more than two ngspice processes at once.

| Crossing | Options | Process | vdd | Temperature | rfactor | cfactor |
|---|---|---|---|---|---|---|
| ss_cold (slow and cold) | `--corner ss --at temp=-10` | ss | 0.665 V | -10 °C | 1.2 | 1.2 |
| ff_hot_low (fast and hot at low supply) | `--corner ff --at vdd=0.665 --at temp=105` | ff | 0.665 V | 105 °C | 0.8 | 0.8 |
| ss_rc_low (passives low on slow devices) | `--corner ss --at rfactor=0.8 --at cfactor=0.8` | ss | 0.665 V | 105 °C | 0.8 | 0.8 |
| ff_rc_high (passives high on fast devices) | `--corner ff --at rfactor=1.2 --at cfactor=1.2` | ff | 0.735 V | -10 °C | 1.2 | 1.2 |

## Results

Transistors, schematic with wire loads, one run of each bench at each crossing, made with the cells as they stood in the work tree between 06:25 and 08:06 UTC (every run of a bench shared the same netlist of each cell). The locked-corner figures beside them are the owners' latest runs of the same benches. A figure in bold misses its row or could not be measured.

| Bench | Row (limit) | Locked tt / ss / ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| slicer | resolve_ps (60 ps) | 45.7 at ss | 47.4 | 32.6 | 43.2 (cfactor only) | 33.9 (cfactor only) |
| div2 | start edge first / last (2 / 2) | 2 / 2 at each | 2 / 2 | 2 / 2 | 2 / 2 (releases 2 to 8) | 2 / 2 |
| div2 | start edge misses (0) | 0 at each | 0 | 0 | **1 (release 1)** | 0 |
| tx | driver_impedance_error_pct (5%) | 0.70 / 2.44 / 0.34 | 0.85 | 1.23 | 1.08 | 1.30 |
| tx | driver_step_pct (5%) | 3.57 / 3.02 / 4.54 | 3.06 | 4.41 | 3.80 | 3.37 |
| tx | driver_edge_ps (25 ps) | 15.0 / 18.4 / 13.7 | 15.8 | 15.7 | 16.7 | 15.0 |
| duty | clkrx_duty_error_ps (1 ps) | 0.039 / 0.156 / 0.148 | 0.222 | 0.053 | **not measured (0.127 in the run)** | 0.315 |
| duty | div2_quadrature_error_ps (1 ps) | 0.059 / 0.032 / 0.028 | 0.237 | 0.133 | **not measured, RX div2 stalled** | 0.119 |
| deser | deser_phases_failed (0) of deser_phases_run (2) | 0 of 2 at each | 0 of 2 | 0 of 2 | 0 of 2 with the bench started from zero (first run: not measured, operating point failed) | 0 of 2 |
| deser | clkdiv_period_ps (249 to 251) | 250 at each | 250 | 250 | 250 | 250 |
| offset | residual_mv (15 mV) | 4.5 / 5.5 / 5.5 | 3.5 | 7.0 | 6.0 | 5.0 |
| interp, old pi cell | nonmonotonic_steps (0), inl_deg (15 deg), pi_swing_v (0.30 V, plan) | 0, 9.966, 0.3093 at ss | not run | not run | 0, 13.829, 0.3007 | not run |
| interp, gate-filtered pi cell (below) | the same | 0, 5.308, 0.3155 at ss | 0, 3.665, 0.3790 | 0, 6.804, 0.3440 | 0, 7.822, **0.2977** | 0, 4.326, 0.4594 |

Other figures of the same runs:

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Driver codes zp, zn picked by the zcal rule (tx) | 13, 12 | 2, 2 | 5, 6 | 11, 9 |
| div2 i swing at 10.3 to 10.6 ns, peak of i - ib (div2, first runs) | 0.327 V | 0.319 V | 0.272 V | 0.382 V |
| div2_force_margin_ps (div2) | 33.4 | 40.1 | 32.2 (rerun) | 43.2 |
| Slicer resolve at the 460 mV common mode (slicer) | 34.2 ps | 27.2 ps | 35.4 ps | 23.7 ps |

The locked corners hide three margins:

- The slicer is slowest at ss and -10 °C (47.4 ps against 45.7 ps at the locked ss), at the 280 mV end of the amplifier's common-mode range. At the 460 mV end it is faster cold (34.2 against 35.4 ps with ss's temperature), so the likely cause is the higher threshold of cold devices, which costs the input pair more overdrive at a low common mode than the cold devices gain in speed. The margin to 60 ps stays 12.6 ps.
- The offset residual is largest at ff, 0.665 V and 105 °C (7.0 mV against 5.5 mV at the locked ff and ss), 8 mV inside the limit with no rail hit.
- Every CML block sits on less headroom at ss when the resistors are low. rx_bias sets the unit tail current to 0.46 vdd/(30 kΩ·rfactor), so at ss with rfactor 0.8 every tail carries 1.5 times the current of the locked ss (rfactor 1.2) on the same slow devices at 0.665 V. The locked ss pairs the slow devices with the smallest currents.

CPU seconds (user and system of `signoff sim` and everything it ran, from `/usr/bin/time`), on a machine at a load of 8 to 12:

| Bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| slicer | 40 | 39 | 40 | 34 |
| div2 | 388 | 424 | 459, and 286 for the rerun with the shorter bench | 435 |
| tx | 369 (and 154 for a first run stopped by the 10-minute time-out) | 253 | 302 | 324 |
| duty | 340 | 335 | 302 | 389 |
| deser | 106 | 111 | 27 to the failure; 99 started from zero | 124 |
| offset (one worker) | 653 | 537 (and 509 for a first run lost to a script edit) | 508 | 539 |
| interp | about 1030 in ngspice before we stopped it (not counted by time) | | | |

## Failures

### div2 stalls at ss with the passives low

- Run: `signoff sim signoff/acaphi.toml div2 --corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/crossed/div2_ss_rc_low`, cells/div2.sp of 05:28.
- Symptom: after the first release (1.0 ns) i rises once, then i and q decay to about 0 V by 1.5 ns and stay there until rst rises again (`i did not divide by two after its start`). Releases 2 to 8 start on the 2nd edge, but the swing only grows from 0.25 to 0.27 V over the run, below the 0.30 V that every CML net must keep. The duty bench at the same crossing shows the RX div2 at ±1 mV over 3.5 to 6.5 ns, so f90 does not toggle and `measure phase` fails. The TX div2 in that deck swings 0.29 V, and rx_clkrx's duty error is 0.127 ps.
- The failure follows the resistors, not the capacitors, and needs the hot end of ss (the rerun's bench, transistors):

| Run at ss | div2_start_edge_misses | Releases missed | CPU (s) |
|---|---|---|---|
| `--at rfactor=0.8 --at cfactor=0.8` | 1 | 1 | 286 |
| `--at rfactor=0.8` (cfactor 1.2) | 2 | 1 and 2 | 258 |
| `--at cfactor=0.8` (rfactor 1.2) | 0 | none | 308 |
| `--at temp=-10 --at rfactor=0.8 --at cfactor=0.8` | 0 | none | 342 |
| tt, `--at rfactor=0.8 --at cfactor=0.8` | 0 | none | 326 |

So only the hot end of ss fails with the resistors low. At ss and -10 °C with the same passives the force margin is 34.9 ps, and at tt 39.7 ps.

- Likely cause: the tail currents above. With rfactor 0.8 the div2 latches and buffers carry 1.5 times the locked-ss current on slow devices at 0.665 V, run short of headroom, and the latch loop no longer holds the division after the first releases.
- Bench: the first run's `benches/div2/start_edge.awk` set its smallest and largest start edge only for release 1, so the miss on release 1 hid releases 2 to 8 and the bench exited with `no release gave a start edge`. The owner fixed that at 07:32 and shortened the releases. The rerun at 07:46 (same command, 286 CPU-s) prints `div2_start_edge_misses = 1` on release 1 again, with releases 2 to 8 on the 2nd edge and a force margin of 32.2 ps, so the row misses.
- Status: reported to the owner of div2 at 06:58, 07:15, 07:23, 07:55 and 07:59 UTC, and not mended when this note was written (08:00 UTC). Listed in signoff/pending as `crossed-div2-ss-passives-low`.
- Cause, checked on a copy of the bench deck with the latches' nodes saved: the latch tails leave saturation (0.177 V against a vdssat of 0.198 V) and give about 150 µA, the clock device that should be off carries 14-16% of the tail, and the hold pairs no longer switch fully, so the latches stop regenerating. More fins on the clock devices made it worse. nbias is also 24 mV below its DC value at release 1 in this bench. Details in doc/notes/div2.md.

Attempts, each run with `signoff sim signoff/acaphi.toml div2 --corner C` (C tt, ss or ff) and with the crossing's command, `--out build/crossed/div2_C1` and `div2_cross1` for the first, `div2_C2` and `div2_cross2` for the second, transistors. i is the smallest settled peak of |i - ib| while release 8 divides, from each run's release.data. The latch swing comes from a copy of the crossing's deck with the latch nodes saved.

1. Latch tails of 12 fins with 3.2 kΩ·rfactor loads (38 kΩ/12), track and hold pairs of 24 fins, buffer pairs of 48 fins. At the crossing 0 misses, start edge 2 and 2, force margin 32.6 ps, i 0.309 V and latch 0.310 V. ss 0 misses (31.3 ps, i 0.320 V), ff 0 misses (44.4 ps, i 0.393 V), but tt 1 miss (39.5 ps, i 0.364 V): release 3 fell in the first flop's aperture and started a cycle late, and its second rise of i came 4.1 ps after hold rose again. The slower latches had moved i's rise to 27.0 ps after ckp's rise at tt, behind hold's 23.0 ps. Rejected.
2. LVT clock pairs, latch loads 2.7 kΩ·rfactor, buffer pairs of 48 fins, and 0.5 fF·cfactor on hold to win back the margin of i over hold. At the crossing 0 misses, start edge 2 and 2, force margin 30.2 ps, i 0.307 V, latch 0.307 V. tt, ss and ff 0 misses with force margins of 37.5, 28.1 and 43.0 ps and i 0.366, 0.324 and 0.396 V. duty at ss: clkrx_duty_error 0.138 ps, div2_quadrature_error 0.062 ps. Kept.

Around these we tried scratch variants on copies of the crossing's bench deck (transistors): 32-fin clock devices stalled sooner; 24-fin pairs alone started every release but left i at 0.284 V; the LVT clock pairs alone started every release at 0.273 V; no variant with 32-fin buffer pairs got i above 0.295 V.

- Also with the kept cells: duty at the crossing measures again (clkrx_duty_error 0.121 ps, div2_quadrature_error 0.105 ps), and ss with rfactor 0.8 alone has 0 misses and i 0.302 V.
- Kept in cells/div2.sp. The interp bench at ss afterwards (`signoff sim signoff/acaphi.toml interp --corner ss`, transistors, the div2 release deck without the slicers behind the c2c cells) met its rows: 9.966 deg, no non-monotonic step, least swing 0.3093 V (0.3027 V before). The div2 bench with that deck gave the same figures at ff (force margin 43.04 ps) and at the crossing (0 misses, 30.23 ps).
- The crossing is now a row of the project's configuration, div2_start_passives_low (the div2 bench at ss with rfactor and cfactor 0.8, no miss).
- interp at the same crossing, with the new div2 (`signoff sim signoff/acaphi.toml interp --corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/crossed/interp_ss_rc_low`, transistors, 652 CPU-s): monotonic, 13.829 deg and a least swing of 0.3007 V, all inside their rows but with 1.2 deg and 0.7 mV to spare. The other three crossings were not run for interp.

### deser's operating point failed at ss with the passives low

- Run: `signoff sim signoff/acaphi.toml deser --corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/crossed/deser_ss_rc_low`.
- Symptom: source stepping fails on phase00.sp, then `Transient op failed, timestep too small` with nan on f0 and f90, so run_spice exits 1 and no row is measured. The clkdiv deck of the same run gives 250 ps.
- The deck found its operating point by source stepping alone, because gmin stepping failed at tt and ff.
- Rerun with KLU in every deck (`--out build/crossed/deser_ss_rc_low2`): the same failure, trouble with node f0 at the first time point. A copy of its phase00 deck with gmin stepping allowed before source stepping failed in dynamic and true gmin stepping, source stepping and the transient operating point alike.
- Status then: reported to the owner of rx_deser at 07:17 UTC. Listed in signoff/pending as `crossed-deser-ss-passives-low`.
- Cause, found on copies of the failing phase00 deck (transistors, details in rx_deser-bench-operating-point.md): the bench, not the cell. `.op` on the same deck converges to the reset state in 5.6 CPU-s, the transient operating point fails on the whole cell and on the cell without its dividers but converges on the dividers alone and on the edge half alone, and the cell started from zero (`uic`, nothing set) divides, resets on the first f0 edge, and from 0.6 ns its ck2, ck1 and q crossings lie within 0.012 ps of the run with the dividers set, which captures without error.
- Fix: the deser bench's phase decks start from zero with the supplies at vdd, both dividers in their reset state and every flop holding 0, and solve no operating point. `signoff sim signoff/acaphi.toml deser --corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/runs/cross_after2` (transistors, 99 CPU-s): deser_phases_failed 0 of deser_phases_run 2, clkdiv_period_ps 250, no data or edge error, shifts 11 and 8 bits, ck2 to latest q 39.0 and 39.1 ps, ck1 aligned.
- The other fourteen phases at the crossing (`DESER_PHASES="1 2 3 4 5 6 7"` and `"8 10 11 12 13 14 15"`, same command, 388 and 396 CPU-s, transistors): all passed, with the locked corners' sel and shifts (10, 9, 8 and 7 bits) and ck2 to q of 39.0 to 39.1 ps.
- The same start at the locked corners (`signoff sim ... deser --corner tt`, `ss`, `ff`) keeps every row and every error count and shift; ck2 to latest q moves from 29.9, 43.0 and 22.7 ps to 31.4, 43.2 and 24.2 ps at phase 0, because the compared edge now has rising outputs at every corner (rx_deser-bench-operating-point.md).
- The deser table maker (benches/tables/deser) keeps its operating point. A scratch run of it at the crossing, outside signoff, converged in both decks: setup_ps 20.49, hold_ps -9.49, slicer_q_delay_ps 35.45 (transistors, 63 CPU-s).

### interp with the gate-filtered interpolator

pi was rebuilt for even code steps (pi-linearity.md), and the phase table maker now replays the forwarded clock (phases-cpu.md). We ran the interp bench at the locked corners and at all four crossings with that cell: `signoff sim signoff/acaphi.toml interp` with the options of the crossing table and `--out build/crossed/interp_CROSSING` (ss with the passives low as `interp_ss_rc_low2`), and `--corner C --out build/pre_C` for the locked corners; transistors, each with its own zcal on the model and phase table at the trained driver codes.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| driver codes zp, zn | 7, 7 | 14, 13 | 1, 1 | 13, 12 | 2, 2 | 5, 6 | 11, 9 |
| nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inl_deg | 4.736 | 5.308 | 7.394 | 3.665 | 6.804 | 7.822 | 4.326 |
| pi_swing_v | 0.4102 | 0.3155 | 0.4528 | 0.3790 | 0.3440 | **0.2977** | 0.4594 |
| c2c duty error behind pi, ps | 0.998 | 0.980 | 0.932 | **1.050** | 0.583 | **2.852** | **2.105** |
| c2c duty error behind div2, ps | 0.772 | 0.564 | 0.887 | 0.488 | 0.506 | **1.165** | **2.185** |
| CPU-s (`/usr/bin/time` of signoff sim) | 354 | 370 | 425 | 393 | 353 | 361 | 394 |

- The interpolator's rows hold at every crossing but one: at ss with the passives low the least swing is 0.2977 V against the 0.30 V that the row sets at the locked ss (the old cell gave 0.3007 V there). As at div2, rx_bias gives every tail 1.5 times the locked ss current on the same slow devices at 0.665 V, and the output buffer's pair runs out of headroom. Not mended; listed (crossed-interp).
- INL is better than the old cell's at ss with the passives low (7.8 against 13.8 deg).
- The c2c duty errors exceed the plan's 1 ps at three crossings, behind div2 as well as behind pi, so they are not the interpolator's alone. No row holds them; the duty of div2 and rx_clkrx in the lane, which rows hold, were not run at the crossings. Listed with crossed-interp.

### The clock path reworked

pi was rebuilt with its gates rounded by capacitance behind 5 kOhm and a half bit (pi-rounding.md), rx_bias's replica stacked as a div2 latch half and div2's latch tails resized (rx_bias-replica.md, div2-tail-headroom.md). The swing shortfall above became rows that CI runs at ss with the passives at 0.8:

| Row (limit) | Figure at ss, passives 0.8 | Run |
|---|---|---|
| pi_swing_passives_low (0.30 V) | 0.3258 V, 0.3420 V at half rate | `signoff sim -j 1 signoff/acaphi.toml interp --corner ss`, the pi rework's branch (before the new bias), transistors |
| div2_swing_passives_low (0.30 V) | 0.3043 V (0.284 V before) | `signoff sim signoff/acaphi.toml div2 --corner ss`, the bias rework's branch (before the new pi), transistors |
| tail_headroom_passives_low (0 mV) | -163.1 mV, c2c (unmet, signoff/pending) | `signoff sim signoff/acaphi.toml tails --corner ss`, the bias rework's branch, transistors |

On the merged cells (clean-clone CI of 4d0b7a9, and `signoff sim signoff/acaphi.toml interp --corner ss` after it with 160 harmonics in the half-rate record, transistors): pi's least swing at this crossing is 0.3559 V at full rate and 0.3676 V at half rate, INL 6.92 and 7.06 deg, monotonic; div2's swing is 0.2797 V, below its row (div2_swing_passives_low on signoff/pending); the least tail headroom -166.3 mV. The c2c duty errors at this crossing grew with the new pi (3.080 ps behind pi, 2.324 behind div2, 4.781 and 3.730 at half rate; c2c-duty-pi on signoff/pending). The other three crossings were not run again with the new cells.

### The elastic rx_deser

rx_deser was rebuilt with the elastic stage (rx_deser-elastic.md) after the runs above, and the deser bench now runs only the clkdiv deck; the cell's own bench is deser_wrap (four write starts, each moved 270 ps later and earlier, words compared).

| Figure | tt / ss / ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| clkdiv_period_ps (deser, 249 to 251) | 250 at each | 250 | 250 | 250 | 250 |
| clkdiv_ck_to_q_ps (deser) | | 43.5 | 34.1 | 43.7 | 30.5 |
| CPU-s (`/usr/bin/time`, user) | | 8.3 | 7.2 | 8.2 | 9.2 |
| deser_wrap_errors (deser_wrap, 0) | 0 of 24 at each (ss in the CI run of 8784aac, tt and ff outside CI); ss: 5 of 36 before the start-hop fix (CI run of d196445) | not run | not run | 0 of 24 (CI run of 8784aac, row deser_wrap_passives_low); 0 of 36 before the fix | not run |

- deser: `signoff sim signoff/acaphi.toml deser` with each crossing's options and `--out build/crossed/deser_CROSSING`, transistors, on the sources of 2db7306.
- deser_wrap costs about half an hour of CPU a corner, so it ran at the one crossing that CI holds as a row; the other three are not run. Run at tt and ff, the same bench also set its row's passives of 0.8 there: 0 of 24 words at both (`signoff sim signoff/acaphi.toml deser_wrap --corner tt`, `--corner ff`, transistors, sources of 8784aac).

### Runs lost to the machine, not to the design

- tx at ss and -10 °C first stopped at signoff's 10-minute time-out of the bench, at a load of 12 on 8 cores, after its zcal step (zp 13, zn 12, 0.85%, 3.06%). The second run finished in 375 s of wall time, and the table gives its figures.
- offset at ff, 0.665 V and 105 °C first failed after printing 6.5 mV and no rail hit, because benches/offset/offset was rewritten while bash was still reading it. The table gives the rerun.

## Rows we propose

Project rows in the design targets of signoff/acaphi.toml. div2_start_passives_low is added (div2's misses at ss with the passives low); the others are not:

- `slicer_resolve` at ss with `at = {temp = -10}` (47.4 ps against 60 ps, about 40 CPU-s). It passes today, and it holds the cold end that the locked ss leaves out.
- `pi_swing` at ss with `at = {rfactor = 0.8, cfactor = 0.8}` (0.3007 V with the new div2, about 11 CPU-minutes more in CI, which is over its CPU budget already).
- `deser_phases_failed` and `deser_phases_run` at ss with `at = {rfactor = 0.8, cfactor = 0.8}` (0 of 2 phases failed with the bench started from zero, about 100 CPU-s with its clkdiv deck; `clkdiv_period` comes with it at 250 ps).

## Not run

- interp at three of the four crossings; ss with the passives low ran once div2 was mended (above). The stepped clock-path run of the first round cost 35 to 50 CPU-minutes a corner, which did not fit beside the other runs. We stopped our run at ss and -10 °C after about 17 CPU-minutes of ngspice, when the machine's ngspice count had to come down. The most telling crossing for it is ss with the passives low, because pi takes its tails from the same rx_bias and had 0.304 V of swing at the locked ss against the 0.30 V row (interp bench at ss, 4046 CPU-s, run by the owner of pi).
- The slicer at rfactor alone. Its deck and the slicer cell have no resistor that scales with rfactor, so signoff refuses `--at rfactor` for that bench.
- The amplifier's common-mode range at the crossings. The slicer deck sweeps 280 to 460 mV, the range that benches/tables/amp gave at ss. benches/tables/amp is not a bench of its own, so we did not rerun it.
- The lane and the model bench, which are not block benches.
