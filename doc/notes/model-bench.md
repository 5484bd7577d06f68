# Model bench

The model bench (`benches/model/model`, the command bench `model` of signoff/acaphi.toml) makes one corner's block tables on transistors and trains the link model on them. The lane bench runs the same script first, in its own run folder, so the two benches share no results.

## Steps

The run folder that signoff gives (`$SIGNOFF_DIR`) is the tables folder. Every maker writes its tables there, and the bench reads no other folder's (doc/notes/tables-cpu.md, Tables in each bench). Each step's output and messages stay there as `STEP.out` and `STEP.err`, and the bench prints each step's CPU seconds as `cpu_s_STEP` (benches/common/cpu.sh). The clock phase maker, the longest, runs beside the pulse, amplifier, slicer, deserialiser and offset steps.

| Step | Command | Writes |
|---|---|---|
| impedance | `benches/tables/zcal DIR` | zcal.table, impedance.table |
| zcal on the model | `acaphi_model --tables DIR --zcal-only` | zcal.figures (zp, zn) |
| pulse responses | `benches/tables/pulse DIR ZP ZN`, at the trained codes | pulse.table, pulse.figures |
| clock phases | `benches/tables/phases DIR ZP ZN` | phases.table |
| amplifier | `benches/tables/amp DIR` | amp.table, amp.figures |
| slicer | `benches/tables/slicer DIR` | slicer.table, slicer.figures |
| deserialiser | `benches/tables/deser DIR` | deser.figures |
| slicer offsets | `benches/model/offsets DIR 1` | slicer_offset.table, offsets/ |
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

## Slicer offsets

The model trains the slicer trims on the offsets of one fixed mismatch seed, and the lane runs that seed's rx_amp and slicers, so the trims in the lane are those trained for its slicers (design review C9). The step is `benches/model/offsets DIR SEED` with seed 1. It is not a shared table: it runs in each bench's own folder, and the lane reads the cells it drew there.

- **Circuit.** The offset bench's own (benches/offset): `mismatch.py` draws delvtrand at 25 mV/sqrt(nfin) on every device of rx_amp and the eight slicers from the seed, in netlist order, and `deck.sh` writes rx_amp on the pad through 45 Ω with the eight slicers on its outputs, clocked together through two-inverter buffers and loaded by two-fin inverters. The operating points at code 0 with cal high and with cal open seed Newton in every decision, and each decision reads op − on at 60 ps (75 ps when a latch is slow) at 1 ps steps, as `search.py` does.
- **Search** (`benches/model/offsets.py`). First offset_cal's rule with cal high, from the MSB (5 decisions and a check round), so each slicer ends at the code that the logic would give it on the circuit. Then cal opens and the pad is searched at those codes: every run decides all eight slicers at one pad level, starting at 0, then stepping to ±4, 8, 16, 32 and 64 mV until each slicer has been seen low and high, then always at the middle of the widest bracket left until every bracket is 0.5 mV. A slicer that keeps one decision over ±64 mV fails the step.
- **Table.** `slicer_offset.table` (`# slicer trim pad_mv`) holds each slicer's code and the middle of its bracket, pad minus vref at which q turns high. The model refers it to the slicer's input through the amplifier's transfer, less `shift_mv` at that code (doc/model.md, Slicers).
- **Lane.** The model bench prints `offset_seed`. The lane reads it and includes `offsets/cells_seedS.spice` from its run folder, and its rx_amp and slicer k are that seed's copies, slicer k in the order d0, d1, d2, d3, e0, e1, e2, e3, which is the order of the draws and of the table (benches/lane/deck.sh, `deck_rx_data`). The pulse table keeps the nominal cells.

`make model-offsets-test` (in the unit tests) runs the search on a slicer model with known thresholds: offsets from -30 to +25 mV with the cal level 0.8 mV off the pad's, and the same in reverse order, each give offset_cal's code and a bracket of 0.5 mV holding the true threshold; no offset gives code 15 and 3.19 mV; a slicer beyond the reach fails. A flipped decision sign and swapped bracket ends each failed it.

| Corner | Trims found (d0..d3, e0..e3) | pad_mv | Decisions | CPU-s |
|---|---|---|---|---|
| tt | 16 18 18 20 16 19 18 14 | 3.25 1.25 2.25 2.25 0.75 -0.25 0.75 -0.25 | 19 | 32.6 |
| ss | 16 18 18 20 16 19 18 14 | 2.25 1.75 2.75 1.75 2.25 1.25 1.25 0.25 | 14 | 16.5 |
| ff | 16 17 18 19 15 18 17 14 | 2.75 4.25 0.75 3.75 4.25 1.75 3.25 1.25 | 19 | 26.6 |

