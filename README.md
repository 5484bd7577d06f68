# Acaphi

Acaphi is the receive-timing and data slice of an HBM-style interface on a silicon interposer. It carries one single-ended data bit at 16 Gb/s beside a forwarded differential 8 GHz clock, and the receiver runs at quarter rate from 4 GHz quadrature. Timing uses dual-loop phase interpolation: a divide-by-2 core loop, and a digital peripheral loop of two CML interpolators whose edge code a bang-bang CDR sets and whose data code sits at a trained offset from it. The design is pre-layout on the ASAP7 0.7 V FinFET models. Every analog block is a hand-written transistor netlist, the logic is synthesisable SystemVerilog, and a bit-by-bit C++ link model around the Verilated logic trains the codes that the transistor lane then runs.

```
 TX die                                                         3 mm interposer           RX die
 tx_logic: words 16b @ 1 GHz -> 8b @ 2 GHz -> tx_ser2 x4 -> tx_mux4 -> tx_driver (zp, zn) == dq ==> rx_amp (vs vref) -> slicer x8 (trims) -> rx_deser (wstart, wphase) -> rx_logic
 8 GHz -> div2 -> c2c -> ck0..ck270 -^        1010 -> tx_mux4 -> tx_driver x2 ===== clk ====> rx_clkrx -> div2 -> pi x4 (codes) -> c2c -> data and edge clocks
           clkdiv -> ck2 (2 GHz)              tx_zcal against the reference resistor sets zp, zn      div2 -> c2c -> fixed clocks -> rx_deser, rx_logic
```

## Results

Each figure names the run that made it and whether it comes from transistors or the model. Only `SIGNOFF PASS`, the last line of a whole `signoff run`, is signed off; every open row and part is listed in [signoff/pending](signoff/pending), which CI prints.

### This version (latency: the TX register to line)

tx_ser2 samples `serial_data` just before each ck2 rise, so a byte that tx_logic registers on one rise leaves from the next. The link model had sent it from the rise that registered it, half a word clock early; with that mended, the worst of the 8 divider releases reached 6.17 word clocks at ff. tx_gearbox now puts a word's low half on `serial_data` at the edge that registers the word, so a word leaves one ck2 cycle after its register, as the plan's latency budget gives the gearbox (doc/notes/tx-register-to-line.md). No cell changed.

The figures below come from the model and lane benches run one at a time on 6c35fce, `signoff sim signoff/acaphi.toml model --corner C` and `... lane --corner C` (schematic netlists with wire loads of 0.15 fF a net; tables and lane on transistors, training and latency on the model). Every row of those benches that has a figure yet was met at tt, ss and ff (the idle and half-rate rows have none). `bash .ci/run` on a clean clone of 8d2dea4 with an empty HOME ended SIGNOFF OPEN, exit 0, and its `signoff run` printed the same figures at every corner (CPU below). The block benches' figures are those of the clock-path version below, whose cells this version keeps; that CI printed the same figures for them.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared after lock | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | transistors, lane |
| Amplifier eye, height and width | 333.3 mV, 0.837 UI | 289.4 mV, 0.675 UI | 325.6 mV, 0.904 UI | 200 mV and 0.55 UI at ss | transistors, lane |
| Amplifier eye by peak distortion | 327.8 mV | 297.6 mV | 310.0 mV | 200 mV at ss (our row) | model |
| Model against lane: eye height, margin at the sampling instant | 0.31%, 11.49% | 3.93%, 6.24% | 0.13%, 4.18% | 20% each | model and transistors |
| Energy per bit, TX and RX with the clock pair, without tx_zcal | 0.885 pJ | 0.750 pJ | 1.080 pJ | 2.0 at tt (stretch 1.2) | transistors, lane |
| Forwarded-clock duty at rx_clkrx, div2 quadrature error | 0.060, 0.426 ps | 0.302, 0.803 ps | 0.077, 0.224 ps | 1 ps each (plan) | transistors, lane |
| Trained data, edge code, write phase | 11, 4, 0 | 8, 0, 0 | 63, 55, 0 | | model (logic trained) |
| Trained data code from the widest clean margin; worst of the 8 releases | 1; 1 | 0; 1 | 1; 2 | 1 (our row) | model |
| TX bytes not sent one ck2 cycle plus the TX pipeline after their register, of 540 | 0 | 0 | 0 | 0 (our row) | model |
| Latency at the circuits' release; worst of the 8 releases | 4.70; 5.45 | 4.73; 5.48 | 5.67; 5.67 | 6 each | model |
| Clean margin at the trained code; margin at 1e-12 (estimate), worst of 8 dither records | 0.738; 0.576 UI | 0.568; 0.379 UI | 0.837; 0.616 UI | 0.3 UI (stretch) | model |
| Margin at 1e-12 at the jitter measured in the same run (1.105 ps rms) | | 0.302 UI | | not judged | model |
| Logic bench: failures, cases, listed misses; reset unknowns | 0, 31, 3; 0 | | | 0; 0 | model and RTL (`signoff sim signoff/acaphi.toml logic`) |

