# Model bench

The model bench (`benches/model/model`, the command bench `model` of signoff/acaphi.toml) makes one corner's block tables on transistors and trains the link model on them. The lane bench runs the same script first, in its own run folder, so the two benches share no results.

## Steps

The run folder that signoff gives (`$SIGNOFF_DIR`) is the tables folder. Each step's output and messages stay there as `STEP.out` and `STEP.err`, and the bench prints each step's CPU seconds as `cpu_s_STEP`.

| Step | Command | Writes |
|---|---|---|
| impedance | `benches/tables/zcal DIR` | zcal.table, impedance.table |
| zcal on the model | `acaphi_model --tables DIR --zcal-only` | zcal.figures (zp, zn) |
| pulse responses | `benches/tables/pulse DIR ZP ZN`, at the trained codes | pulse.table, pulse.figures |
| clock phases | `benches/tables/phases DIR ZP ZN` | phases.table |
| amplifier | `benches/tables/amp DIR` | amp.table, amp.figures |
| slicer | `benches/tables/slicer DIR` | slicer.table, slicer.figures |
| deserialiser | `benches/tables/deser DIR` | deser.figures |
| training | `acaphi_model --tables DIR` | codes.figures and the model's figures |

The pulse responses come after zcal, so the model sees the driver at the impedance that the lane will run (design review P3). After each maker, `measure table` and `measure figures` check its output against the column names and row counts of the block interfaces. A missing maker, a missing or garbled table and a failed step each stop the bench with a message that names the file.

`MODEL_STEPS="pulse amp"` runs only the named steps while designing. Such a run always ends non-zero, because it is not a bench result. Where zcal has not run, the pulse step uses zcal's reset code 8 for both legs.

## Pulse table

`benches/tables/pulse DIR ZP ZN` makes three decks from the corner's header and cells:

- a TX timing run, the TX clock generation with the data mux as its load, which finds the first rise of the 2 GHz word clock ck2;
- a static run, the data driver held low by the bench at the given codes, the data line with both neighbours, the pads and rx_amp loaded by its eight slicers. Its operating point gives the zeros level at the pad, a 1-UI pulse of each neighbour's source (45 Ω, 15 ps edges) gives the crosstalk, and a second operating point with the driver held high gives the ones level;
- a data run, the whole TX data path (TX clocks, four tx_ser2, tx_mux4, tx_driver at the codes) into the same channel and load, with one 1 in bit 0 of a word.

The data pulse is the pad minus the zeros level (`benches/tables/pulse_table.awk`). Its time 0 is the ck0 rise before the pad's crossing half way to the ones level, and `slot_delay_ps` is that crossing's delay. A neighbour's time 0 lies 40 ps before its source's rise, and the lane starts neighbour bit n 40 ps after the ck0 grid instant of data slot n, so the model adds the three responses in step.

The TX pipeline leaves the pad high until the first word has passed (about 1.25 ns at tt), and the line's skin tail is still 2.9 mV off 150 ps after that fall and 0.3 mV off 750 ps after it. The data pulse is therefore placed in the first word whose bit 0 reaches the pad 2.6 ns or more into the run, and the maker fails when the pad is more than 0.5 mV off the zeros level in the 300 ps before the pulse.

`tests/cases/lane/pulse_cases` (in `make lane-test`) runs the analysis on synthetic records with known answers: a trapezoid crossing half way 100 ps after a ck0 rise gives slot_delay_ps = 100.000 and 350 mV at 100 ps, neighbour triangles give +20 mV and -15 mV at their peaks, and a garbled number, a pad 1 mV off before the pulse, the records swapped and a missing record each fail.

| Figure (tt, zp = zn = 8) | Value |
|---|---|
| zeros and ones levels at the pad | 0.086 mV, 699.95 mV |
| data pulse peak | 665 mV, 136 ps after ck0 |
| slot delay, ck0 to 50% at the pad | 96.9 ps |
| neighbour crosstalk, each | +46.5 mV, -35.6 mV |
| area of the data pulse over 900 ps | 664 mV·UI |

Run: `MODEL_STEPS=pulse signoff sim signoff/acaphi.toml model --corner tt`, transistors, with the two TX runs then in parallel. At the trained codes zp = zn = 7 the lane bench's run (`make lane CORNER=tt`) gave 0.089 mV, 699.95 mV and a 97.18 ps slot delay, in 255.5 CPU-s with the runs one after the other. The timing run took 13 s, the static run about 60 s and the data run (3.74 ns) 187 s of wall time, one process each.

The data pulse's area is 5% short of the ones level, and its tail goes negative (-0.8 mV from 300 ps). A long run of ones built by adding pulses would therefore sit near 664 mV, not 700 mV. The driver's rising and falling edges are not mirror images at code 8, so a single pulse is not the difference of two steps. The model takes the ones level from `high_mv`.

## Failures met

- **Ports read with their parameters.** The first port check compared `tx_ser2`'s ports with the netlist line that signoff writes, which ends in `wire=1` without `params:`. Fix: words with `=` are dropped before the comparison.
- **A script edited while it ran.** `run_spice` was changed while the first pulse run was inside it, and bash, which reads a script as it goes, ran part of the new text after ngspice returned and started the quiet run again. Fix: that run was stopped and repeated. Scripts in use by a bench are not edited while it runs.
- **CPU of a step read in a subshell.** The first per-step CPU figures were all 0, because `times` ran inside `$(...)` and counted the subshell's children. Fix: each step runs in a subshell that writes its own `times` once the step has ended. `.ci/run` had the same fault (0 s for a 3 s child) and now writes `times` to build/ci.times from its own shell.
- **Neighbours and quiet run in the data deck.** The first pulse maker put both neighbour pulses and the data pulse in one TX run with a second, quiet TX run to subtract, 10 ns of TX simulation in all. The static run now carries the neighbours, and the settled zeros level stands in for the quiet run, so the TX is simulated for 3.7 ns.

## CPU at tt

Measured in the lane bench's first run at tt (`make lane CORNER=tt`, transistors), each step's children's user and system seconds:

| Step | CPU-s |
|---|---|
| impedance table (zcal) | 99.7 |
| zcal on the model | 0.0 |
| pulse table | 255.5 |
| amplifier table | 11.8 |
| slicer table | 99.6 |
| deserialiser table | 105.1 |
| clock phase table | 4109.0 |
| training on the model | 0.8 |
| whole model steps | 4681.6 |

The plan's budget for the whole model bench is 7 CPU-minutes (420 s) a corner, and these steps took 4682 s, 78 CPU-minutes. The clock phase table, one 34 ns run of the clock path stepped over the 64 codes, took 4109 s of it, against 519 s for the same kind of run on the first lane's cells (design review, L7). The other makers took 572 CPU-s, more than the plan's 1 minute each for the impedance, slicer and pulse tables. Other simulations ran on the machine at the same time, and we have not measured how much that adds.

The model trained on these tables at tt: zp = zn = 7, data code 8, edge code 0, sel 3, every trim 16, 0 errors in 32784 tracking bits, latency 5.69 word clocks, amplifier eye on the lane's bits 333.5 mV and 0.849 UI, clean margin 0.445 UI (slicers 0.448, 0.474, 0.445, 0.485) and 0.100 UI at 1e-12 with 0.7 ps rms jitter and 2 mV rms noise (an estimate from the model). The best clean margin over data codes was 0.732 UI at code 7, one code from the trained one.
