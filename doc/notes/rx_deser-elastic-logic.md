# rx_deser elastic stage: the logic's and the model's side

The logic and the model follow doc/notes/rx_deser-elastic.md. This note gives what each side adds to it, and the limits we met. doc/logic.md (Write start of rx_deser's elastic stage) and doc/model.md (rx_deser's elastic stage) hold the detail.

## Design

- **Start rule.** `data_phase` takes u = 64 × wraps + data code + `dclk_phase` − 16 at a start and sets P = (u mod 64) div 16, held in `wphase` until the next start. `wstart` falls for two ck1 words and rises on a ck2 edge.
- **When.** At the end of training's start state, before the slicer decisions are used, and 3 words into the align state, after the trained offset has reached the data code. A restart runs both.
- **Entries a start moves.** With no delays, the first read takes the entry written 144 − (u mod 64) codes earlier (f180 reference), so the output steps one entry later each time u passes a multiple of 64. The entry count of a start is u div 64, and the move is its difference from the last start's.
- **Correction.** `word_alignment` adds 4 bits per entry later, takes 4 off per entry earlier, to an alignment that training or the override loaded. A correction outside 0..47 sets the slip flag and drops the kept alignment, and so does a stopped training.
- **Room for it.** The search first looked at 16..31, the least-latency half of 0..31, with 4 entries of room either way. It now looks at 24..39 (doc/notes/latency-release.md): alignments 32..47 read the ck2 samples that `raw_data` takes on the same ck1 edge, a word clock earlier, which leaves 2 entries above and 6 below.
- **Restart.** The search still runs after a restart, so an unanswered request still stops training with error 8. A match at the kept alignment or 16 bits from it loads the kept one, so the latency is the first training's.

## Limits met

| Run | Figure |
|---|---|
| training_release_start, synthetic tables, model | latency 5.162 to 6.162 word clocks over 8 releases and 4 lock quadrants with the 16..31 search, against 5.162 to 5.912 before the stage; 4.662 to 5.662 with the 24..39 search that replaced it |
| wrap_later, wrap_earlier, 4 start shifts | fill after training 317 to 434 ps; after 270 ps of drift 48 to 157 ps (later) and 587 to 696 ps (earlier); no hazard |
| constant_ones, 400 ps earlier | fill 434 ps would reach 834 ps; overran past 756 ps (750 ps + write delay − read hold), 180 read hazards, words one entry off after it |
| constant_zeros, 400 ps later | fill 434 ps to 28 ps, 8 ps above the read setup plus the write delay |

- The drift a start leaves room for depends on where the start lands in the rule's range. From a fill F the data may move F − `write_delay_ps` − `read_setup_ps` later and 750 ps + `write_delay_ps` − `read_hold_ps` − F earlier. The rule puts F at 312 to 437 ps less `tap_delay_ps`, so on the synthetic set the worse side has about 284 ps (a start at the low end of the range, later) to 368 ps (mid-range). The logic bench's 270 ps wrap cases fit; its 400 ps integral-building drift does not, in one direction.
- Whole read cycles cannot centre the fill: `read_start_cycles` moves it by 250 ps, and the cell's own tap and write delays take 20 ps off both the fill and the later room on the synthetic set. If the tap delay, write delay and read setup of the real cell add up to more than about 40 ps, a start at the low end of the range leaves less than the wrap cases' 270 ps later. A dclk_phase set a few codes above θ would move the rule's window against those delays, at the cost of the tap's 16-code margin; we did not do that, since the shared note defines dclk_phase as θ.
- **Latency against the 6 word clocks.** Over training_release_start's 32 runs the worst latency is 6.162 word clocks (synthetic tables, model), above the specification's 6, and a quarter word above the 5.912 before the stage; the model row's own release gives 5.662. The spread of one word clock is the search window's 16 bits over the releases. A copy of the RTL with the search at 24..39 of the 0..47 reach (built in a scratch folder, not committed) gave 4.662 to 5.662 in the same case, passed wrap_later, and passed lock_restart at all 64 codes: it keeps at least 8 bits (2 entries) of room above, enough for the 270 ps legs. We first kept 16..31, the least-latency half of the 0..31 window as review C2 puts it; the search is now 24..39, so that the worst release is inside the specification's 6 word clocks too (doc/notes/latency-release.md).
- The model reads `deser_clock_ps` and checks it but keeps ck2 at its own 50 ps, like the other fixed delays of the link.

## On the tt cell's figures

tt/deser.figures from the transistor table maker: tap 58.38 ps, write 56.53 ps, read setup -34.41 ps and hold 47.35 ps, retime setup 7.49 ps and hold 2.46 ps, launch setup 1.08 ps, `read_start_cycles` 4, ck2 34.30 ps after f0. The other tt tables are from b35e320.

| Run (model, tt tables) | Result |
|---|---|
| `acaphi_model --tables` on a copy of tests/cases/model/tt | trained in 924 words, data code 0, wphase 2, fill 330.8 ps (1.32 entries), latency 5.688 word clocks, no PRBS error, no hazard |
| scan_centre_tt | pass: edge code held at 57, scan 2..13, offset 7, eye centre 8.0 |
| wrap_earlier on tt (the case file with `tables = tt`, by hand, not committed) | pass at all 4 start shifts: fill 276 to 336 ps after training, 542 to 598 ps after the drift |
| wrap_later on tt, the same way | fails at start shift 46.88 ps: fill 276.1 ps after training; 270 ps later leaves 6 ps against the 22 ps that the write delay and read setup need, so the buffer underran (1123 read hazards, 294 of 1611 words wrong, 2323 checker errors); the other 3 shifts pass with 26 to 60 ps left |

| lock_restart on tt, the same way | 46 of 64 lock codes pass; 18 (codes 3..11 and 35..43) lose words after the 270 ps drift later, by the same underrun; every restart after it brought the words back at the first training's latency |

Cause: the cell's tap delay moves the rule's fill range to 254 to 379 ps, and write delay plus read setup take 22 ps more off the room later, so a start at the low end leaves 232 ps later and 505 ps earlier. The rule sits about 74 ps off the centre of the room, and a whole read cycle is too coarse to move it.

What would fix it: a dclk_phase above θ moves the rule's window later against the tap. In a scratch copy (not committed) with the model writing θ + 14 codes, dclk samples the tap 2 to 17 codes (8 to 66 ps) after it rises, more than the 1.08 ps launch setup, and wrap_later and wrap_earlier on tt both passed at all 4 shifts (fill 315 to 417 ps after training, 38 to 151 ps left later, 589 to 690 ps reached earlier), and lock_restart on tt kept the trained latency at all 64 lock codes. That departs from the shared note, which defines dclk_phase as θ, so it needs the note changed first; the offset would be the model's, from deser.figures (about tap + write delay + (read setup − read hold)/2, capped by the tap's margin).

## Synthetic deser.figures

`test_model --corner` writes made-up figures for the model's tests: slicer_q 32 ps (rise 28, fall 32), retime setup 12 and hold 4 ps, tap 8 ps, launch setup 10 ps, write 12 ps, read setup 8 and hold 6 ps, `read_start_cycles` 4, ck2 50 ps after f0. They say nothing about the cell.