Transistors, schematic with wire loads, `MODEL_STEPS=offsets signoff sim signoff/acaphi.toml model --corner C --out build/offsets/C`, the tt run alone and ss beside ff. CPU is the step's `cpu_s_offsets`. No decision ran to 75 ps or fell back to source stepping. Two slicers at tt turn just below vref at the code that offset_cal gave them with cal high: the cal switches park the amplifier on vref, not on the pad's 45 Ω, and the slicers kick back into each other (doc/notes/offset.md, Findings).

The lane at tt ran seed 1's rx_amp and slicers at the trims that the model trained on them (`signoff sim signoff/acaphi.toml lane --corner tt --out build/lane-tt`, transistors, tables reused from the model bench's run above, 1396 CPU-s of which the deck 1318 and the offset step 28.4): every lane row met, 0 errors in 128 bits, amplifier eye 333.3 mV and 0.834 UI, eye agreement 0.27%, margin agreement 17.17% (lane 0.493 UI, model 0.577 UI at data code 0), energy 0.865 pJ/bit, vote balance -0.03. CI's run of b35e320, with nominal slicers at trim 16 and data code 2, had 0.714 UI and 11.1%; the lane's instants now sit 19 to 20 ps from the eye's centre, and the data code, not the offsets, is the larger change (doc/notes/model-release.md).

At ss (`--corner ss --out build/lane-ss`, every table made in the run, 2172 CPU-s: model steps 849, of them the offset step 24.0, and the deck 1284) the model handed data code 12, edge code 4, trims 16, 18, 18, 20, 16, 19, 18, 13, latency 5.223 word clocks (5.223 to 5.973), `margin_ui` 0.2906 UI with a spread of 0.0045 UI, and the lane met every row: 0 errors in 128 bits, amplifier eye 297.8 mV and 0.677 UI, eye agreement 0.91%, margin agreement 14.13% (lane 0.481 UI, model 0.549 UI), energy 0.733 pJ/bit, vote balance -0.63. The lane was not run at ff with the seed.

In the first whole model bench at tt (`build/model-tt`, the RX start still a constant) the model trained trims 17, 18, 18, 20, 16, 18, 18, 13, and in the second (Run at tt below) 16, 18, 18, 20, 16, 18, 18, 13, each within one code of the circuit's own search, where every trim had ended at 16 before; the slicers' offsets at their inputs were -6.9 to 14.7 mV, and the trimmed thresholds lay within 3.03 and 3.05 mV of the amplifier's output at vref (doc/model.md, figures).

## Latency at the circuits' release

The model no longer takes the TX pipeline and the RX start as constants (design review C3). The pulse table's data run gives `tx_pipeline_ps`, from the ck0 rise at or before the ck2 rise that samples the pulse's word to the ck0 rise that launches its slot, and `slot_delay_ps`, from that ck0 rise to the pad. The forwarded clock's first rise reaches the RX pads that long after `clock_run`, and the divider's release on its 2nd rise, with div2 starting 3 rises later, is what the phase table's run checks at the corner; `latency_word_clocks` is at that release. The model then trains again from each of the 8 releases in one forwarded-clock word (125 ps apart) and prints the worst and best beside it. rx_deser's own delays are its table's (deser.figures).

`tests/cases/lane/pulse_cases` checks the pipeline on its synthetic records: a word sampled at 1.98 ns (ck0 rise 1.95 ns) whose slot opens at 2.45 ns gives 500 ps, sampled at 1.72 ns 750 ps, and a sampling rise after the slot or none fails.

## Margin over dither records

`margin_ui` comes from the CDR's dither in tracking, and one record of 2048 words moved it by 0.014 UI with its seed at ss (design review C11). Tracking now runs eight records of 2048 words, each with the noise and jitter draws started again from its own seed (1 to 8), and the margin at 1e-12 is taken for each record's dither. `margin_ui` is the worst, `margin_ui_spread` the largest less the least, `margin_ui_worst_seed` the worst record's seed; `worst_over_seeds` in the model library takes them, tested with unequal values in both orders. The model's CPU grew from about 0.8 s to 3.6 to 4.0 s a run at tt, and the seven quiet runs at the other releases take 4.4 to 5.3 s more.

