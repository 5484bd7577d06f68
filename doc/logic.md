# Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file. `tx_logic` runs on the TX word clock ck1 (1 GHz) and ck2 (2 GHz), `rx_logic` on the RX fixed clocks ck1 and ck2 from rx_deser, never on an interpolated clock. `acaphi_logic` holds both for the OpenROAD flow. In both tops ck1 rises with every second rising edge of ck2, and the two must be evaluated as one edge where they coincide (the gearboxes move words between the domains on that edge). `reset` is asynchronous and active high, and each domain releases it through its own two-flop synchroniser, so the registers take writes from the third ck1 edge after reset falls.

Bit order is serial order everywhere: bit 0 of a word is the earliest bit on the line.

## Transmit

The word register on ck1 carries PRBS7 (x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7], seeded with ones), the alignment word while the synchronised pattern request is high, or `user_word` when control bit 2 is set. The switch happens on a word boundary. The PRBS generator keeps running underneath, so the stream picks up where it would have been.

`tx_gearbox` sends bits 0..7 of a word on the first ck2 cycle after the word is loaded and bits 8..15 on the second. `serial_data[k]` leaves in slot k, so tx_ser2 cell k takes `d_even = serial_data[k]` and `d_odd = serial_data[k + 4]`.

`zcal` runs after reset, before the forwarded clock starts. It first sets the pull-up replica code (leg 0) by successive approximation from bit 3 down, then the pull-down code (leg 1) against the calibrated pull-up. Each decision sets the trial code, waits the settle count (register 0x04), raises `zcal_ck` for three words and reads `zcal_dec` through a two-flop synchroniser at the end of them. tx_zcal drives `dec` high when the leg under test is stronger than its reference, and the logic then clears the trial bit. Control bit 3 inverts the decision. Eight decisions take 8 × (settle + 3) words, 152 at the default settle of 16. The driver codes `zp` and `zn` stay at their reset code 8 until both legs are done, then take the result. `clock_run` rises on a word boundary a set count of words after calibration, and `clock_parked` is its complement.

## Receive

### Words and votes

The 2 GHz samples of rx_deser are registered on ck2, and each ck1 edge takes the last two as one raw word of 16 data and 16 edge bits. Edge bit n lies between data bits n-1 and n, with data bit -1 from the previous word.

- The CDR votes on the raw word, before the gearbox. Where data bits n-1 and n differ, an edge bit equal to bit n-1 votes early (the code must rise) and one equal to bit n votes late.
- `rx_gearbox` keeps the last three raw words as a 48-bit window and outputs the 16 bits from `alignment` (0..31). Training puts `alignment` into 8..23, so the window can follow a move of up to 8 bits either way.

### CDR and codes

The phase accumulator has 6 code bits and 8 fraction bits, with 4 more bits below them that keep the integral's remainder. In each word the proportional path moves the phase by one gain step toward the net vote (1 code in acquisition, 1/8 code in tracking). The integral counts votes at 1/4096 code each and is added to the phase only in a word that holds a vote, so long runs without transitions leave the phase alone. Hold freezes both paths. The edge code is the accumulator's code, and the data code is the edge code plus the data offset (nominally 8), modulo 64.

The data phase is kept unwrapped as the data code and a wrap count, which steps when the data code crosses between 63 and 0.

`pi_decode` turns a code c = 16q + w into the lines of one mixer cell per the Interpolator codes table of doc/blocks.md. The data I cell is at the data code, the data Q cell at data code + 16, and the edge cells likewise at the edge code.

### Capture select

rx_deser captures slicer k on f(90·((k + sel) mod 4)). The logic computes the slicer output's transition after f0 in codes (one code is 250/64 ps) as

  τ = data code + sel_phase + sel_clock_to_q (mod 64)

where `sel_phase` is the d0 clock's phase after f0 at data code 0 and `sel_clock_to_q` the slicer's clock-to-q, both registers. The rule sel = ⌊(τ + 40)/16⌋ mod 4 puts the capture 24 to 40 codes (94 to 156 ps) after the transition. The chosen sel is then held until the capture leaves 32 ± `sel_guard` codes (default 16, so 62.5 to 187.5 ps). Training sets sel by the rule at the nominal offset before the scan, freezes it through the scan, and sets it by the rule again at the trained offset before the alignment search.

### What a sel change and a code wrap do to the data

