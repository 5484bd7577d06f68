# rx_deser: read instant off the centre of the fill

The start rule puts the fill, from a write's dclk edge to its read edge at the pins, at 312.5 to 437.5 ps (rx_deser elastic stage, Start rule). A move of the data clock later shortens it and a move earlier lengthens it, so the drift a start allows is:

- later: the shortest fill, less write_delay_ps, less read_setup_ps;
- earlier: three cycles (750 ps) less the longest fill, plus write_delay_ps, less read_hold_ps, because the entry is overwritten by the write three cycles on, which also takes write_delay_ps to reach the read mux.

**Cause.** In the first cell every read flop (ra on f0, rb, rb_prev and the read pointer on f180) had a plain two-inverter clock pair, like the write side. The entry reaches the read mux output 54.7 ps after its dclk edge (gated clock, flop, mux), and the read flops took it 7.8 ps before their f edge, so at tt the drift allowed was 250 ps later and 359 ps earlier: under the 270 ps of the logic bench's wrap cases on one side and 89 ps more than needed on the other (table maker at tt, direct ngspice run on signoff's tt header, transistors). read_start_cycles moves the read by whole cycles only, so it cannot centre this.

**Fix.** The three read pairs (ra, and the two f180 pairs of rb, rb_prev and the read pointer) are rx_deser_lateclock: eight minimum inverters ahead of the pair, about 50 ps at tt. The start chain, the f180 flops of the read start (start2, a1, a2, rrun) and the write side keep plain pairs, so tap_delay_ps and the start rule do not move, and start3 still has its 62.5 ps from start2. With four inverters the figures at tt were write 54.7 ps, read setup -14.7 ps, read hold 27.9 ps: 272 ps later and 339 ps earlier, so we went to eight; the figures with eight are in rx_deser.md. The ck2 output flops still have about 100 ps from rb's change to their edge.

The late pairs follow the corner like the write path they balance (both are gate delays), but they are clock delay that no loop tracks; their share of supply noise is in the read setup and hold only.
