# Link model

The link model (`build/bin/acaphi_model`, C++17 in `model/`) runs the slice bit by bit at 16 Gb/s around the Verilated `tx_logic` and `rx_logic`. The analog path comes from tables that the block benches write at one corner, so the logic trains its codes on that corner's blocks. The model then hands the trained codes to the transistor lane and prints the figures of the model rows.

## Signal path

Time 0 is a rising edge of the TX ck0, and serial bit n leaves in the slot that starts at n × 62.5 ps. The waveforms are kept on a 0.5 ps grid, so every slot starts on a grid point.

- **TX.** `tx_logic` runs on its ck1 and ck2 from time 0. tx_ser2 samples `serial_data` just before each ck2 rise, so on a rise at t the model sends the byte that `serial_data` took on the rise before, in the slots from t + `tx_pipeline_ps` of `pulse.figures`, bit k in slot k. A byte registered on a rise therefore leaves one ck2 cycle (500 ps) plus `tx_pipeline_ps` after it, which the `tx_register_to_line` row holds. The pulse table's data run measures the pipeline: from the ck0 rise at or before the ck2 rise that samples the pulse's word to the ck0 rise that launches its slot (ser2 and mux4 retiming). The model rounds it to whole 250 ps ck0 periods and refuses a value more than 20 ps off one; it was 500 ps at tt.
- **Pad.** Superposition of pulse responses: the pad is `baseline_mv` plus the data pulse response for every one sent, plus each neighbour's response for every one of its stream. The neighbours carry PRBS9 and PRBS11 from all ones, as the lane's bench sources do, and neighbour bit n shares slot n with data bit n. A lane whose neighbours start elsewhere passes its bit files shifted to match.
- **Amplifier.** `amp.table` maps pad minus `vref_mv` to the differential output (held at its end values beyond the table), then a single pole of `pole_ps` and the delay `delay_ps`. The limiting comes ahead of the pole, and the pole is integrated exactly for an input linear between grid points.
- **Slicer clocks.** Data slicer k fires at `d(90k)` of `phases.table` at the data code, edge slicer k at `e(90k)` at the edge code, both modulo 250 ps, plus `decision_ps` of `slicer.figures`. With jitter on, each instant gets its own Gaussian draw.
- **Slicers.** A slicer decides one when the amplifier output, plus Gaussian noise at its input, is above its threshold. The threshold is `shift_mv` of `slicer.table` at the slicer's trim plus the slicer's measured offset: `slicer_offset.table` gives each slicer's threshold at the pad (`pad_mv`) at one trim, and the offset is that level through the amplifier's transfer less `shift_mv` at that trim. So offset calibration trains trims on the slicers of one mismatch seed, and the lane runs the same seed (doc/notes/model-bench.md, Slicer offsets). A library caller can add to the offset in `LinkOptions` or set it outright with `set_slicer_offset`.
- **Deserialiser.** rx_deser's elastic stage as doc/notes/rx_deser-elastic.md gives it, bit by bit; see the next section.
- **RX start.** `clock_run` rises on a TX ck1 edge, and the model keeps it on the data's register path: its first forwarded-clock rise reaches the RX pads one ck2 cycle plus `tx_pipeline_ps` plus `slot_delay_ps` later, as the first slot of a byte registered on that edge would. It moved with the data when the TX edge was mended to send the byte registered on the previous rise (doc/notes/tx-register-to-line.md). The divider's release comes on the 2nd rise there and div2 starts 3 rises after it, which the phase table's run checks at every corner (`div2_start_edge_min = 2`, `div2_release_edges_min = 3`, else the maker fails). So ck1 and ck2 first rise on the first ck2 instant (an f0 edge plus 50 ps) at least 4 × 125 ps after that first rise; `--release-edge N` adds N × 125 ps, a release that many forwarded-clock cycles later. The RX reset is released after 4 RX words.
- **Feedback.** The codes, trims, `deser_wstart`, `deser_wphase` and `amp_cal` are read from `rx_logic` at every ck2 edge and reach the analog lines 40 ps later (`select_delay_ps`, flip-flop and decode). With `amp_cal` high the slicers see the amplifier's output at vref. The pattern request reaches `tx_logic` 8 TX words after `rx_logic` raises it.

## rx_deser's elastic stage

