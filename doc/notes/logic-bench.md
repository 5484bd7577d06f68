# Logic bench

The logic bench closes the logic's loops around the link model. A C++ main (`benches/logic/bench.cpp`) links the model's library, so `tx_logic` and `rx_logic` run Verilated inside `Link` bit by bit. Every case is a file in `tests/cases/logic/cases/`, and the bench judges each one against a stated result. The bench then runs the Icarus reset test (`benches/logic/reset_test`).

It is the command bench `logic` of signoff/acaphi.toml. The RTL has no corner, so the bench has `no_corners` and lists no cells. Its rows `logic_failures` and `logic_reset_unknowns` are judged at tt.

## Running

`benches/logic/logic` runs from the project root, in `$SIGNOFF_DIR` (or `build/logicbench/run` by hand):

1. `make -s logic-bench` builds `build/logicbench/logic_bench` and the model's `test_model`. make re-Verilates the logic when `rtl/` is newer than the model's build, so a patched copy runs its own RTL.
2. `build/model/test_model --corner DIR` writes the model's synthetic corner.
3. `logic_bench --cases tests/cases/logic/cases --misses tests/cases/logic/misses --synthetic DIR --corners tests/cases/model` runs every case. Each case's notes and CPU seconds go to `cases.log`.
4. `benches/logic/reset_test` gives `reset_unknowns`.

A build failure, a crashed case bench, a missing figure or a reset test that does not finish stops the bench with a non-zero status. A case that cannot run (a missing table set, a garbled or unknown key in its file) fails as a case.

| Figure | Meaning |
|---|---|
| `failures` | cases that failed and are not listed misses |
| `reset_unknowns` | unknown output bits after reset in the Icarus run |
| `cases` | cases run |
| `listed_misses` | cases named in `tests/cases/logic/misses` |
| `case NAME` | 1 passed, 0 failed |
| `cdr_dither_span_codes`, `cdr_dither_rms_codes` | edge code spread in tracking after training, worst over the training case's runs (review R6), not judged |

A listed miss that passes is printed as a `note:` line, so the list can shrink. `logic_bench --only NAME` runs one case while working.

`logic_bench --self-test` checks the bench's own parts on known answers, and `UNIT_TESTS` runs it.

- A PRBS7 word stream received 5.6 word clocks late gives that latency and no wrong word.
- One rotated word, one flipped bit, a dropped word (75 wrong words after it) and constant words (no latency found) are each caught.
- The longest run of open margins is found with the longer run first and last.
- On the circle of 16 offsets: a run across 15/0 centred at 15, one past zero at 2, a joined run equal to a straight one keeps the straight, a longer one takes the joined, the whole circle gives 8, none gives no run, and 17 margins are refused.
- Skewed phases stay inside 0..250 ps both ways (240 + 31.25 gives 21.25, 10 - 31.25 gives 228.75), and the edge clocks stay.
- The code spread is right across the 63 to 0 wrap.
- Zcal's expected codes are 9 and 6 on a table that turns at 10 and 7, and a non-monotonic table is refused.
- A garbled number, a fraction, an unknown, missing or repeated key, a line without '=' and an empty case file are refused, as is a listed miss with a short reason or listed twice.

## Cases

Every case runs with 0.7 ps rms jitter and 2 mV rms noise at each slicer's input from seed 1 unless its file says otherwise. Words are compared with the TX words at one latency, found from the first valid word (each PRBS7 word is unique within 127 words) or kept from the training. A rotated, dropped or flipped word counts as a wrong word.

