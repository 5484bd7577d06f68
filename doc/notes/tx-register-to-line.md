# TX register to line: the model sent each byte a ck2 cycle early

**Seen.** tx_logic's `serial_data` is a rising-edge ck2 register, and tx_ser2 samples its inputs just before each ck2 rise (20.2 ps at tt and 30.5 ps at ss by the TX timing contract). A byte registered on one rise is therefore sampled on the next, 500 ps later. The link model's TX edge read `serial_data` after evaluating the rise and put that byte into the slots from the rise plus `tx_pipeline_ps`, so every byte, and the latency that the model printed, came 0.5 word clocks early. No bench launched a word from a register on ck2: the lane and the pulse table drive tx_ser2 from bench word sources.

**Case.** The model records each byte that `serial_data` takes on a ck2 rise and every data bit it puts on the line, and `line_placement` finds the delay at which the bytes leave (0..3000 ps in whole slots) and counts those not found one ck2 cycle plus `tx_pipeline_ps` after their rise (`tx_bytes_misplaced`, row `tx_register_to_line`, at most 0). On the model before the mend, `signoff sim signoff/acaphi.toml model --corner C` (commit 827bf95, transistor tables) missed the row at tt, ss and ff with 538 bytes misplaced; the bytes left 500 ps after their rise against the 1000 ps the row asks. The model runs of tests/cases/model/run_cases failed the same way on the synthetic corner.

**Fix.** On each ck2 rise the TX edge sends the byte that tx_ser2 samples there, the one registered on the rise before (doc/model.md, Signal path). The model keeps `clock_run` on the data's register path, so the forwarded clock's first rise, and the RX clocks that start from it, moved 500 ps later with the data.

## Latency after the mend

Each release moves the RX word clock 125 ps against the data, and the trained alignment takes up whole entries, so the 8 releases spread over 0.75 word clocks (doc/notes/latency-release.md). The mend added 0.5 word clocks at every release, and the worst release passed the specification's 6 word clocks at ff. The locked limits now hold the worst release in the row `latency_every_release`.

| Model at 66994df, word clocks | tt | ss | ff |
|---|---|---|---|
| circuits' release | 5.697 | 5.732 | 5.675 |
| worst of the 8 releases | 5.947 | 5.982 | **6.175** |

Model (`acaphi_model --tables` on copies of the table sets that the model benches of 827bf95 made, transistors).

## Attempts

1. **tx_gearbox launches a word one ck2 cycle after its register.** Kept. The gearbox took the low half into `serial_data` on the ck2 rise half a word after the ck1 rise that registered the word, so tx_ser2 sampled it a whole word clock after the register, where the plan's latency budget gives the gearbox half of one. The ck2 rise that coincides with ck1 now takes the low half straight from the word that the ck1 registers take on the same edge, and the high half follows from a register half a word later. The path into `serial_data` is a full ck1 cycle from the word's sources, as before. The unit test test_gearboxes clocks ck1 and ck2 rising together, as the tops require (its ck1 had risen with ck2's fall), and checks that each word's low half is on `serial_data` from the registering rise.

No second or third attempt was needed.

## Results

`signoff sim signoff/acaphi.toml model --corner C` on 6c35fce (transistor tables of the model bench's own run, then the model), word clocks:

| Figure | tt | ss | ff |
|---|---|---|---|
| latency at the circuits' release | 4.697 | 4.732 | 5.675 |
| worst of the 8 releases (release) | 5.447 (5) | 5.482 (5) | 5.675 (0) |
| best of the 8 releases | 4.697 | 4.732 | 4.675 |
| TX bytes misplaced, of 540 | 0 | 0 | 0 |
| trained data code, edge code; scan distance | 11, 4; 1 | 8, 0; 0 | 63, 55; 1 |
| margin_ui (estimate at 1e-12, 0.7 ps rms jitter, 2 mV rms noise) | 0.576 | 0.379 | 0.616 |
| tracking PRBS errors, bits | 0 of 262160 | 0 of 262160 | 0 of 262160 |

At ff the circuits' release lands at data code 63 with alignment 24, a UI from the other releases' codes 14 and 15, and gives the corner's worst latency; the other releases give 4.675 to 5.425. Every model row that has a figure yet (the idle and half-rate rows have none) holds at every corner in these runs, and `scan_distance` is met at ff (1 code, where the run of 827bf95 gave 2). The runs of 827bf95, before the mend, gave 5.197, 5.232 and 5.175 at the circuits' release and 5.447, 5.482 and 5.675 at the worst release, the figures of the last CI.

## Lane runs

`signoff sim signoff/acaphi.toml lane --corner C` on 6c35fce (the same tables and training, then the whole transistor lane at the handed codes) met every lane row at tt, ss and ff:

| Figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors, bits compared | 0 in 128 | 0 in 128 | 0 in 128 |
| amplifier eye | 333.3 mV, 0.837 UI | 289.4 mV, 0.675 UI | 325.6 mV, 0.904 UI |
| model against lane: eye height, margin | 0.31%, 11.49% | 3.93%, 6.24% | 0.13%, 4.18% |
| energy, without tx_zcal | 0.885 pJ/bit | 0.750 pJ/bit | 1.080 pJ/bit |
| lane deck CPU | 801 CPU-s | 765 CPU-s | 853 CPU-s |

The margin agreement at ss was 19.88% in the last CI, at the codes 7, 0, 0 that the early TX trained there.

## Logic bench

The mend and the gearbox change move the TX's bytes and the RX start against the jitter and noise draws and the neighbours' bits. On seed 1 the skew sweeps changed outcome: `skew_sweep_ss` fails at 4/8 UI (the CDR walks about a UI later in tracking, with no capture hazard, 241 of 256 words wrong) and at 7/8 UI (639 retime hazards), and `skew_sweep_earlier_ss` stops training at -3/8 UI (error 5, no reversal at either offset), while the listed miss `skew_sweep_ff` passes. We ran the six skew cases with the jitter and noise seeds 1..8 (a `seed` line in copies of the case files, `logic_bench --only`), on e45c7c9 with the bench's hazard print and on 6c35fce:

| Case | failing seeds, e45c7c9 | failing seeds, 6c35fce |
|---|---|---|
| skew_sweep_tt | 3, 5, 6 | 2, 4, 7 |
| skew_sweep_ss | 4, 5, 6, 7, 8 | 1, 3, 6, 7, 8 |
| skew_sweep_ff | 1, 2, 4 | 4, 5, 7, 8 |
| skew_sweep_earlier_tt | 7 | 2, 5, 7 |
| skew_sweep_earlier_ss | 2 | 1, 3, 6 |
| skew_sweep_earlier_ff | 3, 7 | 6 |

15 of 48 case-seeds failed before and 19 after, at the same kind of skews (4/8 to 7/8 UI late, 3/8 to 8/8 UI early), so the pass of every case but `skew_sweep_ff` at seed 1 was chance. `skew_sweep_ss` and `skew_sweep_earlier_ss` are listed misses now, `skew_sweep_ff` left the list, and the weakness of the pair state at these skews is open (skew-sweep-seeds on signoff/pending). `lock_restart` passes with the alignment trained higher in the window (up to 43 after a later start, within the reach of 47), and `training_release_start` gives 4.662 to 5.662 word clocks as before.
