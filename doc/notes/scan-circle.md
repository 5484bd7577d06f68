# Offset scan on the circle, and the pairing after it

Training's offset scan took the longest straight run of error-free offsets over 0..16. An eye across offset 0/16 was then centred on one side of it, which is the case of a large clock-to-data skew that the trained offset exists to win back (review C1, C10). We made the scan circular, added a check of the phase detector's pairing after it (review D3), and a logic bench case that sweeps the skew over a whole UI at every corner's tables.

## Design

- `training` steps offsets 0..15 only, since offset 16 is offset 0 a bit later. A run that reaches offset 15 joins the run from offset 0 at the last step, and wins only when it is longer than every straight run, so of equal runs the first straight one stays. The centre is the run's middle, the earlier of two, wrapped onto 0..15; a circle clean all round gives 8.
- A new state, pair (9), follows the scan. It sets the offset to the centre, then steps the held edge code 4 codes late through `cdr`'s probe input (the data code moves with it) and sums the votes over 32 words, then 4 codes early and sums again. Late then early keeps the pairing. Early votes probed late mean the data samples sit a bit late, and each edge n is paired with data n-2 and n-1. Late votes probed early mean a bit early, and edge n goes with data n and n+1. The pairing is bits 9:8 of register 0x04, kept with the codes.
- Early both ways or late both ways is a false lock: the edge samples sit on the eye's centre and one data sample on top of them. The edge phase then moves 8 codes earlier (`cdr`'s keep input makes the probe permanent) and the offset 8 up, so the data code stays on the eye, and the probes run again, once.
- Acquisition that sees no reversal in 128 words tries once more with the data offset half a UI away before it stops with error 5.
- The logic bench's `scan_centre` reference takes its run on the same circle, and the model prints `scan_distance_codes`, the handed data code's distance from the widest clean margin of its margin scan on the circle of 16 codes. The `scan_distance` row holds it at 1 or less at every corner.

## Skew sweep

`skew_sweep_tt`, `_ss`, `_ff` move every data clock phase of the committed table set later by 0/8 to 7/8 UI, with the edge clocks left, train from power-up, and take the codes a few words into word alignment (the edge code is held there). Each landing is compared with the widest clean margin of the margin scan over all 64 data codes on PRBS7 at the trained trims, then 256 words are compared with the TX words in tracking. A landing more than one code off, a training that stops or a wrong word fails the case. Model on the transistor table sets of CI's run of b35e320, `logic_bench --only skew_sweep_C` at the commit of this note:

| Skew (UI) | tt: landing, margin there / widest, codes off | ss | ff |
|---|---|---|---|
| 0 | 1, 0.69 / 0.79 UI, 1 | 12, 0.55 / 0.67, 1 | 5, 0.74 / 0.88, 1 |
| 1/8 | 15, 0.69 / 0.84, 1 | 10, 0.62 / 0.66, 1 | 2, 0.62 / 0.85, **3** |
| 2/8 | 13, 0.74 / 0.83, 1 | 8, 0.67 / 0.67, 0 | 0, 0.71 / 0.87, **2** |
| 3/8 | 11, 0.79 / 0.79, 0 | 7, 0.55 / 0.67, 1 | 63, 0.83 / 0.88, 1 |
| 4/8 | 26, 0.73 / 0.83, 1 | 52, 0.68 / 0.68, 0 | 62, 0.84 / 0.91, 1 |
| 5/8 | 24, 0.69 / 0.82, 1 | 18, 0.62 / 0.62, 0 | 12, 0.77 / 0.89, **2** |
| 6/8 | 21, 0.76 / 0.76, 0 | 32, 0.57 / 0.64, 1 | 26, 0.70 / 0.90, **2** |
| 7/8 | 19, 0.67 / 0.83, 1 | 14, 0.53 / 0.64, 1 | 23, 0.86 / 0.86, 0 |

Every landing tracked 256 words with none wrong. The pairing moved to 1 (earlier data) at 4/8 to 7/8 UI at tt, 5/8 to 7/8 at ss and ff. The edge moved half a UI off a false lock at ss 4/8 and 5/8 and at ff 4/8 (its codes 8 from those of a run without the move). tt and ss pass; ff stays a listed miss for its four landings 2-3 codes off.

The model bench on the same committed table sets (`acaphi_model --tables` on a copy, no skew) gives `scan_distance_codes` 0 at tt, 1 at ss and 2 at ff, so the `scan_distance` row fails at ff.

## Failures

- **Acquisition ran away at 5/8 and 6/8 UI (tt).** With the data offset at 8, each data sample fell within two codes after the next edge sample. Every vote then said early, the code ran on at one code a word without a reversal, and training stopped with error 5 after 128 words. Fix: one more try with the offset half a UI away, where the data samples sit between the edge samples.
- **False lock at ss 4/8 and 5/8 UI, ff 4/8 UI.** The CDR locked with its edge samples on the eye's centre, where one data sample of each pair sits on top of the edge sample and the votes balance as noise. The scan still put the data code on the eye (0 codes off), but a one-sided probe read the early votes as a pairing a bit off, and tracking then walked off the eye: 195 and 146 of 256 words wrong at ss, 22 at ff. Fix: the probe runs each way, and one-sided votes both ways move the edge half a UI with the data code kept.
- **ff lands 2-3 codes from the widest margin (open).** The scan centres in codes, and ff's codes are uneven: over codes 0 to 8 of a quadrant the clock moves 37.6 ps, over 8 to 16 only 25.1 ps (phases.table of ff), so the middle in codes lies up to about 1.6 codes from the middle in time. ff's eye is also wide, so 14 or 15 of the 16 offsets are error-free and the centre is set by one or two closed offsets near the crossing, where the codes step fastest. The logic cannot see the step sizes. The fix is a more even interpolator at ff (doc/notes/pi-linearity.md), or a centre in time from a per-weight step table, the spacing correction by edge weight that the architecture holds in reserve. Neither was tried here.

## Drift through a quadrant

`drift_tt`, `_ss`, `_ff` move the data arrival 62.5 ps later at 0.1 ps a word after training, so the edge code and the data code at the trained offset move a whole quadrant while tracking (review D2), then settle 256 words. Each compares every word and counts PRBS errors. At every corner the edge code moved 16 codes (tt 56 to 9, ss 4 to 20, ff 61 to 13), and the only errors were one wrong word with 2 to 6 checker errors three words after the capture select's step, as in the wrap cases. They stay listed misses until the elastic stage replaces the select.
