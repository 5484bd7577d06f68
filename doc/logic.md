# Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file. `tx_logic` runs on the TX word clock ck1 (1 GHz) and ck2 (2 GHz), `rx_logic` on the RX fixed clocks ck1 and ck2 from rx_deser, never on an interpolated clock. `acaphi_logic` holds both for the OpenROAD flow. In both tops ck1 rises with every second rising edge of ck2, and the two must be evaluated as one edge where they coincide (the gearboxes move words between the domains on that edge). `reset` is asynchronous and active high, and each domain releases it through its own two-flop synchroniser, so the registers take writes from the third ck1 edge after reset falls.

Bit order is serial order everywhere: bit 0 of a word is the earliest bit on the line.

## Transmit

The word register on ck1 carries PRBS7 (x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7], seeded with ones), the alignment word while the synchronised pattern request is high, or `user_word` when control bit 2 is set. The switch happens on a word boundary. The PRBS generator keeps running underneath, so the stream picks up where it would have been.

`tx_gearbox` puts bits 0..7 of a word on `serial_data` at the ck2 rise that coincides with the ck1 rise loading the word, taken straight from the word ahead of the register, and bits 8..15 at the next ck2 rise from its own copy. tx_ser2 samples `serial_data` just before each ck2 rise, so a word's low half is sampled one ck2 cycle after the word is registered and its high half a cycle later. `serial_data[k]` leaves in slot k, so tx_ser2 cell k takes `d_even = serial_data[k]` and `d_odd = serial_data[k + 4]`.

`zcal` runs after reset, before the forwarded clock starts. It first sets the pull-up replica code (leg 0) by successive approximation from bit 3 down, then the pull-down code (leg 1) against the calibrated pull-up. Each decision sets the trial code, waits the settle count (register 0x04), raises `zcal_ck` for three words and reads `zcal_dec` through a two-flop synchroniser at the end of them. tx_zcal drives `dec` high when the leg under test is stronger than its reference, and the logic then clears the trial bit. Control bit 3 inverts the decision. Eight decisions take 8 × (settle + 3) words, 152 at the default settle of 16. The driver codes `zp` and `zn` stay at their reset code 8 until both legs are done, then take the result. `clock_run` rises on a word boundary a set count of words after calibration, and `clock_parked` is its complement.

## Receive

### Words and votes

The 2 GHz samples of rx_deser are registered on ck2, and each ck1 edge takes the last two as one raw word of 16 data and 16 edge bits. Edge bit n lies between data bits n-1 and n, with data bit -1 from the previous word.

- The CDR votes on the raw word, before the gearbox. Where data bits n-1 and n differ, an edge bit equal to bit n-1 votes early (the code must rise) and one equal to bit n votes late.
- `rx_gearbox` keeps the last three raw words as a 48-bit window, with the next raw word's samples above it, and outputs the 16 bits from `alignment` (0..47). Training puts `alignment` into 24..39, and a write start corrects it by 4 bits an entry (see below).

### CDR and codes

The phase accumulator has 6 code bits and 8 fraction bits, with 4 more bits below them that keep the integral's remainder. In each word the proportional path moves the phase by one gain step toward the net vote (1 code in acquisition, 1/8 code in tracking). The integral counts votes at 1/4096 code each and is added to the phase only in a word that holds a vote, so long runs without transitions leave the phase alone. Hold freezes both paths. The edge code is the accumulator's code, and the data code is the edge code plus the data offset (nominally 8), modulo 64.

The data phase is kept unwrapped as the data code and a wrap count, which steps when the data code crosses between 63 and 0.

`pi_decode` turns a code c = 16q + w into the lines of one mixer cell per the Interpolator codes table of doc/blocks.md. The data I cell is at the data code, the data Q cell at data code + 16, and the edge cells likewise at the edge code.

### Write start of rx_deser's elastic stage

rx_deser retimes the slicers onto the data clock dclk, writes one 4-bit entry a cycle into a three-entry buffer on dclk and reads it on the fixed clocks (doc/notes/rx_deser-elastic.md). The logic only starts the buffer: it drives `deser_wstart` and the write launch phase `deser_wphase`. A code wrap or any drift after a start changes only the buffer's fill, so no bit is lost or repeated in the fixed domain, and nothing after the buffer follows drift.

