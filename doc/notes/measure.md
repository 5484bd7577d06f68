# Waveform measurements

The lane bench measures its ngspice output with one program, `build/bin/measure`, built by `make measure` from a small C++17 library in `tools/measure/`. It reads waveforms and bit files, prints figures as `name = value` lines and judges nothing. Limits stay with the signoff configuration.

Every subcommand exits with status 2 on a bad argument and 1 on bad input (a missing file or column, an unparsed line, an empty or short record, a window outside the record, too few bits). It then prints no figure, only a message on standard error that names the file and line. Output files are written beside their target and renamed into place, so a failed run never leaves a truncated file.

## Inputs

Waveforms are `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`. We checked what ngspice 45 writes with a small deck (`tests/cases/measure/ngspice_supply.sp`, whose output is kept beside it):

- The first line holds the column names, `time` first, then the vectors as they were asked for (`v(outp)`, `i(vdd)`). Rows are space-separated numbers in `%e` form.
- `wrdata FILE all` names branch currents `vdd#branch` and repeats the `time` column between the voltage and the current groups. Columns are looked up by name, case-insensitive, and a name that appears twice is refused.
- The branch current of a voltage source is negative while the source delivers current (`i(vdd) = -3e-4` for 0.3 mA drawn from vdd).

A line with the wrong field count, a field that is not a finite number, time running backwards, fewer than two rows or a first line of numbers (no `wr_vecnames`) is an error. So is a last row without its line end: a record cut while it was written can end inside a number that still reads as one (`7.0000000` for `7.00000000e-01`). Values between rows are linear interpolations.

Times and voltages on the command line are in seconds and volts and take SPICE suffixes (`62.5p`, `350m`). Bit files hold one character `0` or `1` a bit. Whitespace and line breaks are ignored, and any other character is an error.

## Subcommands

| Subcommand | Flags | Figures |
|---|---|---|
| prbs | `--order 7\|9\|11 --bits N [--seed S] [--out FILE]` | `written_bits` (with `--out`; otherwise the bits go to standard output) |
| sample | `--file F --clock COL --threshold V --data COL[,COL...] [--edge rise\|fall] [--delay S] [--data-threshold V] [--start S] [--stop S] [--out FILE]` | `sampled_edges`, `sampled_bits`, `skipped_edges` (with `--out`) |
| compare | `--sent FILE --received FILE [--skip N] [--window N] [--min-bits N]` | `prbs_errors`, `prbs_bits`, `prbs_offset` |
| eye | `--file F --pos COL [--neg COL] --ui S --start S --stop S --bits FILE [--threshold V] [--phases N] [--fold FILE] [--prefix NAME]` | `eye_mv`, `eye_ui`, `eye_phase_ps`, `eye_offset_bits`, `eye_samples` |
| energy | `--file F --current COL[,COL...] --vdd V\|COL[,V\|COL...] --start S --stop S --bits N` | `energy_pj_per_bit`, `energy_pj_per_bit_COLUMN` |
| margin | `--file F --pos COL [--neg COL] --ui S --start S --stop S --bits FILE --clock COL[,COL...] --clock-threshold V [--edge rise\|fall] [--decision S] [--threshold V] [--phases N] [--prefix NAME]` | `margin_ui`, `margin_eye_ui`, `margin_ui_COLUMN`, `margin_offset_ps_COLUMN` |
| table | `--file F --columns NAME[,NAME...] [--rows N]` | `table_rows` |
| figures | `--file F --names NAME[,NAME...]` | the named figures |
| phase | `--file F --signal COL --reference COL --threshold V --period S [--edge rise\|fall] [--start S] [--stop S] [--prefix NAME]` | `phase_delay_ps`, `phase_spread_ps`, `phase_duty_error_ps`, `phase_period_ps`, `phase_edges` |
| votes | `--data FILE --edge FILE` | `votes_early`, `votes_late`, `vote_balance` |

`measure help` prints the same with the defaults.

### prbs

The generator is a Fibonacci register of `order` bits. Each step the feedback is the XOR of stages `order` and `tap` (7 and 6, 9 and 5, 11 and 9), it is the output bit and it shifts in at stage 1. The seed is the starting register, 1 to 2^order - 1, all ones by default. From all ones PRBS7 starts `0000001000001100001010001111`.

### sample

