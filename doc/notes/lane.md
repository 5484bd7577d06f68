# Lane bench

The lane bench (`benches/lane/lane`, the command bench `lane` of signoff/acaphi.toml) runs the whole slice on transistors at one corner, at the codes that the logic trained on the link model. It takes the cells from `$SIGNOFF_NETLIST` and the corner from `$SIGNOFF_HEADER`, so every block in the deck is the transistor cell that signoff lists, and the channel from `benches/channel/channel.sp`.

## Deck

- TX: the bench's 8 GHz CML system clock through 50 Ω, an `rx_bias` for the TX tails, `div2`, two `c2c` for ck0..ck270, `clkdiv` for the 2 GHz word clock, four `tx_ser2`, the data `tx_mux4` and `tx_driver`, and the forwarded clock as two more `tx_mux4` and `tx_driver` on 1010 and 0101. All three drivers share the trained zp and zn lines.
- Channel: `channel_data` with both neighbours driven by PRBS9 and PRBS11 through 45 Ω with 15 ps edges, and `channel_clock`. Pads are in the channel model.
- RX: `rx_bias`, `rx_amp`, `rx_clkrx`, `div2`, four `pi` cells (data I and Q, edge I and Q), six `c2c` (four slicer clock pairs, two for the fixed clocks, tails from nbias), eight slicers at the trained trims and `rx_deser` with dclk and dclkb on the data I clocks d0 and d180 and wphase from the model's deser_wphase. wstart comes from a dynamic logic flip-flop on rx_ck2 in the deck (two clock inverters, two transmission gates, two inverters, through 1 kΩ), whose enable rises 100 ps before rx_deser's reset is released, so wstart rises on ck2's first rising edge after the release plus a clock-to-q, as rx_logic launches it. rx_amp and the eight slicers are mismatch seed 1's copies (delvtrand at 25 mV/sqrt(nfin) on every device, drawn by benches/offset/mismatch.py in the model steps' offsets folder), the seed whose offsets the model trained the trims on; the bench prints `mismatch_seed`. Each output of `rx_deser` is loaded by 0.5 fF for the gearbox's flip-flop.
- Bench sources reach only the IP's edges: the TX words (2 GHz, 15 ps edges, 200 Ω), the system clock, the static code, trim and wphase lines (1 kΩ from tied rails), the enable and the resets. Each block group has its own supply source, so the energy is split by block. The system clock, the words and the neighbours are behavioural (B) sources with the same corners, which set no time-step breakpoints; the enable and the resets stay V sources (doc/notes/lane-cost.md).

The deck pieces live in `benches/lane/deck.sh`, which the pulse table maker uses too. Before writing a deck, `check_ports` compares each cell's ports in the netlist with the ports the deck is written for, so a moved port stops the bench with both lists. `make lane-test` checks the port check (ports as written, a continued line, swapped ports, a missing cell), the code lines (bit 0 first), the word lanes and both source forms (a pwl's pairs in order, a pulse written out over three periods, a pulse without an end, an odd pwl or an unknown form failing), and the pulse table's analysis (doc/notes/model-bench.md).

## Steps at a corner