| Case | Review | Stimulus | Expected result |
|---|---|---|---|
| `training_release_start` | R2 | RX start at each of the 8 release edges, CDR loaded at codes 0, 16, 32, 48 | trains; lock within 10 codes of the start and in all four quadrants; 256 words equal at the trained latency in each of the 32 runs |
| `calibration_failure_high`, `_low` | R5 | slicer 2 (6) 40 mV beyond its lowest (highest) threshold | training stops with error 4; failure register exactly that slicer's bit; its trim at the rail of the table's sign |
| `scan_centre_synthetic`, `_tt`, `_ss`, `_ff` | R7, C1 | training on the table set | edge code constant over the scan steps; trained offset within 1 code of the middle of the open clean-margin run from the held code, taken on the circle of 16 offsets as training takes it |
| `skew_sweep_tt`, `_ss`, `_ff`, `skew_sweep_earlier_tt`, `_ss`, `_ff` | C1, C10, D3 | every data clock phase of the set moved 0/8 to 7/8 UI later, or 1/8 to 8/8 UI earlier, the edge clocks left; training from power-up | each landing (codes a few words into word alignment) within 1 code of the widest clean margin over all 64 data codes on the circle of 16 (`scan_distance` of the model), then 256 words equal at the trained latency in tracking |
| `drift_tt`, `_ss`, `_ff` | D2 | after training, the data drifts 62.5 ps (a quadrant) later at 0.1 ps a word, then 256 words settle | edge code moved 16 codes within 2; no wrong word and no checker error |
| `wrap_later`, `wrap_earlier` | S1, C2, P4 | after training, the data drifts 270 ps at ±0.2 ps a word, from four start shifts a quarter UI apart (lock codes across one write phase) | no wrong word, no PRBS checker error, wrap count moved in the drift's direction; the buffer fill and rx_deser's hazards are noted |
| `wrap_later_tt`, `wrap_earlier_tt` | S1, C2, P4 | the same on the tt table set, with the tt cell's deser.figures | the same |
| `lock_restart` | P1 | each of the 64 lock codes; drift 270 ps later, restart training from the kept phase, drift 270 ps earlier, restart | lock within 2 codes of the target; 256 words equal at the first training's latency after each drift and each restart; the later restart's start 1 or 2 entries from training's, the earlier one's within 1; alignment moved 4 bits an entry |
| `constant_zeros`, `constant_ones` | S2 | 2000 words of drift at ±0.2 ps a word build the integral, then 4096 constant words, then PRBS | integral at least 16 units; phase, read every 64 words and unwrapped, unchanged over the constant words; every word equal at the trained latency |
| `request_round_trip` | S4 | pattern request delayed so the round trip fills the round-trip register (32 words) | trains; the round trip from the request leaving rx_logic to the alignment word at the RX word register within the register's last word; no wrong word and no checker error over 1024 words |
| `request_past_round_trip` | S4 | the same delay plus one word | PRBS checker errors after `word_valid`, so the round trip really is the worst the register allows |
| `request_beyond_timeout` | S4 | request delayed 400 words | training stops with error 8 |
| `trim_between_steps` | S6 | each slicer offset half way between trims 3/4, 7/8 ... 28/29 | trains; each trim within the pair at 0 mV, within one more step at 2 mV |
| `zcal_synthetic`, `_tt`, `_ss`, `_ff` | L1 | TX zcal on the set's `zcal.table` | driver at the reset code 8 until zcal is done; zp and zn the strongest codes the replica does not call too strong |

For the worst delay the bench first trains with the request 8 words late, takes the fixed part of the round trip from it, and sets the delay to fill the register.

The integral in the constant-word cases is built on purpose. A phase that moved in words without votes would then move by the integral times the 4032 checked words, at least 16 codes.

The noisy trim tolerance is one step wider. With 2 mV rms at the slicer against a 2.9 mV trim step, the 64 decisions of one pass can take the wrong side near a boundary, and the successive approximation then ends one code outside the pair.

A start in the bench is rx_logic's own: the bench writes only the `dclk_phase` register (from the phase table and `tap_delay_ps`, as the model does) before the training restart.

## Results

