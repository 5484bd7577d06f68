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
| PRBS7 errors at 16 Gb/s, tt | 0 errors in 136 bits | 0 in at least 127 | `signoff run`, lane at tt | transistors |
| PRBS7 errors at 16 Gb/s, ss and ff | ss 1 error in 128 bits (open), ff 0 in 136 | 0 in at least 127 | `signoff run`, lane at ss and ff | transistors |
| Amplifier eye, tt | 331 mV, 0.756 UI | 200 mV, 0.55 UI at ss | `signoff run`, lane at tt | transistors |
| Amplifier eye, ss | 170 mV, 0.424 UI (open) | 200 mV, 0.55 UI | `signoff run`, lane at ss | transistors |
| Energy, tt | 0.671 pJ/bit | 2.0 (stretch 1.2) | `signoff run`, lane at tt | transistors |
| Amplifier eye, ss, from a 45 Ω source | 292 mV, 0.876 UI | 200 mV, 0.55 UI | `make block-rxdata CORNER=ss` (PRBS7, channel, eight slicers) | transistors |
| Slicer resolve, 20 mV, ss | 40.7 ps | 60 ps | `make block-rxdata CORNER=ss` | transistors |
| Interpolator INL, ss, sine-like inputs | 6.2°, monotonic | 15°, monotonic | `make block-pi CORNER=ss` | transistors |
| div2 start after reset | 2nd rising edge at 4 and 8 GHz | 2nd edge | `make div2` at tt | transistors |
| TX slot error (duty) | 0.22 ps tt, 0.41 ps ss | 1 ps (plan) | `make block-tx` | transistors |
| Channel loss and FEXT at 8 GHz | 2.000 dB, -26.00 dB | 2.0 dB, about -26 dB | `make channel-test` | channel model |

The block-bench rows are design figures, not signoff rows. Open on signoff/pending, each with its reason: the PRBS row at ss, the amplifier eye at ss, the two agreement rows, the slicer, offset and interp rows, and every row of the logic, model and flow. In the lane the interpolator's codes bunch (about 37 ps of each quadrant has no code at tt), so the block bench's INL does not hold there (doc/notes/lane.md). A lane of 136 bits shows no low error rate: it is a functional check with no noise or jitter, because ngspice's devices are silent in transient.

Energy at tt splits as TX data 0.085, TX clock pair 0.289, TX clock generation 0.060, amplifier and bias 0.065, clock receiver and div2 0.051, interpolators and slicer clocks 0.096, slicers 0.011, deserialiser and fixed clocks 0.014 pJ/bit (same run). The lane's eye at tt is in doc/plots/lane_eye_tt.png (make lane-views at tt, the same deck, transistors), and the lane's design notes and failures are in doc/notes/lane.md.

The lane's codes are not yet trained by the logic. The lane bench measures the phase of every interpolator code and the data's arrival at the corner, and picks the data code, the edge code (data code minus 8) and the deserialiser's capture phase from them. This choice stands in for training until the logic and the link model exist, and the bench prints a note saying so.

## Using it

Two commands do everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | builds the tools and runs the whole transistor lane at tt through `signoff sim`, printing prbs_errors and prbs_bits |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests, runs `signoff run` whole on each configuration in signoff/, and prints the open list and its wall time |

`make test` is the same as `.ci/run` without the installs. Other targets: `make block-tx`, `block-rxclk`, `block-pi`, `block-rxdata`, `block-deser` (block benches, `CORNER=ss` or `ff` selectable), `make div2` (div2 at 4 and 8 GHz, release edge after reset), `make channel-test`, `make tables` (sizing tables), `make lane-views BEHAVIOURAL="pi div2"` (the lane with some blocks as behavioural views, for design only).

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
| benches/lane/ | the lane bench (`lane`, command bench of signoff), its deck writer and the netlist assembler |
| benches/blocks/ | block benches |
| benches/channel/ | the bench's channel model, its fit and checks |
| tools/sizing/ | gm/ID and inverter delay tables from ngspice sweeps, and the tables |
| tools/measure/ | PRBS, sampling, compare, eye, energy, phase and vote measurement |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | block interfaces, design notes, the design review and plots |