## Run at tt

`signoff sim signoff/acaphi.toml model --corner tt --out build/model-tt2` (transistors, schematic with wire loads), every table made in the run, the phase table beside the other makers. signoff printed the latency, margin and worst-eye rows met at tt; the idle and half-rate rows stay not measured, as before, because the model does not print them yet.

| Step | CPU-s |
|---|---|
| impedance table | 39.6 |
| pulse table | 177.5 |
| amplifier table | 14.1 |
| slicer table | 100.9 |
| deserialiser table | 55.3 |
| slicer offsets | 36.5 |
| clock phase table | 385.1 |
| training, with the seven other releases | 9.3 |
| whole bench | 818.5 (436 s of wall time) |

| Figure | tt |
|---|---|
| zp, zn | 7, 7 |
| training words | 895 |
| data, edge code, sel | 0, 57, 3 |
| trims d0..d3, e0..e3 | 16, 18, 18, 20, 16, 18, 18, 13 |
| slicer offsets at their inputs | 2.9, 7.5, 8.4, 14.7, 0.6, 9.3, 7.0, -6.9 mV |
| trimmed thresholds, worst distance from the output at vref | 3.05 mV |
| latency at the circuits' release, worst and best of 8 | 5.188, 5.938 (release 5), 5.188 word clocks |
| PRBS errors in tracking, capture hazards | 0 in 262160 bits, 0 |
| amplifier eye on the lane's pattern, worst-case eye | 332.4 mV and 0.839 UI, 327.9 mV |
| clean margin, best over codes | 0.577 UI, 0.790 UI at code 50 |
| `margin_ui`, spread over 8 records | 0.428 UI, 0.00015 UI |
| model CPU, and the other seven releases | 4.0 s, 5.3 s |

An earlier run of the same bench, with the offsets and the eight records but the RX start still a constant 500 ps (`build/model-tt`, 803 CPU-s), handed data code 2, trims 17, 18, 18, 20, 16, 18, 18, 13, latency 5.688 (5.188 to 5.938 over the releases), clean margin 0.793 UI and `margin_ui` 0.524 UI with a spread of 0.00017 UI. The move to code 0 is the start's (doc/notes/model-release.md). The offset step costs 26 to 37 CPU-s a run, so about 180 CPU-s over CI's model and lane benches at three corners; the eight records and the seven releases add about 8 CPU-s a run to the model.

The model on the committed ss and ff sets (`acaphi_model --tables` on copies in build/check) gave at ss data code 12, latency 5.223 (5.223 to 5.973), `margin_ui` 0.2906 UI with a spread of 0.0045 UI (worst record seed 1), clean margin 0.549 UI; at ff data code 5, latency 5.291 (5.041 to 5.791), `margin_ui` 0.437 UI with a spread of 0.0010 UI, clean margin 0.741 UI. At ss the stretch row's 0.3 UI is missed by 0.009 UI in the worst record.

## Failures met

- **Ports read with their parameters.** The first port check compared `tx_ser2`'s ports with the netlist line that signoff writes, which ends in `wire=1` without `params:`. Fix: words with `=` are dropped before the comparison.
- **A script edited while it ran.** `run_spice` was changed while the first pulse run was inside it, and bash, which reads a script as it goes, ran part of the new text after ngspice returned and started the quiet run again. Fix: that run was stopped and repeated. Scripts in use by a bench are not edited while it runs.
- **CPU of a step read in a subshell.** The first per-step CPU figures were all 0, because `times` ran inside `$(...)` and counted the subshell's children. Fix: each step runs in a subshell that writes its own `times` once the step has ended. `.ci/run` had the same fault (0 s for a 3 s child) and now writes `times` to build/ci.times from its own shell.
- **The RX started on an f0 before its divider.** With the RX start taken from the circuits' release, the model still picked the first ck2 instant (f0 plus 50 ps) after the divider's start, so an f0 up to 50 ps before the start could begin the RX clocks. Fix: the first f0 at or after the start begins them, and rx_deser's ck2 follows it.
- **A trace check that compared CPU time.** The model's case that a trace leaves every figure unchanged failed once the model printed the CPU of its runs at the other releases, which differ from run to run. Fix: the case leaves out both CPU figures, as it did `model_cpu_s`.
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
