# Offset scan on the circle, and the pairing after it

Training's offset scan took the longest straight run of error-free offsets over 0..16. An eye across offset 0/16 was then centred on one side of it, which is the case of a large clock-to-data skew that the trained offset exists to win back (review C1, C10). We made the scan circular, added a search for the crossing and the phase detector's pairing after it (review D3), and logic bench cases that sweep the skew over a whole UI each way at every corner's tables.

## Design

- `training` steps offsets 0..15 only, since offset 16 is offset 0 a bit later. A run that reaches offset 15 joins the run from offset 0 at the last step, and wins only when it is longer than every straight run, so of equal runs the first straight one stays. The centre is the run's middle in time (see Third attempt below; first the middle offset, the earlier of two), wrapped onto 0..15; a circle clean all round gives 8.
- A new state, pair (9), follows the scan. It sets the offset to the centre and then searches for a crossing with the data code kept there: at the held edge code and 4, 8 and 12 codes later (the offset 4 lower at each step), it steps the edge code 4 codes late through `cdr`'s probe input and sums the votes over 32 words, then 4 codes early and sums again. `cdr` gives the votes of all three pairings each word. The first pairing whose votes turn late, then early, by more than 64 votes each, has a crossing between the probes and its two data samples on either side; its position is kept (`cdr`'s keep input) and the pairing goes into bits 9:8 of register 0x04. Pairing 0 puts edge n between data n-1 and n, 1 between n-2 and n-1 (data samples a bit late), 2 between n and n+1 (a bit early).
- With no crossing in the four positions the offset returns to the centre, with pairing 1 at an offset of 8 or more and 2 below. The search takes 80 to 320 words.
- Acquisition that sees no reversal in 128 words tries once more with the data offset half a UI away before it stops with error 5.
- The logic bench's `scan_centre` reference takes its run on the same circle, and the model prints `scan_distance_codes`, the handed data code's distance from the widest clean margin of its margin scan on the circle of 16 codes. The `scan_distance` row holds it at 1 or less at every corner.
- Cost: 7199 generic cells for acaphi_logic in `make logic-synth`, against 5766 before; most of the rise is the votes of three pairings and their six sums. The training takes 80 to 320 words more. The centre in time (third attempt) takes 8042 cells against 7367, with the 24..39 alignment search of doc/notes/latency-release.md.

## Skew sweeps

`skew_sweep_C` moves every data clock phase of corner C's committed table set later by 0/8 to 7/8 UI, and `skew_sweep_earlier_C` earlier by 1/8 to 8/8 UI, with the edge clocks left. Each trains from power-up and takes the codes a few words into word alignment (the edge code is held there). Each landing is compared with the widest clean margin of the margin scan over all 64 data codes on PRBS7 with its neighbours at the trained trims, then 256 words are compared with the TX words in tracking. A landing more than one code off, a training that stops or a wrong word fails the case.

Model on the transistor table sets of CI's run of b35e320, `benches/logic/logic` at commit 59adc3f. Each cell: landing data code, its clean margin against the widest (UI), codes off.

| Skew (UI) | tt | ss | ff |
|---|---|---|---|
| 0 | 1, 0.69 / 0.79, 1 | 12, 0.55 / 0.67, 1 | 5, 0.74 / 0.88, 1 |
| 1/8 later | 15, 0.69 / 0.84, 1 | 10, 0.62 / 0.66, 1 | 2, 0.62 / 0.85, **3** |
| 2/8 | 13, 0.74 / 0.83, 1 | 8, 0.67 / 0.67, 0 | 0, 0.71 / 0.87, **2** |
| 3/8 | 11, 0.79 / 0.79, 0 | 7, 0.55 / 0.67, 1 | 63, 0.83 / 0.88, 1 |
| 4/8 | 26, 0.73 / 0.83, 1 | 4, 0.68 / 0.68, 0 | 14, 0.84 / 0.91, 1 |
| 5/8 | 24, 0.69 / 0.82, 1 | 34, 0.62 / 0.62, 0 | 12, 0.77 / 0.89, **2** |
| 6/8 | 21, 0.76 / 0.76, 0 | 32, 0.57 / 0.64, 1 | 26, 0.70 / 0.90, **2** |
| 7/8 | 19, 0.67 / 0.83, 1 | 14, 0.53 / 0.64, 1 | 23, 0.86 / 0.86, 0 |
| 1/8 earlier | 3, 0.67 / 0.83, 1 | 14, 0.52 / 0.64, 1 | 8, 0.69 / 0.86, 1 |
| 2/8 | 5, 0.76 / 0.76, 0 | 0, 0.57 / 0.65, 1 | 10, 0.70 / 0.91, **2** |
| 3/8 | 56, 0.70 / 0.83, 1 | 18, 0.61 / 0.61, 0 | 12, 0.77 / 0.89, **2** |
| 4/8 | 42, 0.74 / 0.84, 1 | 20, 0.68 / 0.68, 0 | 30, 0.85 / 0.91, 1 |
| 5/8 | 44, 0.80 / 0.80, 0 | 54, 0.67 / 0.67, 0 | 47, 0.83 / 0.89, 1 |
| 6/8 | 13, 0.74 / 0.84, 1 | 56, 0.66 / 0.66, 0 | 0, 0.70 / 0.87, **2** |
| 7/8 | 31, 0.68 / 0.83, 1 | 42, 0.60 / 0.67, 1 | 2, 0.62 / 0.85, **3** |
| 8/8 | 49, 0.68 / 0.79, 1 | 44, 0.56 / 0.65, 1 | 53, 0.74 / 0.89, 1 |