Each clock crossing of the threshold in the chosen direction, inside `--start` to `--stop`, is found by linear interpolation. The data columns are read at the crossing plus `--delay` and compared with `--data-threshold` (the clock threshold by default). Every edge gives one bit a column, in the order the columns were given, so `--data v(q0),...,v(q7)` on `ck2` rebuilds the received stream. An edge whose sample falls outside the record is counted in `skipped_edges`, and a record with no edge at all is an error.

### compare

The first `--skip` received bits (0) are dropped. Received bit k is compared with sent bit offset + k. Every offset from 0 to `--window` - 1 (128) is scored over the same number of bits, and the one with the fewest errors wins, the earliest on a tie. Errors are then counted over every received bit, and `prbs_bits` is that count. Fewer than `--min-bits` (127) is an error, never a pass with zero bits. Received bits that run past the end of the sent stream at the chosen offset are an error too, because nothing checks them (an earlier version compared only the overlap, so sent bits 41 to 599 followed by 400 ones gave 0 errors in 559). A PRBS7 matches itself one period later, so the earliest tie keeps the longest overlap.

### eye

The waveform is `pos - neg`, or `pos` alone against `--threshold` (then required, 0 V for a differential eye). It is resampled on `--phases` (64) points a UI from `--start` to `--stop`. For every bit offset into the sent stream and every phase, the samples one UI apart are split by their sent bit, and the height is the lowest one minus the highest zero. The offset and phase with the greatest height align the sent bits to the waveform. A flat top gives several phases of equal height, and the centre of that run is taken.

The width is measured at the chosen offset by walking the phase out from the best one, up to one UI each way, until a one falls below or a zero rises above the threshold. The crossing is interpolated between phase points, and the width is capped at 1 UI. A closed eye (height or threshold margin negative at the best phase) has a width of 0. `eye_phase_ps` is the best phase after `--start`, and `eye_offset_bits` is the sent bit sampled there first. `--fold FILE` writes `time_ps value_mv` traces 2 UI long, centred on the best phase and separated by blank lines.

### energy

Each supply's power `v * i` is integrated by trapezoids over the window, with its ends interpolated between rows. `--vdd` gives one voltage for each current, in the same order: a number, or a column of the record for a supply that moves. A count that differs from the currents is an error, because one voltage for every supply once scaled them all alike. The energy drawn is `-v * i` integrated, so a source that delivers current counts positive and one that absorbs current negative. The per-column figures are named after the column with every run of other characters turned into one underscore (`i(vdd)` gives `energy_pj_per_bit_i_vdd`), and two columns that give the same name are refused. `energy_pj_per_bit` is their sum.

### phase

Each signal crossing in the window is paired with the latest reference crossing of the same direction before it, and the delay is taken modulo the period. The delays are unwrapped around the first one before averaging, so a phase near 0 or one period averages correctly. `phase_spread_ps` is their rms deviation. `phase_duty_error_ps` is the mean high time of the signal (rising to the next falling crossing) minus half the period, whatever `--edge` is. `phase_period_ps` is the mean spacing of the signal's crossings. Fewer than two paired crossings is an error.

### margin

The eye is found as in `eye`, with the same alignment, threshold and phase grid. Each clock column's crossings in the window, plus `--decision` (the slicer's decision instant after its clock edge), are that clock's sampling instants. They are taken modulo the UI around the eye's centre and averaged, unwrapped as in `phase`. The margin is twice the distance from that mean instant to the nearer eye edge at the threshold, in UI, capped at 1 and 0 when the instant lies outside the open eye. A wide eye sampled late therefore shows a small margin. `margin_ui` is the worst clock's, and `margin_offset_ps_COLUMN` is a clock's instant minus the eye's centre, positive when late. A clock with no crossing in the window is an error.

### table and figures

`table` checks a table for the link model: a first line `# name name ...` that holds every listed column, then rows of finite numbers with the header's field count, each ending in a line end, and `--rows` rows when given. `figures` checks a file of `name = value` lines (a name once, a finite number) and prints the named figures, so a script reads a figure only through the check.

### votes

Edge bit e[n] is taken between data bits d[n-1] and d[n]. On a transition, e[n] = d[n] means the edge sample came after the transition (late) and e[n] = d[n-1] that it came before (early). `vote_balance` is (late - early) / (late + early). Streams of unequal length, or data without a transition, are an error.

## Tests

`make measure-test` builds `build/measure/test_measure` and runs it on `tests/cases/measure/`, then checks `tests/run` with `tests/cases/measure/runner_cases`. Each case prints `pass: NAME` or `fail: NAME: reason`. `tests/run 'COMMAND' ...` runs test commands, collects those lines and ends with `N passed, N failed`. A command that crashes, prints no such line, or exits non-zero without a fail line counts as one failed case named after it.

