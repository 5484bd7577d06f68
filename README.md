# Acaphi

Acaphi is the receive-timing and data slice of an HBM-style interface on a silicon interposer. It carries one single-ended data bit at 16 Gb/s beside a forwarded differential 8 GHz clock, and the receiver runs at quarter rate from 4 GHz quadrature. Timing uses dual-loop phase interpolation: a divide-by-2 core loop, and a digital peripheral loop of two CML interpolators whose edge code a bang-bang CDR sets and whose data code sits at a trained offset from it. The design is pre-layout on the ASAP7 0.7 V FinFET models, and every block is a hand-written transistor netlist.

```
 TX die                                                         3 mm interposer           RX die
 words 8b @ 2 GHz -> tx_ser2 x4 -> 4b @ 4 GHz -> tx_mux4 -> tx_driver ==== dq ====> rx_amp (vs vref) -> slicer x8 -> rx_deser -> 16b @ 2 GHz
 8 GHz -> div2 -> c2c -> ck0..ck270 -^           1010 -> tx_mux4 -> tx_driver x2 == clk ==> rx_clkrx -> div2 -> pi x4 -> c2c -> data and edge clocks
           clkdiv -> ck2 (2 GHz)                  two neighbours (bench) couple onto dq         div2 -> c2c -> fixed clocks -> rx_deser
```

## Results

Each figure names the run that made it and whether it comes from transistors, the schematic or the model. Only `SIGNOFF PASS`, the last line of a whole `signoff run`, is signed off; every open row is listed in [signoff/pending](signoff/pending), which CI prints.