There is no elastic buffer in this version, because rx_deser has no spare slot. A code wrap alone (63 to 0 or back) is a 3.9 ps step of the clock and leaves sel and the data alone. What moves the data in the fixed domain is a change of sel, one for each 16 codes of drift, so four for a full turn of 64 codes:

- sel up one (later data): one bit is captured twice.
- sel down one (earlier data): one bit is never captured.

After training, `rx_gearbox` follows each step: `alignment` moves up or down by one, 2 words after the change (register 0x09 bits 10:8). A step up costs nothing only when the repeated bit falls on the boundary of the word where the alignment moves. Where it falls depends on the data phase at the step and on when rx_deser's captures take the new sel, so no fixed delay suits every step. In the loop test a delay of 2 words gave no wrong word over four steps up, and 1 or 3 gave one a step. When the testbench's rx_deser took the new sel 40 ps or 150 ps after the ck1 edge, one to four of the four steps up left a wrong word at every delay of 1 to 3 words (a sweep run by hand, with a trial step inside the word that did not help either and was taken out again). A step down has no cure: the lost bit is gone, and the word that should hold it is wrong (one bit in the loop test). The words after either step come back at the same latency. A full turn of the code therefore costs up to four wrong words, which is review S1's case, open until the elastic stage is built. With no frequency offset between the dies, the code only moves with slow drift, and a sel step needs 16 codes (62.5 ps) of it beyond the guard.

Note that sel is a static select in rx_deser. Changing it while the capture flops run may also give one marginal capture on the changed stream. The transistor rx_deser has not been run through a sel change.

### Slicer offset calibration