| Case | Known answer |
|---|---|
| PRBS7 from all ones and from seed 1 | first 28 and 8 bits as above |
| PRBS7, 9, 11 | period 127, 511, 2047, no shorter period, 2^(order-1) ones a period |
| sample on `sample.txt` | rising `10010011`, falling `01001111`, 80 ps delay with columns swapped `10001111`, one edge skipped past the record |
| compare | 7 errors at offset 41, 3 errors at offset 5 after 13 skipped bits, offset 41 kept against its match at 168, 100 or 126 received bits fail |
| eye of PRBS7 at +200 / -150 mV with 20 ps ramps, delayed 17 ps | 350 mV, 0.9543 UI, phase 48.25 ps, offset 16, and 0.8629 UI at a +100 mV threshold |
| eye with one weak one (+180 mV) and one weak zero (-130 mV), in both orders | 310 mV |
| eye with pos and neg swapped | negative height, width 0 |
| energy of ngspice's own output, columns in both orders | vdd delivering 0.3 mA at 0.7 V for 1 ns over 10 bits gives +0.021 pJ/bit, the sink absorbing 0.2 mA -0.014 pJ/bit, sum 0.007 |
| energy of a current ramp, window between rows | 0.7 pJ |
| energy of 1 mA for 2 ns from 0.7 V and 0.35 V supplies (one as a voltage column), columns in both orders | 0.7 and 0.35 pJ/bit over 2 bits; one voltage for two currents, or a missing voltage column, fails |
| margin on the eye case (edges at 18.43 and 78.07 ps after the start) | 0.954 UI at the centre (48.25 ps), 0.314 UI 20 ps late, 0.634 UI 10 ps early, 0 past the edge |
| margin command, two clocks (centred, and 20 ps early), in both orders | worst 0.314 UI from the early clock, 0.954 UI for the other; 10 ps late on falling edges gives 0.634 UI |
| compare with received bits past the sent stream | sent bits 41 to 599 then 400 ones fails, and one bit past fails; the 559 bits that end with the sent stream pass with 0 errors |
| phase table of 64 rows | read back; a letter in a number, a short row, nan, 63 rows, a cut last row, a missing column, no header and a missing file each fail |
| phase of a 250 ps square wave | 40 ps on rising and 45 ps on falling edges, duty error +5 ps, 248 ps with ±3 ps alternating across the wrap (spread 3 ps) |
| votes on `votes_data.txt` | 4 late and 2 early (+1/3), and 2 late and 4 early (-1/3) |
| bad input | missing file, missing column, garbled number, short row, a last row cut before its exponent, header only, one row, no header, garbled bit file, no clock edge, a margin clock missing or without a crossing, and fourteen nonsense arguments, each a non-zero exit with no figure |

On this machine `tests/run 'make -s measure-test'` ends with `61 passed, 0 failed`.

The four repairs of the measurement review (compare past the sent stream, one voltage for every supply, a cut row, garbled table rows) and the margin's factor of 2 and sign were each undone in a copy of the sources, and each undoing made its case fail.

We planted single changes in a copy of the sources to check that the cases catch them: the energy sign, a doubled trapezoid, the reference taken on the other edge, the delay sign, early and late swapped, the last offset kept on a tie, the first sample kept instead of the lowest one or highest zero, a wrong PRBS tap, a rising crossing detected as falling, a doubled eye height, pos plus neg, an uninterpolated width and the duty error sign. Each made at least one case fail. Removing the first short-stream check in `compare` did not, because the overlap check after the alignment refuses the same stream with the same message.

We also ran the command on an ngspice transient of a PRBS7 line sampled by an ideal clock (152 bits, no errors, 668 mV and 0.995 UI eye); that deck is not kept.

## Failures seen

- The first weak-bit eye case expected 310 mV and measured 311.6 mV. The weak zero sat next to an ordinary zero, so near that boundary its ramp pulls it lower and the best phase moved there. The case now picks weak bits between two bits of the other value.
- The PRBS7 period case listed 127 itself as a shorter period to rule out, which every sequence of that period repeats at. It now rules out period 1, as 127 is prime.
- The first cut-row case dropped the last four characters of a record. That left `7.00000000e-`, which failed as a garbled number even without the repair, so the case did not test it. The case now cuts before the last exponent, where the rest (`7.00000000`) still reads as a number.