Every one of the 48 landings tracked 256 words with none wrong. Pairing 1 was taken at 4/8 to 7/8 UI later (5/8 to 7/8 at ss and ff), pairing 2 at 3/8 to 8/8 UI earlier (4/8 to 8/8 at ff). The search kept an edge moved 4 to 12 codes in 14 of the 48 landings (ss 4/8 and 5/8 and ff 4/8 later; 11 of the 24 earlier), where the edge had locked off the crossing or the scan's centre fell away from it. The six sweeps took 29 CPU-s. tt and ss pass both ways; both ff sweeps stay listed misses for their landings 2-3 codes off.

The model bench on the same committed table sets (`acaphi_model --tables` on a copy, no skew) gives `scan_distance_codes` 0 at tt, 1 at ss and 2 at ff, so the `scan_distance` row fails at ff. `signoff sim signoff/acaphi.toml model --corner tt` at commit ba5b213, with its tables made in its own run on transistors, met it with 0 codes (data code 2 against the widest clean margin at 2, 0.79 UI) in 709 CPU-s; it exits 1 only because the idle and half-rate rows have no figure yet.

## Failures

- **Acquisition ran away at 5/8 and 6/8 UI later (tt).** With the data offset at 8, each data sample fell within two codes after the next edge sample. Every vote then said early, the code ran on at one code a word without a reversal, and training stopped with error 5 after 128 words. Fix: one more try with the offset half a UI away, where the data samples sit between the edge samples.
- **False locks (ss 4/8 and 5/8 UI later, ff 4/8).** The CDR locked with its edge samples on the eye's centre, where one data sample of each pair sits on top of the edge sample and the votes balance as noise. The scan still put the data code on the eye, but a probe of the held code 4 codes late read the early votes as a pairing a bit off, and tracking walked off the eye: 195 and 146 of 256 words wrong at ss, 22 at ff. A probe each way, with a move of half a UI when both ways voted alike, mended these three, but the data clocks 5/8, 6/8 and 8/8 UI earlier at ss still gave 247, 4 and 255 wrong words, and 6/8 earlier at ff 135: those locks sat a few codes off the eye's centre, and half a UI from there is not a crossing either. Fix: the search over four positions with the data code kept and all three pairings voted at once, which finds a crossing wherever the lock sits.
- **ff lands 2-3 codes from the widest margin (mended by the third attempt).** The scan centres in codes, and ff's codes are uneven: over codes 0 to 8 of a quadrant the clock moves 37.6 ps, over 8 to 16 only 25.1 ps (phases.table of ff), so the middle in codes lies up to about 1.6 codes from the middle in time. ff's eye is also wide, so 13 to 15 of the 16 offsets are error-free and the centre is set by one to three closed offsets near the crossing. The logic cannot see the step sizes. The fix is a more even interpolator at ff (doc/notes/pi-linearity.md), or a centre in time from a per-weight step table, the spacing correction by edge weight that the architecture holds in reserve. Neither was tried here. The margin at the landings is still 0.62 UI or more.

## Drift through a quadrant

`drift_tt`, `_ss`, `_ff` move the data arrival 62.5 ps later at 0.1 ps a word after training, so the edge code and the data code at the trained offset move a whole quadrant while tracking (review D2), then settle 256 words. Each compares every word and counts PRBS errors. At every corner the edge code moved 16 codes (tt 56 to 9, ss 4 to 20, ff 61 to 13), and the only errors were one wrong word with 2 to 6 checker errors three words after the capture select's step, as in the wrap cases. They stay listed misses until the elastic stage replaces the select.

## Third attempt: the centre in time

The model bench on the tables of a clean-clone run of d196445 still landed tt's data code 2 codes early (code 0 at 0.590 UI against 0.801 UI at code 2), and the landing moved with the divider release (doc/notes/model-release.md). We first checked whether the logic's scan and the model's margin scan judge the same thing:

| | Logic's scan | Model's margin scan |
|---|---|---|
| pattern | PRBS7 from the TX, PRBS9 and PRBS11 on the neighbours | the lane's PRBS7, PRBS9 and PRBS11 |
| window | 23 words (368 bits) an offset, after 9 of settling and seeding | bits 24 to 152 of the lane's pattern |
| judgement | any checker error, with 0.7 ps rms jitter and 2 mV rms noise | a sample on the wrong side, no noise |
| slicers | all four data slicers at the trained trims | the same |
| pairing | not used (edge held at the scan's code) | not used |

They differ only at the ends of the run. On tt, offsets 3..14 from the held edge code 56 were clean (codes 59 to 70), where the margin scan is open from code 59 to 71. Code 71 (7 of its UI) has 0.05 UI of clean margin, which the noise and jitter close. That moves the run's end by one code, not its centre by two.

The cause is the interpolator's uneven codes, at tt as at ff. The mean step of the four data clocks is 4.8 to 5.8 ps at weights 3 to 6 and 3.0 to 3.5 ps at weights 8 to 14, 0 and 1 (phases.table of tt). The run from code 59 to 70 spans 44 ps. Its middle offset puts the data at code 0, 17 ps from the run's start, while the middle of its time (22 ps) lies at code 2, the widest clean margin.

The release does not enter the scan. The edge code held for the scan is the bang-bang loop's dither state when the hold falls, 56 or 57, and which one depends on the word phase. From either, the clean codes are the same (offsets 3..14 from 56 at release 0, 2..13 from 57 at release 5), and the scan put the data code at 0 both times. The handed code is the edge code most often held in tracking (56) plus the trained offset, so release 0 (offset 8) handed 0 and release 5 (offset 7) handed 63. That one code, with the middle offset rounded down on a run of 12, gave the 1 to 2 codes over the releases.

### Fix

- rx_logic has 16 code step registers (0x20 + w), the time from weight w to w + 1 in eighths of a code, 5 bits, reset 8. The model writes them before training from the phase table: the mean step of the four data clocks over the four quadrants, rounded, held within 1..31 (`code_step_eighths`, printed as `code_step_eighths_w0`..`w15`). tt gives 6 7 8 10 12 12 10 8 7 7 6 6 6 6 6 10 from weight 0.
- After the scan's last step, a new state (centre, 10) sums the steps over the best run from the held edge code's weight, then walks the run again to the offset nearest half of that time, the earlier of two. It takes up to 32 words. With equal steps it gives the middle offset as before.
- The logic bench's `scan_centre` reference is now the middle in time of the open offsets on the phase table itself, not the rounded registers.

### Results

Model (`acaphi_model --tables` with the lane's pattern, window 24:152), on copies of the tables of CI's clean-clone run of d196445 (transistor table sets; `releases.table` of each run). Each cell: handed data code, codes from the widest clean margin.

| Release | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt (widest at 2) | 2, 0 | 1, 1 | 1, 1 | 2, 0 | 2, 0 | 1, 1 | 1, 1 | 2, 0 |
| ss (widest at 13 of its UI) | 13, 0 | 13, 0 | 13, 0 | 14, 1 | 14, 1 | 13, 0 | 13, 0 | 13, 0 |
| ff (widest at 6 of its UI) | 6, 0 | 6, 0 | 7, 1 | 7, 1 | 7, 1 | 7, 1 | 6, 0 | 6, 0 |

At the circuits' release (0) every corner lands on the widest clean margin: tt 0.801 UI and `margin_ui` 0.528 UI (0.590 and 0.439 before), ss 0.615 and 0.403, ff 0.850 and 0.423. The one code left at other releases is the dither at the hold. When the loop's phase sits near a code boundary, tracking holds each of the two edge codes about half the time (tt: 56 for 53% of the words), and the handed code is the trained offset from the more frequent one, so it lies one code from the scan's centre whenever the hold fell on the less frequent. We found no cheap way to hold at the more frequent code: a mean over the settling words sits on the same boundary.

The logic bench at tt (`signoff sim signoff/acaphi.toml logic --corner tt`): the six skew sweeps land at most 1 code from the widest clean margin in all 48 landings (tt 0 codes at all 16). `skew_sweep_earlier_ff` and `skew_sweep_ss` now pass and left the listed misses. `skew_sweep_ff` stays a listed miss for a fault outside the scan. At 5/8 UI it lands 1 code from the widest margin, but the edge slicers e1 and e3 then cross inside rx_deser's dclk and dclkb retiming windows (454 retime hazards in the model), so 1982 of 4128 PRBS bits and 246 of 256 tracked words are wrong. The other seven skews pass.

After the TX register-to-line mend and tx_gearbox's earlier launch, seed 1 lists `skew_sweep_ss` and `skew_sweep_earlier_ss` instead of `skew_sweep_ff`, and with the jitter and noise seeds 1..8 every corner's sweeps fail at some seeds, before those changes as well as after (doc/notes/tx-register-to-line.md, Logic bench).

`signoff sim signoff/acaphi.toml model --corner tt`, with every table made in its own run (transistor and schematic blocks, 2132 CPU-s, 1241 of them the deser table maker), met the `scan_distance` row with 0 codes: data code 2 at edge code 56 (offset 10, scan 3..14), clean margin 0.801 UI, the widest, and `margin_ui` 0.528 UI at 1e-12 (an estimate with 0.7 ps rms jitter and 2 mV rms noise), no PRBS error in 262160 bits. Its other releases land 0 or 1 code off (`scan_distance_worst_codes` 1 at release 1). It exits 1 only because the idle and half-rate rows have no figure yet.

The scan takes the centre state's 2 to 32 words more. The figures above are the model's on block tables; the lane has not run these codes, and ss and ff have not run through signoff with them.