`offset_cal` trims all eight slicers at once with `amp_cal` high. For trim bits 4 down to 0 it sets the bit, waits 6 words (10 for the first bit, while the amplifier's input switch settles), and counts 64 decisions of each slicer (16 words, four decisions a word). A slicer with 32 or more ones of 64 is at or above its threshold, so the bit is cleared, as the offset bench's search does. A last pass of 64 decisions at the final trim finds the failures: a slicer fails only if its trim ended at 0 with all 64 decisions high, or at 31 with all 64 low.

In the raw word, data bit j came from data slicer (j + 1 - sel) mod 4 and edge bit j from edge slicer (j + 1 - sel) mod 4, from rx_deser's stream order.

### Training

Training starts when reset is released, or on control bit 0 (which the model uses after writing the select registers). Every state has a time-out in words, and a state that runs out stops training with its error code.

| State | Code | What it does | Ends when | Time-out (words) | Error code |
|---|---|---|---|---|---|
| start | 1 | clears the pipeline and counters | 4 words | 16 | 1 |
| bias | 2 | waits for bias, the same count as at wake | `bias_wait` words | `bias_wait` + 16 | 2 |
| offset | 3 | offset calibration | 6 passes, 136 words | 256 | 3, or 4 for a failed slicer |
| acquire | 4 | CDR at acquisition gain; without a reversal in 128 words, once more at the data offset half a UI away | 8 reversals of the proportional step | 128, twice | 5 |
| scan | 5 | 64 words of tracking gain, then the edge code held and the data offset stepped 0..15 at 32 words a step | 16 steps | 1024 | 6 |
| pair | 9 | data offset to the centre of the scan's run on the circle, then a search for the crossing: up to four edge positions 4 codes apart with the data code kept, each probed 4 codes late and 4 early | a pairing whose votes turn late, then early, or the fourth position; 80 to 320 words | fixed count | 7 with no error-free offset |
| align | 6 | pattern request high, search for the alignment word in 8..23 | 4 words matching at one alignment | `round_trip` + `align_timeout` | 8 |
| track | 7 | tracking gain, PRBS check | | | |
| error | 8 | codes held, CDR held | restart | | |

The scan first runs the CDR at tracking gain for 64 words with the data offset still at its setting. Holding the code straight after acquisition would keep the acquisition dither, which is several codes because the loop has about five words of latency at one code a word. Each scan step then spends 7 words settling, 2 seeding the checker and 23 counting.

The offsets lie on a circle of 16: offset 16 is offset 0 one bit later, so the scan steps 0..15 only. The data offset becomes the centre of the longest run of error-free offsets on that circle, rounded down. A run that reaches offset 15 joins the run from offset 0, and the centre of a joined run wraps: offsets 13..15 and 0..1 give 15, 15 and 0..5 give 2. A joined run replaces a straight one only when it is longer, so of equal runs the first straight one wins, and a circle that is clean all round gives 8. The runs are kept step by step during the scan, so no long comparison chain is left for one word (review C1).

Once the offset is far from 8, an edge sample need no longer fall between the two data samples that the phase detector pairs it with (review D3). With the data clocks 5/8 UI late, for example, the eye's centre lies at offset 14 and both data samples of a pair follow the edge sample. The held edge code may also sit off the crossing: with the data samples near the next edge samples, the detector has false balance points, one with the edge samples on the eye's centre.

The pair state therefore searches for the crossing with the data code kept where the scan put it. `cdr` gives the votes of all three pairings each word. At each edge position (the held code, then 4, 8 and 12 codes later, the offset 4 codes lower at each step), the state steps the edge code 4 codes late through `cdr`'s probe input, sums each pairing's votes over 32 words after 8 of settling, then 4 codes early and sums again. The first pairing whose votes are late, then early, each by a majority of more than 64 votes (of about 250 in 32 words, four standard deviations of random votes), has a crossing between the two probes with its two data samples on either side of it. That position is kept (`cdr`'s keep input adds it to the phase), with that pairing:

| Pairing | Each edge sample n between data samples |
|---|---|
| 0 | n-1 and n |
| 1 | n-2 and n-1: the data samples sit a bit late |
| 2 | n and n+1: the data samples sit a bit early |

If no position shows a crossing, the offset returns to the scan's centre with pairing 1 at an offset of 8 or more and 2 below. The pairing is a register field kept with the codes (bits 9:8 of register 0x04); the data offset override takes its pairing from the same register. Tracking then pulls the edge onto the crossing. Acquisition also stalls when the data samples fall within two codes after the next edge samples, because every vote then carries the code along and no reversal comes; after 128 words it is tried once more with the data offset half a UI away.

An override bit in the control register takes the code, trims, sel or alignment from its register and skips the state that would train it.

### Idle and half rate

Neither is built in this version. The `idle` inputs are synchronised and shown in the status registers only, `tail_enable` is always high, and `divider_reset` is the `reset` input itself. Mode bit 0 drives the `half_rate` outputs and mode bit 1 is stored, but the CDR gains, the training and the TX clock handshake do not yet change with either.

## Review fixes

| Finding | Where it sits |
|---|---|
| R2: the same divider release at every start | `clock_run` is a ck1 register, so the TX starts the forwarded clock on a word boundary |
| P1: the same fill at every start | `data_phase` keeps the data code and its wrap count (register 0x05). No elastic buffer exists yet, so nothing is restored from them |
| R5, S6: trim range and the failure rule | `offset_cal`: a slicer fails only at trim 0 with 64 of 64 decisions high, or at 31 with 64 of 64 low |
| R6: integral 1/4096 and votes before the gearbox | `cdr` votes on the raw word and keeps 4 bits below the fraction for the integral |
| R7: the scan moves the CDR's data samples | `training` holds the edge code from the end of the 64 settling words through the scan and the alignment, at tracking gain before and after |
| C1: an eye across offset 0/16 centred on one side | `training` takes the longest run on the circle of 16 offsets, joined across 15/0 |
| D3: the pairing of edge and data samples after a circular scan | `training`'s pair state searches four edge positions with the data code kept and takes the position and pairing whose votes turn late, then early |
| R11: alignment over 0..31, trained into 8..23 | `rx_gearbox` window of 48 bits, `align_search` looks only at 8..23, `word_alignment` follows sel steps |
| S1: a backward wrap loses bits | open. The gearbox follows each sel step, so the latency holds, but a step down loses a bit and a step up can leave one wrong word (see above) |
| S2: the integral moves the phase without votes | `cdr` adds the integral only in a word that holds a vote |
| S4: the pattern request and its round trip | `pattern_request` out of rx_logic, a synchroniser in tx_logic, and the alignment time-out counted from the end of `round_trip` (register 0x0C) |
| P4: the start fill of the buffer | open with S1 |

## Failures met

- With the data clocks 5/8 and 6/8 UI late against the edge clocks (the logic bench's skew sweep at tt), acquisition at offset 8 put each data sample within two codes after the next edge sample, every vote said early, and the code ran on without a reversal until error 5. Acquisition now tries the offset half a UI away once before it stops.
- At ss with the data clocks 4/8 and 5/8 UI late, the CDR locked with its edge samples on the eye's centre and one data sample on top of them. The scan still centred the data code, but a one-sided probe read the false lock as a pairing a bit off, and tracking walked off the eye (195 and 146 of 256 words wrong). A probe each way with a move of half a UI on a false lock mended those, but missed locks a few codes off the centre (data clocks 5/8 and 8/8 UI early at ss: 247 and 255 wrong words). The pair state now searches four edge positions with the data code kept and all three pairings voted at once (doc/notes/scan-circle.md).

- The first loop runs centred the scan two codes late (error-free offsets 2..11 against 4..12). The edge code was held straight after acquisition, where the CDR dithers by several codes because the loop has about five words of latency at one code a word. The scan now starts with 64 words at tracking gain, and the same run gives 3..12.
- Register writes in the first two ck1 edges after reset falls are lost, because the register file is still in reset. The loop test lost its select registers that way and trained sel from the wrong phase. Writes must wait for the third edge.
- The loop test's first view of rx_deser applied a new sel to captures made before the change, and showed one wrong word at every step up. Each capture now takes the sel of its own instant, as in rx_deser.
- A word comparison on PRBS7 cannot see a one-bit rotation: the stream one bit off equals the same stream eight words later (127 bits are 8 words less one bit). A wrong alignment passed the loop test until the TX was switched to random user words for the comparison.

## Ports of tx_logic

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| ck1 | in | 1 | | TX word clock, 1 GHz |
| ck2 | in | 1 | | TX 2 GHz, rises with ck1 |
| reset | in | 1 | asynchronous | reset, active high |
| serial_data | out | 8 | ck2 | bit k leaves in slot k, to the four tx_ser2 cells |
| word_sent | out | 16 | ck1 | the word whose bits leave on the next two ck2 cycles |
| user_word | in | 16 | ck1 | sent instead of PRBS7 when control bit 2 is set |
| pattern_request | in | 1 | asynchronous | alignment word requested, from the controller |
| zp, zn | out | 4 each | ck1 | driver pull-up and pull-down codes, reset 8 |
| zcal_zp, zcal_zn | out | 4 each | ck1 | replica codes, reset 8 |
| zcal_leg | out | 1 | ck1 | replica leg, 0 pull-up, 1 pull-down |
| zcal_ck | out | 1 | ck1 | clock of the replica's slicer, three words high for each decision |
| zcal_dec | in | 1 | asynchronous | replica decision, synchronised |
| clock_run | out | 1 | ck1 | forwarded clock on |
| idle | in | 1 | asynchronous | idle request (reserved, not built) |
| clock_parked | out | 1 | ck1 | forwarded clock parked |
| half_rate | out | 1 | ck1 | mode bit 0 |
| register_write | in | 1 | ck1 | write strobe |
| register_address | in | 6 | ck1 | register address |
| register_write_data | in | 16 | ck1 | write data |
| register_read_data | out | 16 | ck1 | the register at the address of the previous cycle |

## Ports of rx_logic

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| ck1 | in | 1 | | rx_deser ck1, 1 GHz |
| ck2 | in | 1 | | rx_deser ck2, 2 GHz, rises with ck1 |
| reset | in | 1 | asynchronous | reset, active high |
| deser_q | in | 16 | ck2 | rx_deser q0..q15 (bit j is qj) |
| deser_sel | out | 2 | ck1 | rx_deser sel1 sel0 |
| divider_reset | out | 1 | asynchronous | div2 and rx_deser rst: `reset` itself until idle is built |
| data_i_si, data_i_sq, data_i_t | out | 1, 1, 16 | ck1 | data I mixer at the data code (t bit k is tk) |
| data_q_si, data_q_sq, data_q_t | out | 1, 1, 16 | ck1 | data Q mixer at the data code + 16 |
| edge_i_si, edge_i_sq, edge_i_t | out | 1, 1, 16 | ck1 | edge I mixer at the edge code |
| edge_q_si, edge_q_sq, edge_q_t | out | 1, 1, 16 | ck1 | edge Q mixer at the edge code + 16 |
| data_code, edge_code | out | 6 each | ck1 | the codes the mixer lines carry |
| trim0 .. trim3 | out | 5 each | ck1 | data slicers 0..3, 16 is zero |
| trim4 .. trim7 | out | 5 each | ck1 | edge slicers 0..3 |
| amp_cal | out | 1 | ck1 | rx_amp cal, high during offset calibration |
| tail_enable | out | 1 | ck1 | en of rx_amp, rx_clkrx, div2, pi and c2c, high from reset |
| idle | in | 1 | asynchronous | idle request (reserved, not built) |
| half_rate | out | 1 | ck1 | mode bit 0, to div2 half |
| pattern_request | out | 1 | ck1 | alignment word requested, to the controller |
| word_received | out | 16 | ck1 | aligned received word |
| word_valid | out | 1 | ck1 | training done and the checker seeded |
| training_done | out | 1 | ck1 | training reached track |
| training_error | out | 1 | ck1 | training stopped with an error code |
| register_write, register_address, register_write_data, register_read_data | | 1, 6, 16, 16 | ck1 | as in tx_logic |

## Registers

Both register ports are synchronous on ck1. A write takes effect on the clock edge with `register_write` high, and `register_read_data` shows the register addressed in the previous cycle. Unlisted addresses and bits read 0. Where a register holds an override value, a write sets that value and a read returns the live one.

### tx_logic

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | status | R | 0 zcal done, 1 zcal busy, 2 a code ended at 0 or 15, 3 pattern request (synchronised), 4 sending the alignment word, 5 clock run, 6 clock parked, 7 idle request seen | |
| 0x01 | control | RW | 0 restart zcal (clears itself), 1 impedance override, 2 send user_word, 3 invert zcal_dec, 4 keep the forwarded clock parked | 0 |
| 0x02 | mode | RW | 0 half rate, 1 idle enable (both reserved) | 0 |
| 0x03 | impedance | RW | 3:0 zp, 7:4 zn | 0x88 |
| 0x04 | zcal settle | RW | 15:0 words before each decision | 16 |
| 0x05 | clock start | RW | 15:0 words from zcal done to clock run | 16 |

### rx_logic

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | status | R | 3:0 state, 7:4 error code, 8 done, 9 error, 10 aligned, 11 tracking gain, 12 word slip seen, 13 pattern request, 14 idle request seen | |
| 0x01 | control | RW | 0 restart training (clears itself), 1 hold CDR, 2 edge code override, 3 data offset override, 4 trim override, 5 sel override, 6 alignment override, 7 restart PRBS check (clears itself) | 0 |
| 0x02 | mode | RW | 0 half rate, 1 idle enable (both reserved) | 0 |
| 0x03 | edge code | RW | 5:0 code, 15:8 fraction (read) | 0 |
| 0x04 | data offset | RW | 4:0 offset, 9:8 pairing (0 edge n between data n-1 and n, 1 between n-2 and n-1, 2 between n and n+1) | 8 |
| 0x05 | data phase | R | 5:0 data code, 15:8 wrap count (two's complement) | |
| 0x06 | sel | RW | 1:0 sel | 0 |
| 0x07 | sel phase | RW | 5:0 d0 clock after f0 at data code 0, codes | 0 |
| 0x08 | sel clock to q | RW | 5:0 slicer clock-to-q, codes | 8 |
| 0x09 | sel guard | RW | 5:0 codes | 16 |
| 0x0A | alignment | RW | 4:0 | 16 |
| 0x0B | bias wait | RW | 15:0 words | 64 |
| 0x0C | round trip | RW | 15:0 words | 32 |
| 0x0D | alignment time-out | RW | 15:0 words after the round trip | 128 |
| 0x0E | calibration failures | R | 7:0, bit k for the slicer of trim k | |
| 0x0F | integral | R | 15:0 two's complement, 1/4096 code a unit | |
| 0x10 .. 0x17 | trim0 .. trim7 | RW | 4:0 | 16 |
| 0x18, 0x19 | PRBS errors | R | low and high halves, saturating | |
| 0x1A, 0x1B | PRBS bits compared | R | low and high halves, saturating | |
| 0x1C | scan | R | 4:0 first error-free offset, 12:8 last, 15 found | |
| 0x1D | vote balance | R | 15:0 early minus late votes since training reached track, two's complement, saturating | |
| 0x1E | scan map | R | bit k for offset k error-free | |

## Verification

| Command | What it checks |
|---|---|
| `make logic-lint` | `verilator --lint-only -Wall` on tx_logic, rx_logic and acaphi_logic |
| `make logic-synth` | yosys reads the sources through slang and synthesises acaphi_logic to generic cells, failing on a latch |
| `make logic-reset` | Icarus run of acaphi_logic through reset with every input driven, printing `reset_unknowns` (output bits that are x or z eight words after reset falls) |
| `tests/cases/logic/run` | the unit tests below in Icarus, one `pass:` or `fail:` line a case and `miss:` for a listed miss (82 cases pass, 1 listed miss, about 10 CPU-s) |

The unit tests have known answers. prbs_gen is compared with a serial x^7 + x^6 + 1 register and with the first two words typed in (0x3040, 0x4F14). pi_decode is compared with the Interpolator codes table for all 64 codes, and each step between codes must turn the output phasor forward. The loop test (`test_training_loop`) closes tx_logic and rx_logic over an ideal behavioural link in the testbench: a pad delay with ±12 ps of uniform sampling jitter, eight slicers with fixed offsets, the capture of rx_deser as its notes describe it, and a controller that delays the pattern request by 12 words each way. It is a check of the sequencing, not a link model. We also checked that the cases fail on 13 deliberate changes to copies of the RTL (the PRBS taps, a sign in pi_decode, swapped halves in each gearbox, the CDR's vote sign, the integral gate, the trim search's sense and its tie at 32, the failure rule, the select rule, the zcal sense, the scan centre and the alignment position). Each change failed at least one case.

| Case | Result | Run |
|---|---|---|
| lint, three tops | clean | `make logic-lint` |
| synthesis of acaphi_logic | 7199 generic cells, no latch (5766 before the circular scan and the pair state; the votes of three pairings and their six sums take most of the rise) | `make logic-synth` |
| reset_unknowns | 0 of 346 output bits (also 0 while reset is held) | `make logic-reset` |
| prbs_gen, prbs_check | serial reference over 254 words, first words, period 127, errors counted once each, a slipped stream fails | `test_prbs` |
| pi_decode | 64 of 64 codes, signs flip only at zero weight, every step forward | `test_pi_decode` |
| gearboxes | TX bit order; RX raw words; all 32 alignments at one lag | `test_gearboxes` |
| cdr | both gains to the exact phase, 3000 words without votes leave phase and integral alone, balanced word, hold, reversals, wrap; the three pairings on three edge patterns, selected and all three at once (each pattern tells two pairings apart by the sign of 8 votes); the probe added and kept | `test_cdr` |
| capture select | rule for 64 codes (capture 24..40 codes after the transition), hysteresis over two turns each way, freeze | `test_capture_select` |
| offset_cal | quiet (137 words) and 2 mV rms noisy slicers all pass within a step; two slicers 60 mV out fail; slicers that end at trim 0 and 30 with two-sided decisions pass; a slicer at exactly 32 of 64 clears every bit and passes at trim 0 | `test_offset_cal` |
| zcal | all 16 pull-up and pull-down targets in 8 decisions, rail flag, inverted decision | `test_zcal` |
| tx_logic | driver codes held at 8 until calibration ends, clock after it; PRBS7 words from reset; alignment word on request and PRBS back in step | `test_tx_logic` |
| scan centre | longest run centred, first of equal runs, all 16 clean gives 8, runs at the top and bottom, runs across 15/0 centred at 15, 0 and 2, a joined run equal to a straight one (straight kept) and longer (joined taken), no clean offset gives error 7 | `test_training_scan` |
| pairing search | a pairing voting late, then early is taken whatever the others vote (1 and 2 against constant votes of the others); crossings 3, 5, 10 and 14 codes later found at positions 0, 4, 8 and 12 with the edge moved there once and the data code kept within 4 codes throughout; none in a UI gives the centre with pairing 1 at offset 12 and 2 at offset 2; 96 votes each way are a majority, 64 are not | `test_training_scan` |
| acquisition retry | reversals at once: 9 words at offset 8; reversals only half a UI away: 138 words, then offset 0; none: error 5 after 258 words | `test_training_acquire` |
| rx registers | defaults, write and read back, the restart bit reading 0, unlisted addresses 0 (0x1F among them), overrides reaching the code, trim and sel lines, the pairing field read back with the offset | `test_rx_regs` |
| loop training | trained in 940 words, data offset 7 (scan error-free 3..12, eye centre 8 in this link), trims within a step, 0 errors in 4816 bits, random user words equal at a latency of 7 TX words | `test_training_loop` |
| loop drift 300 ps later | 4 sel steps up followed, no word wrong in this run (not general, see the sel change section) | `test_training_loop` |
| loop drift 300 ps earlier | 4 sel steps down followed at the same latency, 2 words wrong (listed miss, review S1) | `test_training_loop` |
| loop failures | an 80 mV slicer stops training with error 4; an unanswered request stops it with error 8 | `test_training_loop` |

Not run here: the OpenROAD flow, the Verilator bench around the link model, and any case on the corner tables. The select and alignment-step delays (registers 0x07 to 0x09) are checked only against the testbench's idea of rx_deser.