`data_phase` applies the note's start rule. With θ = (data code + `dclk_phase`) mod 64, where `dclk_phase` (register 0x07) is dclk after f0 at data code 0 less the tap delay, in codes,

  P = ((θ − 16) mod 64) div 16

so dclk samples the tap 16 to 31 codes after it rises. The rule is taken at a start and held until the next one. A start drops `wstart` for two ck1 words, which stops and empties both buffer sides, and raises it again on a ck2 edge (`wstart` is a ck2 flop). `deser_wphase` takes the new phase in the word after wstart fell, so it is static around both of wstart's edges.

Training starts the write side twice: at the end of the start state, before the slicer decisions are used (offset calibration, acquisition), and in the align state 3 words after the trained offset is set, so the fill is centred at the final data code before the alignment search. A restart runs both again.

**Entries a start moves.** `data_phase` keeps the unwrapped data phase (data code and wrap count) and, of the last start, the fill in codes and its entry count. With u = 64 × wraps + data code + `dclk_phase` − 16, a start at u puts the fill at 144 − (u mod 64) codes from a write to its f180 read, before the cell's own delays, so the output moves one entry (4 bits) later each time u passes a multiple of 64. The entry count of a start is u div 64, and a start moves the output by its entry count less the last start's. `word_alignment` adds 4 bits of alignment for every entry later and takes 4 off for every entry earlier, so the words come back at the trained latency. The correction applies only to an alignment that training has loaded (or the override), and is kept across restarts; a correction that would leave 0..47 sets the slip flag (status bit 12) and drops the kept alignment. A training that stops with an error drops it too.

**Alignment window.** Since nothing after the buffer follows drift, the alignment search looks at 24..39 (review C2, D4). `rx_gearbox` reads alignments 32..47 from the ck2 samples that `raw_data` takes on the same ck1 edge, a word clock earlier than the same bits at 16..31, so a match that 16..31 would take at 16..23 leaves a word clock earlier at 32..39. Over the 8 divider releases the model benches of 6c35fce give 4.70 to 5.45 word clocks at tt, 4.73 to 5.48 at ss and 4.68 to 5.67 at ff, against the specification's 6 (model on transistor tables, doc/notes/latency-release.md). From a trained 24..39, at least 8 bits of correction fit above (2 entries, about 500 ps of net later drift over successive starts) and 24 below (between two starts the buffer itself takes about 300 ps, see doc/notes/rx_deser-elastic-logic.md).

**Restart from the kept phase.** The restart keeps the CDR's phase and the kept alignment. The alignment search still runs; when it finds the word at the kept, corrected alignment or 16 bits from it, training loads the kept alignment, so the latency is that of the first training. Any other position is loaded as found.

### Slicer offset calibration