| Figure | Result | Limit (specification) | Run | From |
|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, tt, codes trained on the model | 0 errors in 128 bits | 0 in at least 127 | `make lane CORNER=tt` (signoff sim, lane bench) | transistors |
| PRBS7 errors at 16 Gb/s, ss and ff, first lane's cells and own codes | ss 1 error in 128 bits (open), ff 0 in 136 | 0 in at least 127 | `signoff run`, lane at ss and ff, before the trained codes | transistors |
| Amplifier eye, tt | 329.9 mV, 0.807 UI | 200 mV, 0.55 UI at ss | `make lane CORNER=tt` | transistors |
| Amplifier eye, ss, first lane's cells | 170 mV, 0.424 UI (open) | 200 mV, 0.55 UI | `signoff run`, lane at ss, before the calibrated driver | transistors |
| Energy, tt | 0.802 pJ/bit | 2.0 (stretch 1.2) | `make lane CORNER=tt` | transistors |
| Model against lane, tt | eye 1.11%, margin 0.71% (lane 0.448 UI at the data slicers' instants, model 0.445 UI) | 20% each | `make lane CORNER=tt` | model and transistors |
| Slicer resolve, 20 mV, ss, worst of five input common modes from 280 to 460 mV | 45.7 ps | 60 ps | `signoff sim signoff/acaphi.toml slicer --corner ss` | transistors |
| Slicer offset after trim, worst of 32 seeds × 8 slicers, at the amplifier input | tt 4.5 mV, ss 5.5 mV, ff 5.5 mV, no trim at a rail | 15 mV | `signoff sim signoff/acaphi.toml offset --corner tt` (ss, ff) | transistors, drawn threshold shifts |
| Interpolator behind the TX, channel, rx_clkrx and div2, ss, 64 codes | monotonic, INL 9.90°, swing 0.304 V at least | 15°, monotonic; swing 0.30 V (plan) | `interp` bench scripts at ss, finished outside signoff after its time-out (doc/notes/interp.md) | transistors |
| div2 start, 8 releases over one 8 GHz cycle | 2nd ckp rise after the one that took the release, every release at tt, ss and ff | 2nd edge (plan) | `signoff sim signoff/acaphi.toml div2` at each corner | transistors |
| Forwarded-clock duty at rx_clkrx, RX div2 quadrature error | tt 0.04, 0.06 ps; ss 0.16, 0.03 ps; ff 0.15, 0.03 ps | 1 ps (plan) | `signoff sim` duty at each corner | transistors |
| TX driver after calibration: impedance error, largest step, 10-90% | tt 0.7%, 3.6%, 15.0 ps; ss 2.4%, 3.0%, 18.4 ps; ff 0.3%, 4.5%, 13.7 ps | 5%, 5%, 25 ps (plan) | `signoff sim` tx at each corner | transistors |
| Channel loss and FEXT at 8 GHz | 2.000 dB, -26.00 dB | 2.0 dB, about -26 dB | `make channel-test` | channel model |

The block-bench rows are design figures, not signoff rows. Open on signoff/pending, each with its reason: the PRBS row at ss, the amplifier eye at ss, the two agreement rows, the interp rows, and every row of the logic, model and flow. The first lane's interpolator codes bunched (about 37 ps of each quadrant had no code at tt, doc/notes/lane.md); div2 now slows its edges into the interpolators with a slew bank. A lane of 136 bits shows no low error rate: it is a functional check with no noise or jitter, because ngspice's devices are silent in transient.

Energy at tt splits as TX data 0.109, TX clock pair 0.390, TX clock generation 0.063, amplifier and bias 0.064, clock receiver and div2 0.053, interpolators and slicer clocks 0.097, slicers 0.011, deserialiser and fixed clocks 0.016 pJ/bit (same run). The lane's eye plot doc/plots/lane_eye_tt.png is from the first lane's cells (make lane-views at tt, transistors), and the lane's design notes and failures are in doc/notes/lane.md.

The lane bench no longer chooses its own codes. It runs the model bench's steps in its own run folder (impedance table, zcal on the model, pulse responses at the trained driver codes, clock phases, amplifier, slicer and deserialiser tables, then training on the model) and runs the whole transistor deck at the codes the logic trained: the interpolator codes, the eight trims, zp, zn and the deserialiser's select (doc/notes/model-bench.md, doc/notes/lane.md). At tt the logic trained data code 8, edge code 0, sel 3, every trim at 16 and zp = zn = 7, and the lane at those codes gave the tt rows above; the edge slicers voted 44 early and 20 late (vote_balance -0.375). ss and ff have not run at trained codes. The lane bench took 6090 CPU-s at tt, 4109 s of it in the clock phase table, against the plan's 22 CPU-minutes.

## Using it

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | builds the measurement tool and the model, then runs the lane bench at tt through `signoff sim` (`CORNER=ss` or `ff` selectable): block tables, training on the model, the whole transistor lane at the trained codes. It exits 0 only when every lane row at that corner passes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests, runs `signoff run` whole on each configuration in signoff/, and prints the open list, its wall time and its CPU time (user and system of everything it ran) |

`make test` is the same as `.ci/run` without the installs. Other targets: `make block-deser` (block bench, `CORNER=ss` or `ff` selectable), `make tx` and `make duty` (the driver calibration and forwarded-clock duty benches through `signoff sim` at `CORNER`), `make div2` and `make interp` (those two benches through `signoff sim` at `CORNER`), `make channel-test`, `make tables` (sizing tables), `make model-bench` (the model bench alone at `CORNER`), `make lane-plot` (the eye of the last lane run).

## Tools it needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at each corner and holds every figure to the specification's rows. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 with libngspice | every simulation, and the sizing tool in process |
| g++ (C++17), make | the sizing tool, the channel fit and check, the measurement tool |
| gnuplot-nox (Debian) | only to redraw the plots in doc/plots |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one transistor subcircuit a block, ports in doc/blocks.md |
| cells/behavioural/ | behavioural views with the same ports, for closing the lane during design; no signoff row uses them |
| benches/lane/ | the lane bench (`lane`, command bench of signoff) and the deck pieces it shares with the pulse table |
| benches/model/ | the model bench (`model`, command bench of signoff): block tables in the plan's order, then training on the model |
| benches/blocks/ | block benches |
| benches/slicer/ | the slicer deck bench (`slicer`) and the measurement code of the amplifier and slicer tables |
| benches/offset/ | the offset bench (`offset`): mismatch draws, the calibration search and the residual |
| benches/channel/ | the bench's channel model, its fit and checks |
| tools/sizing/ | gm/ID and inverter delay tables from ngspice sweeps, and the tables |
| tools/measure/ | PRBS, sampling, compare, eye, energy, phase and vote measurement |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | block interfaces, design notes, the design review and plots |