1. The bench writes PRBS7 data and the PRBS9 and PRBS11 neighbour streams.
2. It runs the model bench's steps in its own run folder (doc/notes/model-bench.md), handing the model its three streams and its eye window (bits 24 to 152 after the ck0 rise that launches bit 0). The model trains the codes and prints its eye and clean margin on that pattern. Its figures are printed with a `model_` prefix.
3. A deck of rx_bias alone gives vref and the tail bias at the corner.
4. A TX run (TX, forwarded clock, channel and the RX clock receiver) finds the first rise of ck2, of ck0 and of the clock receiver's output. The words are timed half a 2 GHz cycle from ck2, and the RX divider's reset is released three and a half 8 GHz cycles after the clock receiver's first rise. Data bit 0's slot opens on the ck0 rise nearest 549 ps after the sampling ck2 rise less the pulse table's slot delay, and neighbour bit n starts 40 ps after slot n, as in the pulse table.
5. The whole deck runs at the trained codes to 50 ps past the last compared word's ck2 edge, taking ck2's first rise as late as 0.3 ns after rx_deser's release: 11.49 ns at tt.
6. The deserialiser's data bits are sampled on 16 falling edges of its ck2 from 2 ns after wstart rises (measured in the deck), between the part-written word's edge and the first whole word's, and never within 2.4 ns of the first word; the bench fails unless it finds all 16. They are compared with the PRBS7 sent, and the bench prints prbs_errors and prbs_bits. It then prints the amplifier's eye, the sampling margin at the four data slicers' instants (`measure margin`, each clock's rising edges plus the slicer's decision instant from slicer.figures), eye_error_pct and margin_error_pct against the model, the energy per bit overall and by block group, the edge slicers' vote balance and the edge of the RX divider's input on which it first changed after its release (`rx_divider_start_edge`). The energy and the duty and quadrature windows end on the last whole bit 1 ps or more before the deck's end, because the linearised record can end half a step short of it. The deck's log gives its time points and Newton iterations (`lane_deck_points`, `lane_deck_iterations`).

eye_error_pct is |model amp_eye_mv - lane amp_eye_mv| in % of the lane's, and margin_error_pct is |model clean_margin_ui - lane_margin_ui| in % of the lane's. Either fails the bench when the lane's figure is 0 or less, because the ratio then has no base.

## Start from zero

The TX run and the whole deck start from zero (`uic`) with four nodes set: vref and tx_vref, nbias and tx_nbias, at rx_bias's own operating point. The supplies stand at vdd from the start, and the enable line turns the CML tails on at 20 ps as before.

We moved to this after the whole deck's operating point failed with the new cells (tt, fixed codes 40 and 32, trims 16): dynamic and true gmin stepping and source stepping all failed, and the transient operating point had not converged after 588 CPU-s, when we stopped it. The slicers' varactor devices left singular internal nodes (`n.xslicer_e0.nvaractorn4#di`). From zero, a 2 ns trial reached running TX clocks by 0.2 ns, the RX clock by 0.55 ns and a toggling RX div2 at 1.40 ns after its release at 1.1 ns, and cost 254 CPU-s. vref sits at its set value throughout. nbias dips from 409 to 388 mV while the tails start and is back to 402 mV by 1.95 ns, about 5% of the tail bias, before the compared window begins.

An operating point read back as a `.nodeset` was not used: within one bench run there is no earlier operating point of the whole deck to read, and benches share no results.

## Failures met while closing the lane

- **Operating point with every tail on.** The whole deck's operating point did not converge with the CML tails enabled. Fix: the deck's enable line is low at the start and rises at 20 ps.
- **Operating point with the new cells.** See above. Fix: start from zero with the bias nodes set.
- **Starting from zero with nothing set.** An earlier deck started from zero with ramped supplies and left vref 20 ns from settling, because of its 1 pF decoupling behind 20 kΩ. Fix: vref and the tail bias are set at the start.
- **The RX divider started on another edge.** Runs of the same corner once had every RX clock 125 ps apart at the same code. The release now comes three clock cycles after the clock receiver's first rise, and the bench prints the edge on which the divider first changed, so each run shows its start.
- **The eye counted bits sent before the first word.** The first eye closed at -12 mV, because its window began before the first word reached the RX. Fix: the eye window is counted in bits from data bit 0's slot.
- **A stale first bit.** The TX's first slot after its clocks start carries a stale bit, and the TX pipeline holds the pad high until the first word has passed. Fix: the comparison begins one word after the first word.
- **A run that passed bits past the sent stream.** The comparison once counted only the received bits that overlapped the sent stream. It now fails on any received bit past the sent stream's end, and the lane sends 400 bits so that none runs past.
- **The model's figures under lane names.** The model prints `amp_eye_mv` and `margin_ui`, which are lane row names too, so the lane prints them as `model_amp_eye_mv` and prints its own margin as `lane_margin_ui`.
- **A test case that could not fail.** The first word-lane case of `tests/cases/lane/deck_cases` expected lanes 0 and 5 of a 16-bit stream to differ, but both carry `01`. It now takes lanes 0 and 2 (`01` and `10`).
- **The model bench run from the run folder.** The first lane trial called the model script after entering its run folder, and every table maker refused to run outside the project root. Fix: the model steps run from the root.