`offset_cal` trims all eight slicers at once with `amp_cal` high. For trim bits 4 down to 0 it sets the bit, waits 6 words (10 for the first bit, while the amplifier's input switch settles), and counts 64 decisions of each slicer (16 words, four decisions a word). A slicer with 32 or more ones of 64 is at or above its threshold, so the bit is cleared, as the offset bench's search does. A last pass of 64 decisions at the final trim finds the failures: a slicer fails only if its trim ended at 0 with all 64 decisions high, or at 31 with all 64 low.

In the raw word, data bit j came from data slicer (j − 1) mod 4 and edge bit j from edge slicer (j − 1) mod 4, because rx_deser writes slicers 3, 0, 1, 2 of a cycle as one entry. `offset_cal` keeps its select input, tied to 2, which is that order.

### Training

Training starts when reset is released, or on control bit 0 (which the model uses after writing the dclk phase register). Every state has a time-out in words, and a state that runs out stops training with its error code.

| State | Code | What it does | Ends when | Time-out (words) | Error code |
|---|---|---|---|---|---|
| start | 1 | clears the pipeline and counters, then starts rx_deser's write side | 4 words | 16 | 1 |
| bias | 2 | waits for bias, the same count as at wake | `bias_wait` words | `bias_wait` + 16 | 2 |
| offset | 3 | offset calibration | 6 passes, 136 words | 256 | 3, or 4 for a failed slicer |
| acquire | 4 | CDR at acquisition gain; without a reversal in 128 words, once more at the data offset half a UI away | 8 reversals of the proportional step | 128, twice | 5 |
| scan | 5 | 64 words of tracking gain, then the edge code held and the data offset stepped 0..15 at 32 words a step | 16 steps | 1024 | 6 |
| centre | 10 | sums the code steps over the scan's best run, then walks it to the offset nearest half of that time | 2 to 32 words | fixed count | |
| pair | 9 | data offset to the centre, then a search for the crossing: up to four edge positions 4 codes apart with the data code kept, each probed 4 codes late and 4 early | a pairing whose votes turn late, then early, or the fourth position; 80 to 320 words | fixed count | 7 with no error-free offset |
| align | 6 | write start at word 3, pattern request high, search for the alignment word in 24..39 from word 8 | 4 words matching at one alignment | `round_trip` + `align_timeout` | 8 |
| track | 7 | tracking gain, PRBS check | | | |
| error | 8 | codes held, CDR held | restart | | |

The scan first runs the CDR at tracking gain for 64 words with the data offset still at its setting. Holding the code straight after acquisition would keep the acquisition dither, which is several codes because the loop has about five words of latency at one code a word. Each scan step then spends 7 words settling, 2 seeding the checker and 23 counting.

The offsets lie on a circle of 16: offset 16 is offset 0 one bit later, so the scan steps 0..15 only. The data offset becomes the middle in time of the longest run of error-free offsets on that circle. The interpolator's codes are uneven (3.0 to 5.8 ps at tt), so the middle offset of a run can lie two codes from the middle of its time. The centre state therefore adds the code step registers (0x20 + w, the step from weight w to w + 1 in eighths of a code) over the run, starting at the held edge code's weight plus the run's first offset, and then walks the run again to the first offset whose time from the run's start is at least half the total less half its own step, which is the nearest offset, the earlier of two (doc/notes/scan-circle.md, Third attempt). With the reset steps (all 8) this is the middle offset, rounded down. A run that reaches offset 15 joins the run from offset 0, and the centre of a joined run wraps: with equal steps offsets 13..15 and 0..1 give 15, 15 and 0..5 give 2. A joined run replaces a straight one only when it is longer, so of equal runs the first straight one wins, and a circle that is clean all round gives 8. The runs are kept step by step during the scan, so no long comparison chain is left for one word (review C1).

Once the offset is far from 8, an edge sample need no longer fall between the two data samples that the phase detector pairs it with (review D3). With the data clocks 5/8 UI late, for example, the eye's centre lies at offset 14 and both data samples of a pair follow the edge sample. The held edge code may also sit off the crossing: with the data samples near the next edge samples, the detector has false balance points, one with the edge samples on the eye's centre.

The pair state therefore searches for the crossing with the data code kept where the scan put it. `cdr` gives the votes of all three pairings each word. At each edge position (the held code, then 4, 8 and 12 codes later, the offset 4 codes lower at each step), the state steps the edge code 4 codes late through `cdr`'s probe input, sums each pairing's votes over 32 words after 8 of settling, then 4 codes early and sums again. The first pairing whose votes are late, then early, each by a majority of more than 64 votes (of about 250 in 32 words, four standard deviations of random votes), has a crossing between the two probes with its two data samples on either side of it. That position is kept (`cdr`'s keep input adds it to the phase), with that pairing:

| Pairing | Each edge sample n between data samples |
|---|---|
| 0 | n-1 and n |
| 1 | n-2 and n-1: the data samples sit a bit late |
| 2 | n and n+1: the data samples sit a bit early |

If no position shows a crossing, the offset returns to the scan's centre with pairing 1 at an offset of 8 or more and 2 below. The pairing is a register field kept with the codes (bits 9:8 of register 0x04); the data offset override takes its pairing from the same register. Tracking then pulls the edge onto the crossing. Acquisition also stalls when the data samples fall within two codes after the next edge samples, because every vote then carries the code along and no reversal comes; after 128 words it is tried once more with the data offset half a UI away.

An override bit in the control register takes the code, trims or alignment from its register and skips the state that would train it. With the alignment override, training leaves the align state at word 8, after its write start.

### Idle and half rate

Neither is built in this version. The `idle` inputs are synchronised and shown in the status registers only, `tail_enable` is always high, and `divider_reset` is the `reset` input itself. Mode bit 0 drives the `half_rate` outputs and mode bit 1 is stored, but the CDR gains, the training and the TX clock handshake do not yet change with either.

## Review fixes

| Finding | Where it sits |
|---|---|
| R2: the same divider release at every start | `clock_run` is a ck1 register, so the TX starts the forwarded clock on a word boundary |
| P1: the same fill at every start | every start re-centres rx_deser's fill by the start rule; `data_phase` keeps the unwrapped phase and the last start's entry count, and `word_alignment` corrects 4 bits an entry, so words come back at the trained latency (`lock_restart`) |
| R5, S6: trim range and the failure rule | `offset_cal`: a slicer fails only at trim 0 with 64 of 64 decisions high, or at 31 with 64 of 64 low |
| R6: integral 1/4096 and votes before the gearbox | `cdr` votes on the raw word and keeps 4 bits below the fraction for the integral |
| R7: the scan moves the CDR's data samples | `training` holds the edge code from the end of the 64 settling words through the scan and the alignment, at tracking gain before and after |
| C1: an eye across offset 0/16 centred on one side | `training` takes the longest run on the circle of 16 offsets, joined across 15/0, and its middle in time by the code step registers |
| D3: the pairing of edge and data samples after a circular scan | `training`'s pair state searches four edge positions with the data code kept and takes the position and pairing whose votes turn late, then early |
| R11: alignment over 0..31, trained into 8..23 | now 0..47 trained into 24..39 (C2, D4); a wrap no longer moves the words, only a start does, by whole entries |
| S1, C2: a wrap loses or repeats bits | rx_deser's elastic stage; the logic starts its write side by the start rule and sel is gone (`wrap_earlier`, `wrap_later` pass) |
| S2: the integral moves the phase without votes | `cdr` adds the integral only in a word that holds a vote |
| S4: the pattern request and its round trip | `pattern_request` out of rx_logic, a synchroniser in tx_logic, and the alignment time-out counted from the end of `round_trip` (register 0x0C) |
| P4: the start fill of the buffer | the start rule puts the fill at 80 to 112 codes before the cell's delays; the drift room after a start is that less the read window (see doc/notes/rx_deser-elastic-logic.md) |

## Failures met

- With the data clocks 5/8 and 6/8 UI late against the edge clocks (the logic bench's skew sweep at tt), acquisition at offset 8 put each data sample within two codes after the next edge sample, every vote said early, and the code ran on without a reversal until error 5. Acquisition now tries the offset half a UI away once before it stops.
- At ss with the data clocks 4/8 and 5/8 UI late, the CDR locked with its edge samples on the eye's centre and one data sample on top of them. The scan still centred the data code, but a one-sided probe read the false lock as a pairing a bit off, and tracking walked off the eye (195 and 146 of 256 words wrong). A probe each way with a move of half a UI on a false lock mended those, but missed locks a few codes off the centre (data clocks 5/8 and 8/8 UI early at ss: 247 and 255 wrong words). The pair state now searches four edge positions with the data code kept and all three pairings voted at once (doc/notes/scan-circle.md).

- The first loop runs centred the scan two codes late (error-free offsets 2..11 against 4..12). The edge code was held straight after acquisition, where the CDR dithers by several codes because the loop has about five words of latency at one code a word. The scan now starts with 64 words at tracking gain, and the same run gives 3..12.
- Register writes in the first two ck1 edges after reset falls are lost, because the register file is still in reset. The loop test lost its select registers that way and trained sel from the wrong phase. Writes must wait for the third edge.
- The loop test's first view of rx_deser applied a new sel to captures made before the change, and showed one wrong word at every step up. Each capture now takes the sel of its own instant, as in rx_deser.
- The loop test's first ideal elastic stage stepped its fixed clocks with `#62.5` under a 1 ps timescale. Each step rounded to 63 ps, so the fixed clocks crept 2 ps a cycle against ck2 and the dclk writes, the fill ran out within a few hundred words, and training stopped with error 7. Every wait now goes to an absolute time (doc/notes/logic-loop-fixed-clock-creep.md).
- A word comparison on PRBS7 cannot see a one-bit rotation: the stream one bit off equals the same stream eight words later (127 bits are 8 words less one bit). A wrong alignment passed the loop test until the TX was switched to random user words for the comparison.

## Ports of tx_logic

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| ck1 | in | 1 | | TX word clock, 1 GHz |
| ck2 | in | 1 | | TX 2 GHz, rises with ck1 |
| reset | in | 1 | asynchronous | reset, active high |
| serial_data | out | 8 | ck2 | bit k leaves in slot k, to the four tx_ser2 cells, which sample it before the next ck2 rise |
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
| deser_wstart | out | 1 | ck2 | rx_deser wstart, low holds both buffer sides |
| deser_wphase | out | 2 | ck1 | rx_deser wphase1 wphase0, static while wstart rises |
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
| 0x01 | control | RW | 0 restart training (clears itself), 1 hold CDR, 2 edge code override, 3 data offset override, 4 trim override, 6 alignment override, 7 restart PRBS check (clears itself); bit 5 reserved | 0 |
| 0x02 | mode | RW | 0 half rate, 1 idle enable (both reserved) | 0 |
| 0x03 | edge code | RW | 5:0 code, 15:8 fraction (read) | 0 |
| 0x04 | data offset | RW | 4:0 offset, 9:8 pairing (0 edge n between data n-1 and n, 1 between n-2 and n-1, 2 between n and n+1) | 8 |
| 0x05 | data phase | R | 5:0 data code, 15:8 wrap count (two's complement) | |
| 0x06 | write start | R | 7:0 fill of the last start, codes before the cell's delays (81..144), 9:8 wphase | |
| 0x07 | dclk phase | RW | 5:0 dclk after f0 at data code 0, less the tap delay, codes | 0 |
| 0x08 | start entry | R | 7:0 entry count of the last start, two's complement | |
| 0x0A | alignment | RW | 5:0, 0..47 (a larger write sets 47) | 24 |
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
| 0x20 .. 0x2F | code steps | RW | 4:0 time from weight w (the address less 0x20) to w + 1, eighths of a code | 8 |

## Verification

| Command | What it checks |
|---|---|
| `make logic-lint` | `verilator --lint-only -Wall` on tx_logic, rx_logic and acaphi_logic |
| `make logic-synth` | yosys reads the sources through slang and synthesises acaphi_logic to generic cells, failing on a latch |
| `make logic-reset` | Icarus run of acaphi_logic through reset with every input driven, printing `reset_unknowns` (output bits that are x or z eight words after reset falls) |
| `tests/cases/logic/run` | the unit tests below in Icarus, one `pass:` or `fail:` line a case and `miss:` for a listed miss (95 cases pass, no listed miss, about 7 CPU-s) |

The unit tests have known answers. prbs_gen is compared with a serial x^7 + x^6 + 1 register and with the first two words typed in (0x3040, 0x4F14). pi_decode is compared with the Interpolator codes table for all 64 codes, and each step between codes must turn the output phasor forward. The loop test (`test_training_loop`) closes tx_logic and rx_logic over an ideal behavioural link in the testbench: a pad delay with ±12 ps of uniform sampling jitter, eight slicers with fixed offsets, rx_deser's elastic stage as doc/notes/rx_deser-elastic.md gives it with no delays of its own and `read_start_cycles` 4, and a controller that delays the pattern request by 12 words each way. It is a check of the sequencing, not a link model. We also checked that the cases fail on 13 deliberate changes to copies of the RTL (the PRBS taps, a sign in pi_decode, swapped halves in each gearbox, the CDR's vote sign, the integral gate, the trim search's sense and its tie at 32, the failure rule, the select rule, the zcal sense, the scan centre and the alignment position). Each change failed at least one case. For the elastic stage's logic we made 8 more such changes (the 16 codes left out of the start rule, the correction's sign, 1 bit an entry in place of 4, the move taken from the wrong side, the search in 8..23, the kept alignment ignored, no start after the scan, the halves of the gearbox's top word swapped); each failed at least one unit case.

| Case | Result | Run |
|---|---|---|
| lint, three tops | clean | `make logic-lint` |
| synthesis of acaphi_logic | 8042 generic cells, no latch (7367 before the scan's centre in time and the 24..39 search) | `make logic-synth` |
| reset_unknowns | 0 of 347 output bits (also 0 while reset is held) | `make logic-reset` |
| prbs_gen, prbs_check | serial reference over 254 words, first words, period 127, errors counted once each, a slipped stream fails | `test_prbs` |
| pi_decode | 64 of 64 codes, signs flip only at zero weight, every step forward | `test_pi_decode` |
| gearboxes | TX bit order, and each word's low half on `serial_data` from the ck2 rise that registers it (serial offset 16; the gearbox that took it half a word later gave 24); RX raw words; all 48 alignments at one lag | `test_gearboxes` |
| cdr | both gains to the exact phase, 3000 words without votes leave phase and integral alone, balanced word, hold, reversals, wrap; the three pairings on three edge patterns, selected and all three at once (each pattern tells two pairings apart by the sign of 8 votes); the probe added and kept | `test_cdr` |
| write start | P and the fill at 8 typed points (code 0 at phase 0: P 3, fill 96; code 16: P 0, 144; code 32: P 1, 128; code 63: P 2, 97 ...); all 64 codes sample the tap 16..31 codes after it rises; 94 codes up with one wrap moves 1 entry and alignment 20 to 24, 130 codes down with two wraps back moves -2 and 24 to 16; a correction past 47 or below 0 sets slip and drops the kept alignment; a stopped training drops it | `test_write_start` |
| offset_cal | quiet (137 words) and 2 mV rms noisy slicers all pass within a step; two slicers 60 mV out fail; slicers that end at trim 0 and 30 with two-sided decisions pass; a slicer at exactly 32 of 64 clears every bit and passes at trim 0 | `test_offset_cal` |
| zcal | all 16 pull-up and pull-down targets in 8 decisions, rail flag, inverted decision | `test_zcal` |
| tx_logic | driver codes held at 8 until calibration ends, clock after it; PRBS7 words from reset; alignment word on request and PRBS back in step | `test_tx_logic` |
| training's starts and alignment | exactly two write starts a training, the first leaving the start state and the second in align at the trained offset; a kept alignment 16 bits from the match (36 and 4 against 20) is loaded, one that is not (37) or none gives the match; the word repeated from each of 16 shifts s is found at s + 32 for s below 8 and s + 16 above, in 24..39 | `test_training_align` |
| scan centre | longest run centred, first of equal runs, all 16 clean gives 8, runs at the top and bottom, runs across 15/0 centred at 15, 0 and 2, a joined run equal to a straight one (straight kept) and longer (joined taken), no clean offset gives error 7; with tt's steps by weight, offsets 3..14 centre at 10 from an edge at weight 8 and at 7 from weight 0 (middle offset 8), offsets 12..5 at 1 and 15 (middle 0), one clean offset at itself and a clean circle at 8 | `test_training_scan` |
| pairing search | a pairing voting late, then early is taken whatever the others vote (1 and 2 against constant votes of the others); crossings 3, 5, 10 and 14 codes later found at positions 0, 4, 8 and 12 with the edge moved there once and the data code kept within 4 codes throughout; none in a UI gives the centre with pairing 1 at offset 12 and 2 at offset 2; 96 votes each way are a majority, 64 are not | `test_training_scan` |
| acquisition retry | reversals at once: 9 words at offset 8; reversals only half a UI away: 138 words, then offset 0; none: error 5 after 258 words | `test_training_acquire` |
| rx registers | defaults, write and read back, the restart bit reading 0, unlisted addresses 0 (0x1F and 0x30 among them), code steps 8 at reset and 5 bits each at its own address, the start after reset (P 3, fill 88, entry -1), overrides reaching the code and trim lines, the pairing field read back with the offset, and the restart's start at code 42 and dclk phase 43 (P 0, fill 139, entry 1) | `test_rx_regs` |
| loop training | trained in 979 words, data offset 7, trims within a step, 0 errors in 4816 bits, random user words equal at a latency of 6 TX words | `test_training_loop` |
| loop drift 250 ps later, restart | one wrap up, no word wrong at the latency; the restart's start moves 1 entry, alignment 32 to 36, words at the first training's latency | `test_training_loop` |
| loop drift 250 ps earlier, restart | one wrap down, no word wrong; the restart moves back 1 entry, alignment 32 | `test_training_loop` |
| loop failures | an 80 mV slicer stops training with error 4; an unanswered request stops it with error 8 | `test_training_loop` |

Not run here: the OpenROAD flow. The start rule is checked against the note's behaviour (the loop test's ideal stage and the model's), not yet against the transistor rx_deser.