Every slicer, data and edge, decides on each rising edge of its own clock, and its output crosses at rx_deser's input `slicer_q_rise_ps` (to one) or `slicer_q_fall_ps` (to zero) after the clock edge. dclk is `d0` of `phases.table` at the data code (data slicer 0's clock) and dclkb is `d180`; like the slicer clocks they follow the code at the lines, each next edge at least half a cycle after the last. f0..f270 are the fixed clocks, f0 the mean of the f0 column.

| Clock | What the model does |
|---|---|
| dclkb | h0, h3 of each group (data, edges) take slicers 0 and 3 |
| dclk | the held word {r3, r0, r1, r2} is written to entry wp when wrun is set (wp then advances mod 3, else wp is 0); wrun ← launch; launch ← tap[P]; then r0 ← h0, r3 ← h3, r1 and r2 take slicers 1 and 2 |
| f0 | start0 ← wstart; for P < 2, ra ← entry[rp] |
| f90, f270 | start1, start3 |
| f180 | rb_prev ← rb; rb ← ra (P < 2) or entry[rp] (P ≥ 2); start2; the read side runs from the `read_start_cycles`-th f180 edge after start2 rose, and rp advances mod 3 while it runs, else rp is 0 |
| ck2 | q0..q3 ← rb_prev data, q4..q7 ← rb data, q8..q11 ← rb_prev edges, q12..q15 ← rb edges |

The windows of deser.figures are applied where the note puts them, and each is counted as a hazard:

- **Retiming.** A flop takes the newest slicer output that crossed `retime_setup_ps` before its edge. A crossing between setup and `retime_hold_ps` after the edge is a retime hazard, and the flop keeps the older level.
- **Launch.** tap[P] is startP `tap_delay_ps` after its f(90P) edge; launch takes it if it arrived `launch_setup_ps` before the dclk edge, and a change later than that is a launch hazard.
- **Read.** An entry arrives `write_delay_ps` after its dclk edge. A read takes it if it arrived `read_setup_ps` before the read instant, else the entry's previous word (written three cycles earlier); an arrival within setup and `read_hold_ps` of a running read is a read hazard. The fill counts from the write of the word actually read.

The buffer's fill is the time from the dclk edge that wrote an entry to the read instant that took it (f180, or f0 for P < 2), the note's definition. The model prints it for the last entry read in tracking, at the handed codes.

The model sets rx_logic's `dclk_phase` register (0x07) to θ at data code 0: d0 after f0 at code 0, less `tap_delay_ps`, in codes, rounded. It sets the code step registers (0x20 + w) to the data clocks' step from weight w to w + 1, the mean over the four quadrants and the four clocks of `phases.table`, in eighths of a code, rounded and held within 1..31, so the offset scan centres its run in time (doc/notes/scan-circle.md). A table whose clocks move earlier from one weight to the next is refused. `deser_clock_ps` is read and checked but the link still places ck2 by its own 50 ps option, like the other fixed delays below.

## A run

The model bench calls the model twice at one corner:

1. `acaphi_model --tables DIR --zcal-only` runs `tx_logic` alone on `zcal.table`. The replica's slicer takes its decision from the table at each rising edge of `zcal_ck`. The run prints `zp` and `zn` and writes them to `DIR/zcal.figures`, and the bench makes the pulse responses at those codes. A code that ends at 0 or 15 fails the run.
2. `acaphi_model --tables DIR [--lane-pattern PATTERN]` repeats zcal, checks that it gives the codes in `zcal.figures`, and starts the RX. After the RX reset it writes the `dclk_phase` register and the 16 code step registers, reads them back and restarts training. Training then runs to done or error, followed by eight records of 2048 words of tracking, record r with the noise and jitter draws started again from seed r (1 to 8 by default; `--seed N` starts from N). `--jitter-ps X` sets the clock jitter of `margin_ui` (0.7 ps rms, the specification's), and `--measured-jitter-ps X` adds the same margin at a measured jitter beside it. After the figures below, the model trains again from each of the other seven divider releases (`--release-edge` 0..7), quietly, prints the worst and best latency beside the release's own and the worst landing of the eight, and writes `DIR/releases.table` (release, latency, trained alignment, handed data code, its distance from the widest clean margin of the printed run's scan).

The lane's pattern is either one table (`# data neighbour1 neighbour2`, one row a bit, 0 or 1) or three bit files (`--lane-pattern data.bits --neighbours n1.bits,n2.bits`, one character a bit). Without it the model takes PRBS7, PRBS9 and PRBS11 from all ones, 400 bits, as the lane generates them.

The codes handed to the lane are the edge code held most often over the eight tracking records, the data code at the trained offset from it, and the write phase and trims at the end. They are written to `DIR/codes.figures` (`data_code`, `edge_code`, `deser_wphase`, `trim0`..`trim7`, `zp`, `zn`). The lane reads `deser_wphase` for rx_deser's static wphase lines.

A missing or garbled table, a missing column, a short row, a code or phase out of range, a swapped amplifier or trim sign, or a training error ends the run with a message and a non-zero status. Jitter (0.7 ps rms) and input noise (2 mV rms) are on during training and tracking, from seed 1.

## Training trace

`--trace FILE` writes one row for each RX word clock from the RX reset release to the end of tracking. It reads the link without a register access, so the printed figures are the same as without it. The trace ends before the latency words. A training error also writes the trace, up to the error.

| Column | Meaning |
|---|---|
| `word` | RX word clock since the RX reset release, from 1 |
| `state` | rx_logic's training state: 1 start, 2 bias, 3 offset, 4 acquire, 5 scan, 6 align, 7 track, 8 stopped, 9 pair, 10 centre |
| `edge_code`, `data_code` | interpolator codes at the analog lines, 0..63 |
| `deser_wphase` | write launch phase P at the analog lines |
| `trim0`..`trim7` | slicer trims at the analog lines (data slicers 0..3, then edge slicers 0..3) |
| `errors` | bit errors of this word against the PRBS checker's expected word; it means something only once the checker is seeded (scan and tracking) |
| `valid` | rx_logic's `word_valid` |
| `tracking` | 1 for the words counted in tracking, from which the handed codes come |

`state` and `errors` are rx_logic internals (`state`, `word_errors`), read from the Verilated model because no port carries them. doc/plots/plot_training.gp draws the trace (see doc/notes/plots.md).

## Figures

| Figure | Meaning |
|---|---|
| `zp`, `zn`, `zcal_words` | driver codes from zcal, and the TX words it took |
| `training_words`, `training_error` | RX words from the restart to done, and 0 or rx_logic's error code (99 when it never finished) |
| `data_code` .. `trim7` | the codes handed to the lane |
| `dclk_phase_codes` | the dclk phase register written before training |
| `code_step_eighths_w0` .. `w15` | the code step registers written before training |
| `buffer_fill_ps`, `buffer_fill_entries` | rx_deser's fill at the handed codes, from an entry's dclk write edge to its read, in ps and in 250 ps entries |
| `latency_word_clocks`, `latency_spread_word_clocks`, `words_unmatched` | TX word register to RX word register through the buffer at the circuits' release (or `--release-edge`), worst over the marked words; its spread; received words that matched none |
| `tx_register_to_line_ps`, `tx_register_to_line_expected_ps`, `tx_bytes_compared`, `tx_bytes_misplaced` | over the marked words, the delay from a ck2 rise to the first slot of the byte that `serial_data` took on it, at the lag of 0..3000 ps where most bytes lie; one ck2 cycle plus `tx_pipeline_ps`; the bytes compared; those not found at the expected delay |
| `latency_release_edge`, `latency_worst_word_clocks`, `latency_worst_release_edge`, `latency_best_word_clocks` | the release of `latency_word_clocks`; the worst of the 8 releases and which; the best |
| `scan_distance_worst_codes`, `scan_distance_worst_release_edge` | the largest distance of a release's handed data code from the printed run's widest clean margin, on the circle of 16 codes, and the first release with it |
| `slicer_offset_mv_slicerK` | slicer K's measured offset at its input, against `slicer.table` (K 0..3 data, 4..7 edge) |
| `trimmed_threshold_mv_slicerK`, `trimmed_threshold_worst_mv` | slicer K's threshold at its trained trim, at its input; the largest distance of one from the amplifier's output at vref |
| `tracking_prbs_errors`, `tracking_prbs_bits` | rx_logic's checker over the eight tracking records |
| `tracking_capture_hazards`, `training_capture_hazards` | rx_deser's retime, launch and read hazards, over tracking and before it |
| `tracking_early_minus_late_votes` | rx_logic's vote balance register at the end of tracking |
| `superposition_high_error_mv` | a long run of ones by superposition of the data pulse, less the bench's `high_mv` |
| `fixed_phase_ps`, `fixed_phase_spread_ps` | f0 after ck0, mean over the codes and the largest distance from it (more than 10 ps is refused) |
| `dither_rms_codes`, `dither_span_codes` | the data code's spread about the handed code over the eight tracking records |
| `amp_eye_mv`, `amp_eye_ui` | eye at the amplifier output on the lane's pattern |
| `worst_eye_mv` | worst-case eye by peak distortion |
| `clean_margin_ui` | sampling margin with no noise, jitter or dither, worst of the four data slicers |
| `sampling_instant_ps_slicerK`, `clean_margin_ui_slicerK`, `margin_ui_slicerK` | each data slicer's instant after ck0 (clock plus decision instant) and its two margins, the second the worst of the eight records |
| `margin_ui`, `margin_ui_spread`, `margin_ui_worst_seed`, `margin_seeds` | sampling margin at the target rate, worst of the four data slicers, in the worst of the eight dither records; the largest record's less the least; the worst record's seed; the count of records |
| `margin_target_rate`, `margin_q`, `margin_jitter_rms_ps`, `margin_noise_rms_mv` | the margin's assumptions |
| `margin_ui_measured_jitter`, `margin_ui_measured_jitter_spread`, `margin_measured_jitter_rms_ps` | the same margin with the clock jitter that `--measured-jitter-ps` gives (the model bench passes the jitter maker's `jitter_rms_ps` of its own run, at ss only, doc/notes/jitter.md), its spread over the eight records, and that jitter; printed only with the argument |
| `best_clean_margin_ui`, `best_clean_margin_code` | the best data code of the scan |
| `scan_distance_codes` | the handed data code's distance from `best_clean_margin_code` on the circle of 16 codes, since the scan repeats every UI (the first of equal widest margins; a closed eye at every code is refused). The `scan_distance` row holds it at 1 or less (review C1, C10) |
| `data_offset`, `pairing`, `scan_first_offset`, `scan_last_offset` | the trained offset and the phase detector's pairing (register 0x04), and the run of error-free offsets that the scan centred (register 0x1C) |

Latency is measured after tracking on 256 marked words. The TX sends random user words (control bit 2), none repeated within 256 words, and every received word is matched with the sent word of the same value. PRBS7 words would not do, because a stream one bit off equals the same stream 8 words later. A received word that matches no sent word counts in `words_unmatched`.

## Margins and eyes

Sampling margin is twice the distance from the actual sampling instant (clock edge plus decision instant) to the nearer edge of the eye at the slicer's threshold, in UI. So an instant off centre loses margin even in a wide eye.

- **Clean margin.** The lane's pattern runs through the pad and amplifier with the handed codes. For each data slicer the samples at its instant in the window (bits 16 to 176 by default, `--lane-window`) are assigned to bits by the lag that gives the widest vertical opening. The instant is then moved later and earlier in 0.05 ps steps until a sample lands on the wrong side of the threshold. A slicer that is wrong at its own instant gives minus twice the distance to the nearest open instant. `DIR/margin_scan.table` holds the clean margin at every data code.
- **Margin at 1e-12.** This is a statistical estimate, not a count of errors. PRBS7 with PRBS9 and PRBS11 neighbours (bits 128 to 2100) runs through the pad and amplifier. Each sample's error probability against the instant's offset is Q(distance from threshold / σ), with σ the 2 mV of noise. The mean over the samples is convolved with a Gaussian of 0.7 ps rms for the clock jitter and summed over the data code's deviations seen in tracking, each shifted by that code's phase step in `phases.table`. The margin is taken where this rate crosses 1e-12 (Q = 7.03), interpolated on its logarithm. The dither of one record of 2048 words gave margins 0.290 to 0.304 UI over its seed at ss (design review C11), so the margin is taken for each of eight records with their own seeds, and `margin_ui` is the worst with the spread beside it. The noise is taken at the slicer's input. The amplifier's gain is near 1 (0.94 at tt), and a dead amplifier must not take the noise away with the signal. `DIR/bathtub.table` holds log10 of the rate against the offset in UI for each data slicer, in the worst record.
- **Amplifier eye.** The amplifier output on the lane's pattern over the same window, measured by `tools/measure`'s eye at 64 phases a UI against 0 mV, as the lane measures its own.
- **Worst-case eye.** For each instant across the cursor's UI, the worst one sets every other bit whose response at that instant pulls the sample down, and every neighbour bit likewise. The worst zero sets every bit that lifts it. The signs come from the pulse responses through the amplifier's pole, and both patterns then run through the whole amplifier, since a limiting stage has no superposition. The height is the best instant's worst one minus its worst zero.

## Using the library

`model/model.hpp` has the table readers, `Channel` (pad and amplifier in a stream), `synthesise`, the margins and peak distortion. `model/link.hpp` has `Link`, the whole link around the logic. `make model` builds `build/model/libacaphi_model.a`, which links with the Verilated archives in `build/model/tx` and `build/model/rx`. A logic case can:

- set a slicer's whole offset in place of the measured one, beyond its trim (`set_slicer_offset`);
- start the noise and jitter draws again from a seed (`reseed`);
- hold or override a code, sel or trim through `write_rx_register`;
- delay the pattern request (`set_request_delay`);
- move the data against the clocks by ps a word (`set_drift`), which wraps the codes when held long enough. Data that moves earlier needs `data_delay_ps` in `LinkOptions` at least as large as the total move, because the TX pipeline supplies bits only `tx_pipeline_ps` ahead;
- send constant words (`set_user_word`, then control bit 2 through `write_tx_register`).

`on_tx_word` and `on_rx_word` see every word with its time. `build/model/test_model --corner DIR` writes a synthetic corner for such cases.

## Tests

`make model-test` (in `UNIT_TESTS`) runs `build/model/test_model` on `tests/cases/model/`, then `tests/cases/model/run_cases`. The second runs the model on a synthetic corner written by `test_model --corner` and on broken copies of it.

| Case | Known answer |
|---|---|
| code steps | even codes give 8 eighths at every weight; 2.0 and 5.81 ps steps give 4 and 12; a 20 ps step is held at 31; clocks moving earlier at one weight refused |
| deser.figures | every key read into its own field; each of the 12 keys missing, a fractional or zero `read_start_cycles`, a zero rise, a 300 ps tap, a retime or read window that is empty, a negative `deser_clock_ps`, and the capture-select cell's old file: each refused; dclk phase 40 codes for d0 37 ps, f0 112 ps and a 17 ps tap, 0 and 1 codes 0.1 ps before and 4 ps after a turn |
| readers | a missing file, garbled number, number cut short, short or long row, missing column, missing header, header only, missing figure, a figure without '=' or with a unit, a missing trim or code, trim 32, phase 250 ps, one code's f0 40 ps away, 511 zcal rows, decision 2, swapped amplifier or trim sign: each refused; f0's mean across the wrap at 249.5 ps |
| slicer offsets | slicer 7 at trim 20 turning at 5 mV on the pad is 36.6 mV at its input through 10 + 3x, against -11.6 mV of shift; slicer 0 at trim 14 and -1 mV is 1.1 mV (3.1x below vref); a slicer twice, slicer 8, trim 32, trim 20.5, a pad beyond 64 mV, no `pad_mv` column: each refused |
| TX pipeline | 748.7 ps read as 750; 525, 0 and 1750 ps and a missing `tx_pipeline_ps` refused |
| line placement | 40 bytes on rises 500 ps apart, sent 1000 ps later: found at 1000 ps with none misplaced, every one misplaced against 500 ps; sent 500 ps later: found at 500, every one misplaced against 1000; one flipped bit misplaces one byte; 10 bytes, no line, a lag or rise off the slots and an expected lag beyond the longest refused |
| worst over seeds | 0.304, 0.290, 0.312, 0.299 give 0.290 at index 1 with spread 0.022, and in the other order index 2; one seed has no spread; none, and a NaN, refused |
| superposition | a 1 mV/ps ramp pulse and a -5 mV neighbour pulse through gain 2: 205, 175 and 35 mV at 80, 150 and 200 ps; 7 ps of delay moves the output by 7 ps; the pole at 1 and 3 time constants |
| peak distortion | cursors -20, 300, 50, -10 and neighbours 10, -15, 5 and 8, -4: worst one 251 mV, worst zero 73 mV, in both neighbour orders; the same as held pulses through gain 2 gives 356 mV |
| margin | square PRBS7 eye: 1.0 UI centred, 0.68 UI 10 ps late with the right edge 21.25 ps away, 0.616 UI 12 ps early with the left edge 19.25 ps away; a threshold above the ones closed |
| bathtub | Q(1e-12) = 7.034; noise only gives Q(7) at the centre; jitter of 2 ps rms gives edges 31.25 − 7.034 × 2 ps from the instant, 5 ps late moves them by 5 ps; ±3.9 ps dither a quarter of the time each |
| model runs | zcal gives zp 9 and zn 6 on a table that turns at 10 and 7; training without error; no PRBS error in tracking; each slicer's trim within a step of its own offset (offsets of -2 to +3 trim steps in the synthetic slicer_offset.table) and every trimmed threshold within a step of vref; `margin_ui` equal to the least slicer's worst record, spread below 0.2 UI, eight records; latency at release 0 between the best and worst of the 8; every TX byte 1000 ps after the ck2 rise that registered it (500 ps of ck2 and the synthetic 500 ps pipeline), none misplaced; `releases.table` with 8 rows, release 0's latency, code and distance as printed, and the worst latency and landing among its rows; dclk phase 43 codes; `deser_wphase` by the start rule at the handed code; the buffer fill within 8 ps of the start rule's (112 − u codes for P < 2, 144 − u for P ≥ 2, less the tap); every code and figure written; worst-case eye not above the PRBS eye; the clean margin 4 codes late and 4 early at least 0.1 UI below the handed code's (review S5) |
| model runs, elastic stage | a 60 ps tap gives dclk phase 29, a start with P < 2 read through ra on f0, the fill of the start rule within 8 ps (305.5 ps) and no PRBS error; `read_start_cycles` 3 puts the fill 250 ps below the start rule's at its handed code (within 8 ps), and the latency stays or drops by a whole word clock as the trained alignment takes up the entry; `read_start_cycles` 2 reads 70 ps before each write, so every read takes the word three cycles older and the fill is 250 ps above the start rule's, with no PRBS error |
| model runs, lane pattern | the lane's PRBS7, 9 and 11 as bit files and as one table give the default's eye exactly |
| model runs, bad input | missing deser.figures, slicer_offset.table or zcal.table, a garbled slicer offset, slicer 7's offset missing, deser.figures without `read_start_cycles` or with a unit on `tap_delay_ps`, garbled phase, code 64, missing trim, missing column, short row, zcal codes other than the pulse responses', zcal at the rail, garbled bit file, bits without a table header, a 2 in a pattern table, neighbours without a pattern, unknown argument, no tables, release edge 8 |

On this machine `make -s model-test` gives 212 pass lines and no fail.

We planted single changes in a copy of the core to check that the unit cases catch them: a neighbour's sign in peak distortion, the data's ISI taken whole, the pole doubled, the delay's sign, a neighbour added twice, the jitter doubled, Q off by a factor of 2, the margin taken as the eye's width, the dither's sign, and the amplifier's clamp doubled. Each made one to eight cases fail. Shifting the bit index by one did not, because the lag search takes the shift back, so that change does nothing.

## Results

The figures of the final CI run are in the README. Earlier runs: doc/notes/model-bench.md (Run at tt) gives a run with the measured offsets, the eight dither records and the RX start at the circuits' release, before the elastic stage (data code 0, latency 5.19 word clocks, 5.19 to 5.94 over the releases, `margin_ui` 0.428 UI).
With the elastic stage, on tests/cases/model/tt (the tt cell's deser.figures from the transistor table maker, the other tables from b35e320; model, `acaphi_model --tables` on a copy): trained in 924 RX words, data code 0, edge code 57, deser_wphase 2, dclk phase 60 codes, buffer fill 330.8 ps (1.32 entries), latency 5.688 word clocks, no PRBS error in 32784 bits, no retime, launch or read hazard, 1.2 s CPU. This run had neither the measured offsets nor the circuits' release. The tables below are the first runs, kept for the failures they showed.

The tt table below predates rx_deser's elastic stage: it comes from the capture-select cell and model, with `sel` in place of `deser_wphase`.

The first whole corner is tt: every table from the tables step of `signoff sim signoff/acaphi.toml lane --corner tt` (transistors, phases from the stepped clock-path run), then training on the model. The lane bench ran the model itself and hands its codes to the lane deck.

| Figure | tt (model on transistor tables) |
|---|---|
| zp, zn | 7, 7 (44.97 Ω and 44.68 Ω by the impedance table) |
| data, edge code, sel, trims | 8, 0, 3, all 16 |
| training | 881 RX words, no error |
| latency | 5.691 word clocks, 256 marked words, no spread |
| PRBS errors in tracking | 0 in 32784 bits, no capture hazard |
| dither in tracking | 0.43 codes rms, span 2 codes |
| amplifier eye on the lane's pattern | 333.5 mV, 0.849 UI |
| worst-case eye | 329.7 mV |
| a long run of ones by superposition, less high_mv | -38.8 mV |
| clean margin | 0.445 UI at code 8 (0.732 UI at code 7) |
| margin at 1e-12 | 0.100 UI (stretch row 0.3 UI) |
| CPU | 0.8 s |

The interpolator's codes bunch in this phase table: code 6 to 7 moves the data clock 12.4 ps and 7 to 8 moves it 17.6 ps, against 3.9 ps nominal. The offset scan's centre of the error-free run (edge code 0, offset 8) therefore lands one code late of the widest margin, and one code of dither can move the instant by up to 17.6 ps, the likely main reason for the 0.10 UI at 1e-12. The bunching is the interpolator's open item, not the model's.

The run of ones by superposition falls 38.8 mV (5.5%) short of the bench's own run of ones. The pulse has settled to -0.07 mV at 899 ps, so the tail is not cut off. The likely cause is that the driver into the open line is less linear than superposition assumes. We have not checked this, and the eye agreement row will show how much it matters.

On the synthetic corner (`test_model --corner`, synthetic tables with the elastic stage's keys, model; `make -s model-test`) the current RTL trained in 880 RX words and gave the figures below. They check the model and say nothing about the design.

| Figure | Synthetic corner |
|---|---|
| zp, zn | 9, 6 |
| data, edge code, deser_wphase | 5, 61, 2 |
| dclk phase | 43 codes |
| buffer fill at the handed codes | 430.5 ps, 1.72 entries (the start rule gives 430.5 ps) |
| latency | 5.662 word clocks, 256 marked words, no spread |
| PRBS errors in tracking | 0 in 32784 bits, no retime, launch or read hazard |
| amplifier eye, worst-case eye | 658.7 mV and 0.484 UI, 656.7 mV |
| clean margin, best over codes | 0.475 UI, 0.475 UI at code 5 |
| margin at 1e-12 | 0.211 UI |
| CPU a run | 0.8 s |

## Failures met

- **Capture-select registers lost.** The first writes of `sel phase` and `sel clock to q` came on the first ck1 edge after the RX reset fell, inside rx_logic's reset synchroniser, so sel followed the wrong rule and 3504 captures fell inside rx_deser's window. Fix: the model waits 4 words, writes, reads both back and fails on a mismatch.
- **A sel change applied to past captures.** The ck2 edge evaluated the last one and a half cycles of captures with the codes of that edge, so a sel change reached captures made before it. Fix: each capture is its own event at its f edge, and the logic's lines settle 40 ps after the edge.
- **Noise that fell with the gain.** With the noise referred to the amplifier's input, the tt tables with the amplifier scaled to a gain of 0.005 (as the fault `tests/faults/rx_amp_cal_gates.patch` leaves it, under 2 mV out) still trained, and gave a margin of 0.45 UI. Fix: the noise is taken at the slicer's input, and the same tables now stop training with error 7 (no error-free offset).
- **Negative drift outran the TX.** Data moving earlier by more than the TX pipeline's 500 ps asked for amplifier output that did not exist yet. Fix: `data_delay_ps` gives the room, and the model says so when it is short.

## Assumptions and limits

- The TX pipeline and the forwarded clock's arrival come from the pulse table, and the release's 2nd rise and div2's 3 rises from the phase table's checked start. The logic's line delay (40 ps) and the request's trip (8 words) are still fixed numbers, not tables, and the model's ck2 stays at 50 ps after f0 although deser.figures carries `deser_clock_ps`; so is the clock receiver's delay between the pad and div2, which is left out of the RX start (it moves the start only when div2, c2c and it take more than a 250 ps cycle from the pad). They move latency, the start's phase and where a write start lands, not the eye.
- The slicer offsets are those of one mismatch seed (seed 1). rx_amp's own offset is in each slicer's threshold at the pad; the amplifier's transfer is the nominal one.
- The slicer's resolve time and metastability are not modelled. A sample near the threshold decides by its sign.
- Noise and jitter are white and Gaussian. The slicer's own noise has no table, so the 2 mV stands for all noise at the decision. The amplifier has one pole, and the pulse responses come from one driver code.
- Half rate and idle are not modelled yet.