## Results

| Run | Codes (data, edge, sel, trims, zp, zn) | PRBS7 errors, bits | Amplifier eye | Margin at the data slicers' instants | Energy | Vote balance | Divider start edge | Lane deck CPU |
|---|---|---|---|---|---|---|---|---|
| `make lane CORNER=tt` (signoff sim, lane bench), transistors | 8, 0, 3, all 16, 7, 7 (trained on the model) | 0 in 128 | 329.9 mV, 0.807 UI | 0.448 UI (d0 0.449, d90 0.514, d180 0.448, d270 0.519) | 0.802 pJ/bit | -0.375 (20 late, 44 early) | 3 | 1380 CPU-s for 11.1 ns |
| CI's `signoff run` of commit 433cb3b, tt, transistors | 9, 1, 3, all 16, 7, 7 (trained on the model) | 0 in 128 | 332.9 mV, 0.837 UI | 0.375 UI | 0.805 pJ/bit | -0.56 | 3 | 1432 CPU-s |
| the same run, ss | 3, 58, 3, all 16, 14, 13 | 0 in 128 | 301.5 mV, 0.684 UI | 0.399 UI | 0.690 pJ/bit | -0.41 | 3 | 1282 CPU-s |
| the same run, ff | 14, 6, 3, all 16, 1, 1 | 0 in 128 | 325.1 mV, 0.909 UI | 0.491 UI | 0.976 pJ/bit | -1.00 | 3 | 1402 CPU-s |
| CI's `signoff run` of commit e572401 (shared tables, div2 mended for the ss crossing), tt, transistors | 9, 0, 3, all 16, 7, 7 | 0 in 128 | 333.9 mV, 0.838 UI | 0.306 UI | 0.804 pJ/bit | -0.31 | 3 | 1759 CPU-s |
| the same run, ss | 1, 57, 3, all 16, 14, 13 | 0 in 128 | 300.4 mV, 0.684 UI | 0.299 UI (model 0.372 UI, 24.5% apart) | 0.688 pJ/bit | -0.38 | 3 | 1620 CPU-s |
| the same run, ff | 14, 6, 3, all 16, 1, 1 | 0 in 128 | 325.8 mV, 0.910 UI | 0.430 UI | 0.976 pJ/bit | -0.84 | 3 | 1889 CPU-s |
| CI's `signoff run` of commit b35e320 (gate-filtered interpolator, forwarded clock replayed in the phase table), tt, transistors | 2, 57, 3, all 16, 7, 7 | 0 in 128 | 335.1 mV, 0.836 UI | 0.714 UI (model 0.793 UI, 11.1% apart) | 0.864 pJ/bit | 0 | 3 | 1176 CPU-s |
| the same run, ss | 12, 4, 0, all 16, 14, 13 | 0 in 128 | 299.4 mV, 0.687 UI | 0.490 UI (model 0.554 UI, 13.1% apart) | 0.732 pJ/bit | -0.59 | 3 | 1116 CPU-s |
| the same run, ff | 4, 61, 3, all 16, 1, 1 | 0 in 128 | 326.8 mV, 0.911 UI | 0.537 UI (model 0.588 UI, 9.5% apart) | 1.058 pJ/bit | -0.41 | 3 | 1241 CPU-s |
| `signoff sim signoff/acaphi.toml lane --corner tt` with the cheaper deck (lane-cost.md), transistors | 0, 56, wphase 3, trims 16 18 18 20 16 18 18 13, 7, 7 (trained on the model) | 0 in 128 | 333.2 mV, 0.837 UI | 0.516 UI (model 0.590 UI, 14.49% apart) | 0.872 pJ/bit | -0.97 | 3 | 1744 CPU-s for 11.49 ns, 5818 time points, on a machine at a load of six to eight |
| trial at tt: a scratch copy of `benches/lane/lane` with the model steps replaced by fixed codes, same deck and measurements, transistors | 28, 20, 1, all 16, 7, 7 (not trained) | 0 in 128 | 332.5 mV, 0.806 UI | 0.119 UI (d0 0.197, d90 0.119, d180 0.203, d270 0.119) | 0.804 pJ/bit | +0.91 (61 late, 3 early) | 3 | 1446 CPU-s for 11.1 ns |

