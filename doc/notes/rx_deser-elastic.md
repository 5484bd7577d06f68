# rx_deser elastic stage

rx_deser retimes every slicer output onto the data clock, writes the words into a three-entry buffer on the data clock and reads them on the fixed clock. A data-code step then only changes the buffer's fill, so no decision is lost or repeated when the data code wraps. The capture select (sel) is gone. This note is the behaviour that the cell, the deser bench's word check, the model and the logic share; every rising edge below is the crossing at vdd/2 at the rx_deser pins.

## Ports

| Port | Direction | Level and timing |
|---|---|---|
| d0..d3, e0..e3 | in | slicer outputs, each valid one 4 GHz cycle from its clock edge plus the slicer's clock-to-q |
| dclk, dclkb | in | data clock 0 and its complement (the data I c2c's out and outb, the clocks of data slicers 0 and 2) |
| f0, f90, f180, f270 | in | fixed 4 GHz clocks |
| wstart | in | start of both buffer sides, CMOS from the logic, launched on a ck2 rising edge; low holds both sides |
| wphase0, wphase1 | in | write launch phase P = wphase0 + 2·wphase1, static while wstart rises |
| rst | in | synchronous reset of the /2 and /4, active high |
| q0..q7, q8..q15 | out | data bits and edge bits, serial order, earliest in q0 and q8, launched on ck2 |
| ck2, ck1 | out | 2 GHz and 1 GHz from f0 |

## Behaviour

Slicer k means data slicer dk and edge slicer ek alike; each runs its own copy of the flops below.

| Clock | Action |
|---|---|
| dclkb rise | h0 ← s0, h3 ← s3 |
| dclk rise | r0 ← h0, r1 ← s1, r2 ← s2, r3 ← h3; launch ← tap[P]; wrun ← launch; if wrun: entry[wp] ← {r3, r0, r1, r2}, wp ← wp + 1 mod 3; else wp ← 0 |
| f0 rise | start0 ← wstart; ra ← entry[rp] |
| f90 rise | start1 ← start0 |
| f180 rise | start2 ← start1; rb ← (P < 2 ? ra : entry[rp]); rb_prev ← rb; rp advances mod 3 while the read side runs, else rp ← 0 |
| f270 rise | start3 ← start2 |
| ck2 rise | q0..q3 ← rb_prev data, q4..q7 ← rb data, q8..q11 ← rb_prev edges, q12..q15 ← rb edges |

tap[P] is startP. The word that the retiming flops hold after dclk edge n is {r3, r0, r1, r2}, four consecutive bits in serial order (r3 is slicer 3 of the previous cycle), and it is written at dclk edge n + 1. The read side starts a fixed number of f180 edges after start2 rises (read_start_cycles, a design constant set so that the fill sits at 1.5 entries). For P = 0 and 1 the read instant is the f0 edge 125 ps ahead of the f180 edge, through ra, which takes half a cycle off the fill.

## Start rule

Let θ be the time from the f0 rising edge to the dclk rising edge, less tap_delay_ps, in codes (3.906 ps each, 0..63). The dclk edge then follows tap[P]'s rise by (θ − 16P) mod 64 codes, and the logic sets

  P = ((θ − 16) mod 64) div 16

so that the dclk edge samples the tap 16 to 31 codes (62.5 to 125 ps) after it rises. The first write instant then lies 144 to 207 codes after the f0 edge that took wstart, and the read instant (f180, or f0 for P < 2) puts the fill, from the write of an entry to its read, at 80 to 112 codes (312 to 437 ps) before the circuit's own delays, which read_start_cycles centres. The read instant takes one of two phases for the four write phases, so the fill spreads over 31 codes (121 ps), not the quarter cycle of the architecture. In the cell each start flop takes the master of the one before, so the tap tree's load on startP never makes a later start flop, or the read start, miss its edge (rx_deser-read-start-slip.md).

The logic gets θ as (data code + dclk_phase) mod 64, where dclk_phase, a register, is θ at data code 0 plus the centring codes (the model sets it from the phase table and deser.figures, as it set sel_phase before).

The cell's own delays move the fill range off the middle of the buffer's room: the tap delay makes every write late, and the read window (write delay plus read setup at the late end, write delay less read hold at the early end) is not centred on the read instant. On the tt cell the rule alone put the fill at 254 to 379 ps while the room runs from 22 to 759 ps, so 270 ps of later drift underran the buffer from the low end (logic bench case wrap_later_tt, and one wrong word in the deser bench's start at θ = 11). The centring codes move the rule's window later against the tap:

  centring = min(round((tap_delay + write_delay + (read_setup − read_hold) / 2) / code), floor(16 − (launch_setup + 6 ps) / code))

so the fill sits mid-way between its limits, but the dclk edge still samples the tap at least 6 ps past its launch setup. The tt, ss and ff cells gave 14, 14 and 12 codes (tt and ss capped); with the start hops on the masters (rx_deser-read-start-slip.md) the ss cell gives 15 (capped) and ss with the passives at 0.8 gives 16 (capped). At ss the cap leaves the fill 27.5 ps short of the room's middle: from the table figures 270 ps later from the rule's shortest fill leaves 4.2 ps, and a wrap 24.2 ps (rx_deser-read-start-slip.md, Room at ss). The model (dclk_centring_codes) and the deser bench (benches/deser/centring.py) compute it from the same figures. The write side starts before acquisition and again after the offset scan. A start re-centres the fill, so any start after word alignment (a wake or a restart from the kept phase) moves the output by whole entries of 4 bits. The logic keeps the unwrapped data phase (code and wrap count) and the fill of the last start, and corrects rx_gearbox's alignment by 4 bits for each whole entry that the start moved, so words come back at the trained latency.

## Table figures (deser.figures)

| Figure | Meaning |
|---|---|
| slicer_q_delay_ps, slicer_q_rise_ps, slicer_q_fall_ps | slicer clock to q at rx_deser's input, as before |
| retime_setup_ps, retime_hold_ps | a slicer output crossing earlier than setup before a dclk or dclkb edge is taken by it, later than hold after it by the next; between them a hazard |
| tap_delay_ps | f(90P) rising edge to tap[P] at the launch flop's input |
| launch_setup_ps | tap to dclk edge, least |
| write_delay_ps | dclk edge to a written entry at the read mux output |
| read_setup_ps, read_hold_ps | least written-to-read time before the read instant, and hold of the entry after it |
| read_start_cycles | f180 edges from start2's rise to the first read |
| deser_clock_ps | f0 rising edge to ck2 rising edge |