- At ff the circuits' release trains the data code to 63, a UI from the other releases' 14 and 15, and its word alignment falls to 24, the floor of the window, so that release gives the corner's worst latency (doc/notes/latency-release.md).
- tx_zcal is not included in any energy figure here: its replicas draw a standing current after calibration (about 3.9 mA at tt, 3.7 at ss and 4.1 at ff, about 0.17 pJ/bit at tt, with tx_zcal powered at the driver's codes beside the lane in a run outside the benches, transistors). The 2.0 pJ/bit row still holds with it.
- The logic bench's skew sweeps pass or fail by the jitter and noise seed: over seeds 1..8 the six cases failed at 15 of 48 case-seeds before this version and 19 of 48 after. At seed 1 skew_sweep_ss and skew_sweep_earlier_ss are now listed misses and skew_sweep_ff left the list (skew-sweep-seeds on signoff/pending).
- A lane of 128 bits shows no low error rate: it is a functional check with no noise or jitter. The margin at 1e-12 is the model's estimate with 0.7 ps rms clock jitter, 2 mV rms input noise and the CDR's dither in tracking.

### Clock-path version (jitter benched, tails at their current, no idle leak, half-rate interpolation, benches that own their tables)

`bash .ci/run` on a clean clone of 4d0b7a9 with an empty HOME ended **SIGNOFF FAIL, exit 2**: three rows failed that signoff/pending does not list. Two are failures of the benches' own windows, mended after the run and rerun outside CI; the third was scan_distance at ff. The faults were caught (3 of 3). Figures come from its `signoff run signoff/acaphi.toml` (schematic netlists with wire loads of 0.15 fF a net): transistors for the lane and block benches, model for the rest.

- div2_start_edge_misses at ff: release 3 divided, but the bench's 4-cycle reset pulse ended its force window 1.5 ps before i's second rise. The releases are now 8 input cycles apart and low for 5 (5 within 7 failed at ss): `signoff sim -j 1 signoff/acaphi.toml div2 --corner C` gave 0 misses at tt, ss and ff and at each with the passives at 0.8 (doc/notes/div2.md).
- pi_swing_passives_low: the half-rate phase table at ss with the passives at 0.8 missed its replay's fit bound (0.0209 against 0.02 ps with 120 harmonics). With 160 harmonics, `signoff sim signoff/acaphi.toml interp --corner ss` met every interp row at ss and at the crossing (doc/notes/pi-rounding.md).
- scan_distance at ff: 2 codes against 1, after the rework changed pi's code steps. The model benches of the latency version meet it at every corner (1, 0 and 1 codes).

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared after lock | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | transistors, lane |
| Amplifier eye, height and width | 335.4 mV, 0.837 UI | 294.0 mV, 0.675 UI | 325.2 mV, 0.904 UI | 200 mV and 0.55 UI at ss | transistors, lane |
| Amplifier eye by peak distortion | 327.8 mV | 297.6 mV | 310.0 mV | 200 mV at ss (our row) | model |
| Model against lane: eye height, margin at the sampling instant | 0.93%, 0.53% | 2.32%, 19.88% | 0.00%, 6.01% | 20% each | model and transistors |
| Energy per bit, without tx_zcal | 0.884 pJ | 0.750 pJ | 1.081 pJ | 2.0 at tt (stretch 1.2) | transistors, lane |
| Forwarded-clock duty at rx_clkrx, div2 quadrature error | 0.060, 0.425 ps | 0.302, 0.804 ps | 0.078, 0.239 ps | 1 ps each (plan) | transistors, lane |
| Edge slicers' vote balance | -0.97 | -0.56 | -0.91 | not judged | transistors, lane |
| rx_deser words in error, four write starts each moved 270 ps earlier and then later | | 0 of 24; 0 of 24 with the passives at 0.8 | | 0 (our row, ss) | transistors, deser_wrap |
| Trained data, edge code, write phase; centring codes | 12, 4, 0; 14 | 7, 0, 0; 15 | 14, 7, 1; 11 | | model (logic trained) |
| Trained data code from the widest clean margin; worst of the 8 releases | 0; 1 | 1; 1 | **2**; 2 | 1 (our row) | model |
| Latency at the circuits' release; worst of the 8 releases, with each TX byte sent a ck2 cycle early | 5.20; 5.45 | 5.23; 5.48 | 5.17; 5.67 | 6 | model |
| Clean margin at the trained code; margin at 1e-12 (estimate), worst of 8 dither records | 0.765; 0.504 UI | 0.647; 0.330 UI | 0.752; 0.537 UI | 0.3 UI (stretch) | model |
| Margin at 1e-12 at the jitter measured in the same run (1.105 ps rms) | | 0.254 UI | | not judged | model |
| Forwarded-clock random jitter, total; pi's share | | **1.105 ps**; **0.512** | | 0.7 ps; 0.5 (our rows) | transistors, jitter |
| Least CML tail vds - vdsat | | **-129.8 mV**; **-166.3 mV** with the passives at 0.8 | | 0 (our rows) | transistors, tails |
| div2 i and q swing | 0.294 V | **0.257 V**; **0.280 V** with the passives at 0.8 | 0.327 V | 0.30 V at ss (our rows) | transistors, div2 |
| div2 start over 8 releases | 2nd edge, 0 misses | 2nd edge, 0 misses; 0 with the passives at 0.8 | 1 miss in CI (the bench's window), 0 after its mend (and 0 at every setting) | 2nd edge, 0 misses | transistors, div2 |
| Interpolator, full rate: INL, non-monotonic steps, least swing | | 4.68 deg, 0, 0.369 V; 0.356 V with the passives at 0.8 | | 15 deg, 0, 0.30 V at ss | transistors, interp |
| Interpolator, half rate (degrees of 2 GHz) | | 4.21 deg, 0, 0.373 V (after CI; 4.23 deg in CI) | | 15 deg, 0, 0.30 V at ss (our rows) | transistors, interp |
| c2c duty error behind pi, behind div2 | | 2.66, 0.17 ps; 3.29, 1.75 ps with the passives at 0.8 | | 1 ps (plan, no row) | transistors, interp |
| c2c supply current disabled; tail enable to full clock swing | | 0.146 µA; 1780 ps | | 1 µA (our row) | transistors, idle |
| Slicer resolve, 20 mV, worst of five common modes | | 45.7 ps | | 60 ps at ss | transistors, slicer |
| Residual slicer offset after trim, 32 seeds by 8 slicers | 4.5 mV | 5.5 mV | 5.5 mV | 15 mV | transistors, offset |
| TX driver after zcal: impedance error, largest step, 10-90% edge | 0.70%, 3.57%, 14.9 ps | 2.44%, 3.02%, 18.4 ps | 0.34%, 4.54%, 13.7 ps | 5%, 5%, 25 ps (plan) | transistors, tx |
| Logic bench: failures, cases, listed misses; reset unknowns | 0, 31, 2; 0 | | | 0; 0 | model and RTL |

- pi rounds its pair gates with 96-fin gate capacitors behind 5 kOhm, and a half port switches a 7 fF bank onto each gate (doc/notes/pi-rounding.md). rx_bias's replica is stacked as a div2 latch half, and div2's latch tails now sit in saturation (doc/notes/rx_bias-replica.md, div2-tail-headroom.md). c2c's mirror gates are split from its diode when disabled (doc/notes/c2c-idle-current.md).
- Still open (signoff/pending): the jitter (the TX c2c, tx_mux4 and RX c2c are now the larger part), the tails of c2c, rx_clkrx, div2's clock converter and pi's buffer, div2's swing behind the new pi's heavier load, and scan_distance at ff. The c2c duty behind pi grew to 2.66 ps at ss (c2c-duty-pi).
- The div2 and interp figures after CI are from the sources after 4d0b7a9, which change only those two benches' windows (and share one wrdata reader between the slicer and jitter measures, checked by their unit tests only).
- A lane of 128 bits shows no low error rate: it is a functional check with no noise or jitter. The margin at 1e-12 is the model's estimate with 0.7 ps rms clock jitter, 2 mV rms input noise and the CDR's dither in tracking.

### Tracking version (elastic rx_deser, scan on a circle centred in time, offsets in the loop)

`bash .ci/run` on a clean clone of 8784aac with an empty HOME ended SIGNOFF OPEN, exit 0: every row met but the idle, half-rate and flow rows that are not built yet, and the three faults caught. Its `signoff run signoff/acaphi.toml` (schematic netlists with wire loads of 0.15 fF a net) gave the figures below (transistors for the lane and block benches, model for the rest). The deser_wrap figures at tt and ff are `signoff sim signoff/acaphi.toml deser_wrap --corner C` on the same sources, outside CI.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared after lock | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | transistors, lane |
| Amplifier eye, height and width | 333.9 mV, 0.837 UI | 291.8 mV, 0.678 UI | 328.8 mV, 0.907 UI | 200 mV and 0.55 UI at ss | transistors, lane |
| Amplifier eye by peak distortion (worst data and neighbour pattern) | | 297.4 mV | | 200 mV at ss (our row) | model |
| Model against lane: eye height, margin at the sampling instant | 0.44%, 10.84% | 2.98%, 4.83% | 1.09%, 1.59% | 20% each | model and transistors |
| Energy per bit, without tx_zcal | 0.873 pJ | 0.741 pJ | 1.069 pJ | 2.0 at tt (stretch 1.2) | transistors, lane |
| Forwarded-clock duty at rx_clkrx, div2 quadrature error | 0.021, 0.283 ps | 0.278, 0.639 ps | 0.104, 0.094 ps | 1 ps each (plan) | transistors, lane |
| Edge slicers' vote balance | -0.97 | -0.59 | -0.34 | not judged | transistors, lane |
| rx_deser words in error over four write starts, each moved 270 ps earlier and then to 270 ps later | 0 of 24; 0 of 24 with the passives at 0.8 (outside CI) | 0 of 24; 0 of 24 with the passives at 0.8 | 0 of 24; 0 of 24 with the passives at 0.8 (outside CI) | 0 (our row, ss) | transistors, deser_wrap |
| Trained data, edge code, write phase; centring codes | 2, 56, 0; 14 | 13, 4, 0; 15 | 6, 61, 0; 11 | | model (logic trained) |
| Trained data code from the widest clean margin, at the circuits' release; worst of the 8 releases | 0; 1 | 0; 1 | 0; 1 | 1 (our row, the circuits' release) | model |
| Buffer fill at the handed codes | 448 ps | 398 ps | 437 ps | | model |
| Latency at the circuits' release; worst of the 8 releases, with each TX byte sent a ck2 cycle early | 5.19; 5.69 | 5.22; 5.47 | 5.29; 5.54 | 6 | model |
| Clean margin at the trained code; margin at 1e-12 (estimate), worst of 8 dither records | 0.801; 0.528 UI | 0.615; 0.403 UI | 0.834; 0.423 UI | 0.3 UI (stretch) | model |
| Slicer resolve, 20 mV, worst of five common modes | | 45.7 ps | | 60 ps at ss | transistors, slicer |
| Residual slicer offset after trim, 32 seeds by 8 slicers | 4.5 mV | 5.5 mV | 5.5 mV | 15 mV | transistors, offset |
| Interpolator behind rx_clkrx and div2: INL, non-monotonic steps, least swing | | 6.85 deg, 0, 0.3155 V | | 15 deg, 0 at ss; 0.30 V (plan) | transistors, interp |
| Logic bench: failures, cases, listed misses; reset unknowns | 0, 31, 2; 0 | | | 0; 0 | model and RTL (`benches/logic/logic`) |

- The deser wrap errors at ss (5 words of 36 in the run of d196445) came from the read side starting a cycle late for write phases 0 and 1: the tap tree loaded the start flop that the next hop took. Each start hop now takes the previous flop's master latch through an inverter (doc/notes/rx_deser-read-start-slip.md). By the ss table figures 270 ps later from the start rule's shortest fill leaves 4.2 ps of room, the least of any corner.
- The offset scan now centres its clean run in time, from the interpolator's code steps that the model writes into registers 0x20-0x2F from the phase table, so uneven codes no longer pull the landing off the widest margin (doc/notes/scan-circle.md). At releases other than the circuits' the CDR's dither when the scan holds the edge code can leave it one code off.
- rx_gearbox's alignment search is 24..39 of its 0..47 reach, which took the worst release's latency from 6.04 to 5.54 word clocks at ff and keeps two entries of correction room above (doc/notes/latency-release.md).
- The trims train on mismatch seed 1's offsets, and the lane runs the same seed. The listed logic misses are constant_ones (its 400 ps of drift to build the integral overruns the buffer's room) and skew_sweep_ff (at 5/8 UI the edge slicers e1 and e3 cross inside rx_deser's retime windows).
- A lane of 128 bits shows no low error rate: it is a functional check with no noise or jitter. The margin at 1e-12 is the model's estimate with 0.7 ps rms clock jitter, 2 mV rms input noise and the CDR's dither in tracking.

### Gate-filtered interpolator version

The CI run below is `bash .ci/run` on a clean clone of commit b35e320 with an empty HOME, which ended SIGNOFF OPEN with only the idle, half-rate and flow rows open (its `signoff run signoff/acaphi.toml`, schematic netlists with wire loads of 0.15 fF a net), the first with the gate-filtered interpolator (doc/notes/pi-linearity.md).

| Figure | tt | ss | ff | Limit (specification) | From |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, bits compared after lock | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 | transistors, lane |
| Amplifier eye, height and width | 335.1 mV, 0.836 UI | 299.4 mV, 0.687 UI | 326.8 mV, 0.911 UI | 200 mV and 0.55 UI at ss | transistors, lane |
| Amplifier eye by peak distortion (worst data and neighbour pattern) | 327.9 mV | 297.4 mV | 309.9 mV | 200 mV at ss (our row) | model |
| Energy per bit, TX and RX with the clock pair, without tx_zcal | 0.864 pJ | 0.732 pJ | 1.058 pJ | 2.0 at tt (stretch 1.2) | transistors, lane |
| Model against lane: eye height, margin at the sampling instant | 0.80%, 11.1% | 0.34%, 13.1% | 0.48%, 9.5% | 20% each | model and transistors |
| Sampling margin at the data slicers' instants, lane and model (clean) | 0.714, 0.793 UI | 0.490, 0.554 UI | 0.537, 0.588 UI | (agreement above) | transistors, model |
| Latency, TX word register to RX word register, with each TX byte sent a ck2 cycle early | 5.69 | 5.72 | 5.54 word clocks | 6 | model |
| Sampling margin at 1e-12 (estimate) | 0.530 UI | **0.295 UI** | 0.328 UI | 0.3 UI (stretch) | model |
| Trained codes: data, edge, sel, zp, zn, trims | 2, 57, 3, 7, 7, 16 | 12, 4, 0, 14, 13, 16 | 4, 61, 3, 1, 1, 16 | | model (logic trained) |
| Edge slicers' vote balance (late less early, over votes) | 0 | -0.59 | -0.41 | not judged | transistors, lane |
| Slicer resolve, 20 mV, worst of five common modes 280-460 mV | | 45.7 ps | | 60 ps at ss | transistors, slicer |
| Residual slicer offset after trim, 32 seeds by 8 slicers; rail hits | 4.5 mV; 0 | 5.5 mV; 0 | 5.5 mV; 0 | 15 mV | transistors, offset |
| Interpolator behind rx_clkrx and div2: INL, non-monotonic steps, least swing | | 5.31 deg, 0, 0.3155 V | | 15 deg, 0 at ss; 0.30 V (plan) | transistors, interp |
| TX driver after zcal: codes, impedance error, largest step, 10-90% edge | 7/7, 0.70%, 3.57%, 14.9 ps | 14/13, 2.44%, 3.02%, 18.4 ps | 1/1, 0.34%, 4.54%, 13.7 ps | 5%, 5%, 25 ps (plan) | transistors, tx |
| Forwarded-clock duty at rx_clkrx, div2 quadrature error | 0.006, 0.258 ps | 0.251, 0.602 ps | 0.111, 0.115 ps | 1 ps each (plan) | transistors, lane |
| div2 start over 8 releases in one input cycle | 2nd edge, 0 misses | 2nd edge, 0 misses; 0 misses with the passives at 0.8 | 2nd edge, 0 misses | 2nd edge (plan) | transistors, div2 |
| rx_deser phases passed, clkdiv period at 8 GHz | 2 of 2, 250 ps | 2 of 2, 250 ps; 2 of 2 with the passives at 0.8 | 2 of 2, 250 ps | all, 250 ps (plan) | transistors, deser |
| Logic bench: failures, cases, listed misses; reset unknowns | 0, 20, 2; 0 | | | 0; 0 | model and RTL |
| Channel loss and FEXT at 8 GHz | 2.000 dB, -26.00 dB | | | 2.0 dB, about -26 dB | channel model (`make channel-test`) |

Energy at tt, without tx_zcal (its replicas draw a standing current after calibration), splits as TX data 0.109, TX clock pair 0.390, TX clock generation 0.062, amplifier and bias 0.064, clock receiver and div2 0.053, interpolators and slicer clocks 0.158, slicers 0.011, deserialiser and fixed clocks 0.015 pJ/bit (same run); the interpolators' output buffers added 0.06 pJ/bit. The lane's eyes are in doc/plots/lane_eye_tt.png, lane_eye_ss.png and lane_eye_ff.png (same run).

The interpolator was rebuilt so that its codes step evenly: behind div2 its largest code step was 16.6 ps at tt and 28.8 ps at ff, against 3.9 ps ideal, and the training logic, which centres the data code in codes, landed up to 11 ps off the eye's centre in time. Each pair gate now sits behind a resistive filter, the pairs run in weak inversion, and a CML buffer restores the swing (doc/notes/pi-linearity.md). In the interp bench the largest step is 5.9 ps at ss, 6.0 at tt and 8.6 at ff (transistors, doc/notes/pi-linearity.md). Training now lands on the widest clean margin at tt, one code from it at ss and two at ff; the model-lane margin agreement, 24.5% at ss before, is within 13.1% at every corner, and the stretch margin at 1e-12 misses 0.3 UI only at ss, by 0.005 UI.

rx_deser now has an elastic stage (doc/notes/rx_deser-elastic.md, doc/notes/rx_deser.md). Every slicer output is retimed onto the data clock, four data and four edge bits a cycle are written into a three-entry buffer on the data clock and read on the fixed clock, and the logic starts the write side from the fixed domain by a start rule on the data code. A data-code wrap then moves only the buffer's fill, so the logic bench's wrap_earlier and wrap_later, listed misses before, pass, and the capture select is gone. The model adds centring codes to the rule's dclk_phase register so that the start fill sits mid-way in the buffer's room (the cell's tap and read delays had put it 74 ps low at tt). The cell has 1870 devices against 926. Training starts the write side before acquisition and again after the offset scan, and the logic keeps the unwrapped data phase so that a later start corrects the word alignment by whole entries (logic bench lock_restart).

Training also takes the offset scan's longest clean run on the circle of 16 offsets and then searches for the crossing with the data code kept, so the phase detector pairs each edge sample with the right data samples (doc/notes/scan-circle.md). The model trains the trims on the offsets of mismatch seed 1, measured in the model bench's own deck, and the lane runs rx_amp and the slicers with the same seed. margin_ui is the worst of eight dither records. The TX pipeline and the RX start come from the benches' own runs, and the model prints the latency at the circuits' release and the worst of the 8 releases (doc/model.md).

A lane of 128 bits shows no low error rate: it is a functional check with no noise or jitter, because ngspice's devices are silent in transient. margin_ui is the model's estimate at 1e-12 with 0.7 ps rms clock jitter, 2 mV rms input noise and the CDR's dither in tracking; it is the specification's stretch row and gates nothing.

The codes come from training on the model. The lane and model benches run the block tables in the plan's order (impedance table, zcal on the model, pulse responses at the trained driver codes, clock phases from one stepped run of the clock path, amplifier, slicer and deserialiser tables), train the Verilated logic on them, and the lane bench then runs the whole transistor deck at the trained interpolator codes, trims, impedance codes and write phase (doc/notes/model-bench.md, doc/notes/lane.md, doc/model.md, doc/logic.md). The training trace and the margin scan at tt are in doc/plots/training_trace_tt.png and doc/plots/margin_scan_tt.png (model on the committed tt table set, renewed from the CI run of b35e320; doc/notes/plots.md).

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were run outside CI on each block's shortest bench (doc/notes/crossed-corners.md). div2 stopped dividing at ss with the resistors and capacitors at 0.8; its latches and buffers were mended (doc/notes/div2.md), and that crossing is a row of CI (div2_start_passives_low). The deser bench's operating point failed at the same crossing; the bench now starts from zero, and the elastic rx_deser's wrap bench runs there as a row of CI (deser_wrap_passives_low). The other three crossings were not run with the elastic cell. With the new interpolator the interp bench is monotonic at all four crossings with at most 7.8 deg of INL, but its least swing at ss with the passives at 0.8 is 0.2977 V against the 0.30 V the plan sets at ss (crossed-interp on signoff/pending).

## CPU

`bash .ci/run` on a clean clone of 8d2dea4 with an empty HOME printed **9561 CPU-s (159 CPU-minutes)** and 1918 s of wall time on this 8-core machine, with no other job of ours running: inside the plan's 180 CPU-minutes, above its aim of 150. It ended SIGNOFF OPEN, exit 0, with every failed row on signoff/pending and the faults caught (3 of 3), and printed the figures of this version's table above. The clean-clone CI of 4d0b7a9 printed 16656 CPU-s (278 CPU-minutes) and 3441 s with other runs of ours beside it for its last 20 minutes, and its command benches took 1.3 to 2.6 times the CPU of the same benches here (the lane decks 1565, 1498 and 1671 CPU-s against 908, 829 and 904), so the figure moves with the machine's load and the budget is not held with margin (ci-cpu-budget on signoff/pending).

Every bench makes every table it reads in its own run folder (review C8), so the model and lane benches each make the whole table set at each corner, the tx bench its zcal tables and the interp bench its phase tables in both modes. Command benches print their own CPU (`cpu_s_NAME_bench`, user and system of the bench and its children, benches/common/cpu.sh); the figures below are those of the CI run of 8d2dea4, in CPU-s.

| Bench | tt | ss | ff | Corners in CI | Note |
|---|---|---|---|---|---|
| lane, with the tables it made | 1316 | 1277 | 1336 | 3 | of which the lane deck 908, 829, 904 |
| model, with the tables it made | 400 | 432 | 423 | 3 | phase table 205, 198, 226; deser 68, 69, 70; slicer 43, 43, 41; pulse 38, 34, 38; zcal 23, 20, 24; offsets 14, 11, 14; jitter 49 at ss only |
| deser_wrap, its own deser table and four starts | | | | ss, and ss with the passives at 0.8 | not printed by the bench; about 1360 and 1460 in its own runs outside CI, on a loaded machine (doc/notes/rx_deser-wrap-cpu.md) |
| interp, both modes, its own zcal and phase tables | | 422 | | ss, and ss with the passives at 0.8 (454) | |
| div2 | 140 | 132 | 141 | 3, and ss with the passives at 0.8 (126) | |
| offset (32 seeds) | 99 | 129 | 90 | 3 | |
| tx, its own zcal tables | 73 | 77 | 75 | 3 | |
| idle | | 55 | | ss | |
| logic | 55 | | | 1 | |
| jitter | | 48 | | ss | |
| tails | | 26 | | ss, and ss with the passives at 0.8 (25) | |
| faults: logic bench, slicer deck, model bench at ss with rx_amp's loads doubled | | | | | 263 s of wall time |

The lane decks alone are about 2640 CPU-s, 44 CPU-minutes, and each model table set about 400. The cuts to the makers that paid for benches owning their tables are in doc/notes/rx_deser-table-cpu.md, pulse-table-cpu.md, offset.md, rx_deser-wrap-cpu.md and phases-cpu.md.

### Earlier runs

`bash .ci/run` on a clean clone of b35e320 with an empty HOME printed a CPU time of 9372 s (156 CPU-minutes) and a wall time of 2360 s on this 8-core machine, inside the plan's budget of 180 CPU-minutes and above its aim of 150. The same check on a clean clone of 1f6d6f8 (the same decks; only the logic bench's table sets and docs differ) printed 12085 s (201 CPU-minutes) and 3023 s of wall time, with the lane decks at 1565, 1437 and 1591 CPU-s: the machine's load moves the total by a third, so the budget is not held with margin and stays open (ci-cpu-budget on signoff/pending). Every row figure in its values.csv is the same as in b35e320's, it ended SIGNOFF OPEN with the same seven rows open, and its faults were caught (3 of 3). The run of e572401 took 14381 s and 3901 s. The phase table maker now runs the TX once and replays its forwarded clock at the RX pads, which halved it (doc/notes/phases-cpu.md). The lane decks also took less CPU than in that run (1171, 1021 and 1168 against 1759, 1620 and 1889 CPU-s) with four more devices in each pi cell; we did not separate the machine's load from the deck in that difference. The attempts that were not kept are in doc/notes/tables-cpu.md and doc/notes/offset.md.

## Using it

| Command | What it does |
|---|---|
| `make lane` | builds the tools, the logic and the model, then runs the lane bench at tt through `signoff sim` (`CORNER=ss` or `ff` selectable): block tables, training on the model, the whole transistor lane at the trained codes. It exits 0 only when every lane row at that corner passes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests, runs `signoff run` whole on each configuration in signoff/, and prints the open list, its wall time and its CPU time (user and system of everything it ran) |

`make test` is the same as `.ci/run` without the installs. Every bench also runs alone through `signoff sim signoff/acaphi.toml BENCH --corner C`, and these targets do that at `CORNER`: `make model-bench`, `make tx`, `make duty` (no row reads it, so CI leaves it out; the lane measures the duty rows), `make div2`, `make interp`, `make slicer`, `make offset`, `make block-deser`, and, with `CORNER=ss` where their rows are, `make jitter`, `make tails` and `make idle`. Others: `make logic-lint`, `make logic-reset`, `make logic-synth` (yosys read_slang), `make logic-bench`, `make channel-test`, `make tables` (sizing tables), `make plots` and `make lane-plot` (redraw the PNGs in doc/plots with gnuplot).

## Tools it needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at each corner and holds every figure to the specification's rows. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 with libngspice | every simulation, and the sizing tool in process |
| g++ (C++17), make, python3 | the tools, the model, the bench scripts and their tests |
| Verilator 5.046 | the logic's lint, the model and the logic bench |
| Icarus Verilog 13 | the logic's reset test and unit cases |
| Yosys with read_slang | the logic's synthesis check (`make logic-synth`, not in CI) |
| gnuplot-nox (Debian) | only to redraw the plots in doc/plots |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one transistor subcircuit a block, ports in doc/blocks.md |
| cells/behavioural/ | behavioural views with the same ports, kept from closing the first lane; no bench or row uses them |
| rtl/ | tx_logic, rx_logic and their modules, one a file (doc/logic.md) |
| model/ | the link model around the Verilated logic (doc/model.md) |
| benches/tables/ | table makers for the model: zcal, pulse, phases, amp, slicer, deser, jitter; each bench runs them in its own run folder |
| benches/model/, benches/lane/ | the model bench and the lane bench (command benches of signoff) |
| benches/tx, duty, div2, interp, slicer, offset, deser, jitter, tails, idle, logic | the block and logic benches of signoff/acaphi.toml |
| benches/channel/ | the bench's channel model, its fit and checks |
| tools/sizing/ | gm/ID and inverter delay tables from ngspice sweeps, and the tables |
| tools/measure/ | PRBS, sampling, compare, eye, margin, energy, phase, vote and table checks |
| tests/ | the unit-test runner, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | block interfaces, design notes, the design review and plots |