In the run of e572401 the margin agreement at ss is 24.5%, over the specification's 20% (signoff/pending). The lane's four data slicers sample 10.8 to 11.5 ps early of their eye centres there (lane_margin_offset_ps), and the model's widest clean margin, 0.678 UI, is at data code 36, three codes later within the UI (16 codes a UI) than the trained code 1; the model's clean margin at code 1 is 0.372 UI and the lane's 0.299 UI. Training thus lands about 11 ps early at ss since div2 was mended for the crossed corner, and on that slope of the eye the small timing differences between model and lane weigh more than at the centre. The interpolator's codes bunched (5.6 to 8.6 ps steps in mid quadrant at ss, 16.6 ps at tt, 28.8 ps at ff), and training centres the data code in codes, not in time. With the gate-filtered interpolator (pi-linearity.md) training lands on the widest clean margin at tt and within one and two codes of it at ss and ff, and the agreement is 11.1, 13.1 and 9.5% (CI run of b35e320 above).

In the trained run the model and the lane agree within 1.11% on the amplifier eye (model 333.5 mV on the lane's bits) and within 0.71% on the margin (model clean margin 0.445 UI, lane 0.448 UI). The lane's data slicers sampled 3.2 to 5.5 ps after the eye's centre, and the edge slicers voted 44 early and 20 late. The model's best clean margin was one code away (0.732 UI at data code 7), so the trained code sits one step late of the best. The whole lane bench at tt took 6090 CPU-s: 4682 s of model steps (4109 s of them the clock phase table) and 1380 s for the lane deck. The plan's aim is 22 CPU-minutes (1320 s) a corner. `make lane CORNER=tt` exited 0. In CI's run of commit 433cb3b, after the cheaper phase table and the last div2, pi and c2c changes, the lane met every lane row at tt, ss and ff: eye agreement 0.12, 0.25 and 0.04%, margin agreement 11.7, 15.1 and 3.3% (model clean margin 0.331, 0.460 and 0.475 UI), and the lane bench took 2889, 2655 and 2909 CPU-s. The edge slicers voted early at every corner and all early at ff, so the model's edge timing is a few picoseconds off there.

The trial's codes are the first lane's codes at tt, not trained ones, so its margin and vote balance say nothing about training. Its data slicers sampled 11.0 to 13.7 ps after the eye's centre (d0 and d180 11.2 and 11.0 ps, d90 and d270 13.6 and 13.7 ps), and the edge slicers sampled after most transitions. The 2.5 ps between the two pairs is the I to Q spacing of div2 and the interpolator at these codes.

Energy by block group in the trained run (pJ/bit): TX data 0.109, TX clock pair 0.390, TX clock generation 0.063, amplifier and bias 0.064, clock receiver and div2 0.053, interpolators and slicer clocks 0.097, slicers 0.011, deserialiser and fixed clocks 0.016. The trial's split differs by 0.002 at most. The TX clock pair draws 0.390 against 0.289 in the first lane. The drivers changed in between (sliced legs, here at code 7), and we have not split that rise further.

The divider's start edge counts the clock receiver's rising edges from the reset's 50% fall to div2's first change, so it includes the synchroniser's edges.