Run: `signoff sim signoff/acaphi.toml logic --corner tt --out build/elastic/logic` with rx_deser's elastic stage in the model and the logic's write start, on the synthetic corner (`test_model --corner`, synthetic tables extended with the elastic stage's keys), and on the corner sets of `tests/cases/model/` for the scan and zcal cases. These are model figures. tt's deser.figures is the transistor table maker's for the elastic cell; ss and ff still hold the capture-select cell's, which the model refuses.

| Case | Result | Figures |
|---|---|---|
| training_release_start | pass | latency 4.662 to 5.662 word clocks over the 32 runs with the 24..39 search (5.162 to 6.162 with 16..31, 5.162 to 5.912 before the elastic stage) |
| calibration_failure_high, _low | pass | offsets 84.5 and -85.4 mV, trims 31 and 0 |
| scan_centre_synthetic | pass | edge code held at 61, scan 5..11, offset 8, eye centre 8.0 |
| wrap_later | pass | 0 wrong words and 0 checker errors at each of the 4 start shifts; fill 317 to 434 ps after training, 48 to 157 ps after the drift; no read or retime hazard |
| wrap_earlier | pass | 0 wrong words, 0 checker errors; fill 317 to 434 ps, 587 to 696 ps after the drift; no hazard |
| wrap_earlier_tt | pass | fill 276 to 336 ps after training, 542 to 598 ps after the drift; no hazard |
| wrap_later_tt | listed miss | at start shift 46.88 ps the fill of 276.1 ps underruns (1123 read hazards, 294 of 1611 words wrong, 2323 checker errors); the other shifts pass with 26 to 60 ps left |
| lock_restart | pass | 64 of 64 lock codes kept the trained latency; each later restart moved the output 1 or 2 entries from training and the alignment 4 bits an entry up, each earlier one brought it back within an entry; no restart left the search window (16..31 when this run was made) |
| constant_zeros | pass | integral 155, phase unchanged over 4032 words; fill 434 ps, 28 ps after the 400 ps drift later |
| constant_ones | listed miss | integral -169, phase unchanged; the 400 ps drift earlier takes the fill from 434 ps past 756 ps, 180 read hazards, 13 of 512 PRBS words wrong after it |
| request_round_trip | pass | request 24 words late, round trip 32.00 words against 32 |
| request_past_round_trip | pass | request 25 words late, 8273 checker errors |
| request_beyond_timeout | pass | error 8 |
| trim_between_steps | pass | trims 3 7 11 14 17 21 25 28 at both noise levels |
| zcal_synthetic, _tt, _ss, _ff | pass | zp, zn 9, 6; 7, 7; 14, 13; 1, 1 |
| scan_centre_tt | pass | on the tt cell's deser.figures: edge code held at 57, scan 2..13, offset 7, eye centre 8.0 |
| scan_centre_ss, _ff | listed misses | `tests/cases/model/CORNER/deser.figures` has no `retime_setup_ps` |

Figures: `failures = 0`, `reset_unknowns = 0` of 347 output bits, `cases = 22`, `listed_misses = 4` (constant_ones, wrap_later_tt, scan_centre_ss, scan_centre_ff), `cdr_dither_span_codes = 2`, `cdr_dither_rms_codes = 0.493`. The last run took 93.6 CPU-s of user time and 93.6 s of wall time, `lock_restart` 74.1 CPU-s of it, with an up-to-date build, on a machine shared with other runs; the same bench before the two tt wrap cases took 79.1 CPU-s on a quieter machine (lock_restart 64.3), against 79 CPU-s before the elastic stage. The two tt wrap cases add about 4 CPU-s.

`lock_restart` showed, with the search at 16..31, that no trained alignment plus its correction left the search window in these runs, so there the search alone would also have found the kept latency; the correction outside 16..31 is checked by the unit test `test_write_start` and not by this case.

With the circular scan, the crossing search and the skew and drift cases, `benches/logic/logic` at commit 59adc3f gave `failures = 0`, `cases = 29`, `listed_misses = 7`, `reset_unknowns = 0`, in 128 CPU-s of user time (lock_restart 82, the six skew sweeps 29, the drifts 1.2). The new cases, model on the committed transistor table sets:

| Case | Result | Figures |
|---|---|---|
| scan_centre_tt, _ss, _ff | pass | scan 3..15, 3..13, 3..15; offsets 9, 8, 9 against centres 9, 8, 9 |
| skew_sweep_tt, skew_sweep_earlier_tt | pass | 16 landings 0-1 code off, none wrong in tracking |
| skew_sweep_ss, skew_sweep_earlier_ss | pass | 16 landings 0-1 code off, none wrong in tracking |
| skew_sweep_ff, skew_sweep_earlier_ff | listed misses | 8 of 16 landings 2-3 codes off, none wrong in tracking (doc/notes/scan-circle.md) |
| drift_tt, _ss, _ff | listed misses | edge code moved 16 codes; one wrong word and 2-6 checker errors at the capture select's step |

## Listed misses

The misses listed now, with their reasons, are in tests/cases/logic/misses. Those below are the misses of the run above.

- **skew_sweep_ff, skew_sweep_earlier_ff.** The scan centres in codes and ff's codes step unevenly, so four landings each way are 2-3 codes from the widest clean margin (doc/notes/scan-circle.md).
- **constant_ones.** The case builds its integral with 400 ps of drift earlier, more than rx_deser's buffer takes after a start at this phase (see doc/notes/rx_deser-elastic-logic.md). constant_zeros drifts 400 ps the other way and passed with 8 ps to spare. The case stays as it is.
- **wrap_later_tt.** The start rule with the tt cell's tap, write and read figures leaves too little room later at the low end of its range (doc/notes/rx_deser-elastic-logic.md, On the tt cell's figures). A dclk phase 14 codes above θ passed it in a scratch copy; that needs the shared note changed first.
- **scan_centre_ss, _ff.** Wait for the transistor table maker's deser.figures at ss and ff, which carry the elastic stage's keys. tt's came in and scan_centre_tt passes.
- **wrap_earlier, wrap_later.** Left the list: the elastic stage removed the bit lost or repeated at each sel step (doc/notes/logic-bench-forward-sel-step.md).

## Planted fault

`tests/faults/logic_integral_every_word.patch` adds the CDR integral to the phase in every word, not only in words with a vote. Its [[fault]] entry rebuilds with `make -s logic-bench` and expects `spec:logic_failures` to fail.

We copied the tree with the model's build into `build/logicbench/fault/`, applied the patch with `patch -p1` and ran `benches/logic/logic` there, which re-Verilated the logic (116 CPU-s with the rebuild). `failures` was 2: `constant_zeros` and `constant_ones` failed. Over the 4032 constant words the phase moved +124.0 and -123.0 codes, close to the integral of 131 and -133 units times 4032/4096, and all 512 PRBS words after them were wrong. Every other case gave the same result as on the clean tree.
