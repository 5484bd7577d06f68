# div2: start edge

div2 must start on a fixed edge after its release, or every RX clock moves by one input cycle (125 ps of the 4 GHz clocks) from one start to the next. This note covers two failures: the first chain run, which started one edge early, and the lane, whose RX divider started on different edges in different decks.

## Started on the first edge

In the first chain run i rose 11 ps after the first rising edge of ckp after rst fell, not the second.

Cause: the mirror-loaded pair that makes the reset flop's CMOS clock had ckn on its diode side, so its output followed ckn. The flop sampled rst on the falling edge of ckp, released the master half a cycle early, and the slave loaded the 1 on the next rising edge.

Fix: ckp is on the diode side, so the flops sample on the rising edge of ckp.

## Different edges in different decks of the lane

The lane saw every RX clock 125 ps apart between decks of one corner. We ran the committed div2 (one reset flop) in a scratch deck: the bench clock (0.5 V a side, 50 Ω, 15 ps edges) into rx_clkrx and div2, with 8 fF on each output in place of the pi and c2c inputs. Transistors throughout.

| Run | Releases | Start, ckp rises after the release |
|---|---|---|
| tt, 8 GHz, one release a deck | 100, 160, 220, 290 and 410 ps, the clock starting at 20 ps | 2, 3, 2, 2, 3 |
| ss, 8 GHz, one deck | 8 releases, one every 1/8 of an input cycle | 2 at all 8 |
| ss, 10 GHz, one deck | the same | 2 at all 8 |

Cause: the releases at 160 ps and 410 ps fell 3 ps before a ckp rise, inside the flop's aperture, and the flop took them one cycle later. A release that comes a few picoseconds earlier or later, because a deck loads the clock receiver differently or times the release from another deck, therefore starts the divider one input cycle earlier or later. The first lane released the RX divider at a fixed time, without regard to the RX clock's phase. Later it timed the release from a TX run whose clock receiver had no div2 load.

The same runs showed the race of review L3. At ss and 8 GHz the flop's output fell 54.8 ps after the sampling edge, 8 ps before the master turned transparent, and 62.1 ps after it (0.7 ps before) for the release closest to the edge, where the flop was slow to resolve. At 10 GHz it fell 5.2 to 6.3 ps after the master turned transparent. The starts were still on the 2nd rise in these runs, but with no margin (see div2-release-race.md).

## Fix

- Two flops in series, with the force moved early in ckp's high phase (div2-release-race.md). A release inside the first flop's aperture now costs one input cycle, and a slow first flop has a whole cycle to resolve before the force moves.
- No synchroniser removes the aperture itself, so the start stays deterministic only where the release keeps clear of the sampling edge. The plan's power-up and wake path does that: the dividers are released while the clock is parked, and the TX starts the clock on a word boundary.
- A deck that releases div2 on a running clock must time the release from the clock at div2's own input in the same deck, half a cycle from a rising edge.

## Start edge in the div2 bench

The `div2` bench counts the start edge from the ckp rise on which the first flop took the release: the force moves on the next rise and i first rises on the one after, so the start edge is 2. A release that the first flop takes one cycle late moves all three by one cycle and still counts 2. The bench also prints the count from the release instant itself (`div2_release_edges_min` and `_max`), which is 3, or 4 for a release inside the aperture.
