# rx_deser: read start a cycle late for P = 0 and 1 at ss

**Seen.** The deser_wrap bench at ss (CI's run of d196445, transistors) gave 5 words in error of 36: 3 at the start at θ = 6 (P = 0) and 2 at θ = 29 (P = 1), none at θ = 38 and 61 (P = 2 and 3), and none at any start at ss with the passives at 0.8. The wrong words were the last of each window, in the move 270 ps earlier and back, where the fill is longest. The best shift of the P = 0 and 1 starts was 35 bits against 39 for P = 2 and 3. By the start rule all four starts write their first entry from the same data clock cycle and read it at the same f180 edge (through ra for P < 2), so all four should give the same shift. Four bits less means the output was a whole entry older: the fill was 250 ps longer than the rule's, and 270 ps of earlier drift on top of it overwrote entries before they were read.

**Cause.** Each start flop took the q of the one before, a 62.5 ps hop, and a1, the first flop of the read start, took start2 two hops after start0. The tap tree hangs on startP for the chosen P (an on transmission gate, the second level and the launch flop's input). At ss that load made the hop after it miss its edge: with P = 0, start0 crossed vdd/2 63.7 ps after f0, 22 ps before start1's f90 pair opened, and start1 rose a cycle late (a run of the θ = 6 start cut at 1.75 ns on signoff's ss header from that CI run, transistors, the cell of attempt 3a below, whose start1 still took start0's q). With P = 1 the loaded start1 made start2 late in the same way. The tap itself was on time, so the write side started as the rule says and only the read side started a cycle late: rrun rose at 2221 ps at θ = 6 against 1971 ps at θ = 38 (3 ns runs of both starts from the CI decks). For P = 2 and 3 the loaded flop has no hop after it that the read start uses, and with the passives at 0.8 the hop was made.

The table maker did not show it: it counts read_start_cycles from the f180 edge that set start2, however late, and its tap run has wphase 0 only.

**Room at ss.** From the bench's own deser.figures of that run (transistors), the fill from a write's dclk edge to its read edge at the pins reads right between write_delay + read_setup and 750 ps + write_delay − read_hold. The start rule with c centring codes puts the fill at (81 + c) to (112 + c) codes less tap_delay_ps: a spread of 31 codes (121 ps), because the read takes one of two phases (f0 through ra, or f180) for the four write phases.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| room, shortest to longest fill | 22.1 to 759.2 (737.1) | 32.5 to 756.8 (724.3) | 17.5 to 756.4 (738.8) |
| centring codes, wanted and used | 19.0, 14 | 24.2, 14 | 12.3, 12 |
| fill range of the rule | 312.7 to 433.8 | 296.0 to 417.1 | 327.3 to 448.4 |
| mid-fill less mid-room | -17.4 | -38.1 | 0.9 |
| left later, at the shortest fill, after 270 (after a wrap) | 20.6 (40.6) | -6.4 (13.6) | 39.8 (59.8) |
| left earlier, at the longest fill, after 270 (after a wrap) | 55.4 (75.4) | 69.7 (89.7) | 38.0 (58.0) |
| left later and earlier after 270 at the bench's starts, 4 codes into the ranges | 98.7 to 126.1 and 71.0 to 98.3 | 9.2 to 99.0 and 85.3 to 175.1 | 117.9 to 145.2 and 53.6 to 80.9 |

tt and ff are the figures in rx_deser.md (tt on the cell before the start-hop fix). Three entries hold a wrap each way and the rule's spread at ss with 103 ps to spare, and 270 ps each way with 63 ps. But the centring is capped at 14 codes by the launch margin, where the figures ask for 24, so the fill sits 38 ps short of the room's middle: at the rule's shortest fill ((θ + c − 16) mod 32 = 31) a wrap later leaves 13.6 ps and 270 ps later misses by 6.4 ps. The bench's starts sit 4 codes inside the ranges and keep 9.2 ps. The centring formula matches the figures; the failing starts were not short of room, their read started a cycle late, so the centring is unchanged.

With the fix below the ss tap delay fell to 68.34 ps (the tap tree no longer shares start0 with a hop) and launch_setup_ps to -3.01 ps, so the cap and the centring are 15 codes (the bench's own table, `signoff sim signoff/acaphi.toml deser_wrap --corner ss`, transistors): the fill is 306.7 to 427.8 ps, 27.5 ps short of the room's middle, and 270 ps later from the rule's shortest fill leaves 4.2 ps (a wrap 24.2 ps), 270 ps earlier from its longest 59.1 ps (a wrap 79.1 ps). The bench's starts keep 19.8 ps later and 74.7 ps earlier.

**Attempts.**

1. The read clock pairs delayed about 50 ps at tt (rx_deser-read-centre.md). Kept.
2. The start rule's centring codes (rx_deser elastic stage, Start rule), 14 at ss: mended the later move at tt in the logic bench. Kept; it did not touch the read start.
3. a. start2 took start0 on f180 instead of start1, so the read start rode one 125 ps hop. In 1.75 ns runs at ss start2 and a1 were on time for P = 0 and 1, but start0 then drove two flops, and in the table maker's tap run (wphase 0, so the tap tree on start0 as well) start1 missed its f90 edge: tap_delay_p1_ps = 310.5 ps, which figures.py refused, and the bench stopped (`signoff sim signoff/acaphi.toml deser_wrap --corner ss`). Not kept.
   b. Each start flop takes the master of the one before through a minimum inverter (`rx_deser_startflop`, the flop with its master output as a port; six devices more). The master holds the bit from its clock's rise to its fall, so the next flop, a quarter cycle on, takes a bit settled long before and keeps a quarter cycle of hold, and no load on a start flop's q can make a hop miss. q still launches at the flop's own edge, so tap[P] is startP as before. In 1.75 ns runs at ss (as above) with P = 0 and P = 1, every start flop rose on its first edge: start0 to start3 at 1091, 1145, 1212 and 1270 ps with P = 0; the hop inputs settled 157 to 162 ps before the edges that take them; a1 rose at 1466 ps in both, as at θ = 38 before. Kept.

The behaviour of rx_deser-elastic.md is unchanged: every startP still rises on the first f(90P) edge after start0.

## Bench time step

The wrap bench's decks ran with 1 ps steps. One start (θ = 6 at ss, the cell of attempt 3a, the bench's new moves, on the CI run's tables and ss header, direct ngspice) with 1 ps and with 2 ps steps gave the same words (0 of 7 in error, shift 31 and 31) and every one of 143 output crossings (ck2, ck1, q0..q15) within 0.12 ps; 8194 against 4835 time points and 599 against 365 s of analysis time, run side by side. The bench now takes 2 ps steps.

## Results

| Run (transistors, signoff sim, this cell) | Words in error, compared | Shift at each start (bits) | Centring (codes) |
|---|---|---|---|
| `deser_wrap --corner ss --out build/wrap_ss`, starts θ = 5, 28, 37, 60 (P = 0..3) | 0 of 24 | 31, 31, 31, 31 | 15 |
| `deser_wrap --corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/wrap_ss_low`, starts θ = 4, 27, 36, 59 | 0 of 24 | 31, 31, 31, 31 | 16 |

All four starts now give the same shift, as the start rule says. The run at ss with the passives at 0.8 first stopped in sources.py, which refused its 16 centring codes (launch_setup_ps -6.10 ps there, so the cap is 16); sources.py now takes up to 31. From that run's figures (tap_delay_ps 55.26, write_delay_ps 68.81, read_setup_ps -41.20, read_hold_ps 64.03) the room there is 27.6 to 754.8 ps and the fill 323.6 to 444.7 ps, which leaves 26.0 ps later and 40.0 ps earlier after 270 ps. tt and ff were not run on this cell.

## Not done

- Little room is left on the later side at ss: 4.2 ps after 270 ps from the rule's shortest fill, by the figures. Reads on all four fixed phases would bring the spread to a quarter cycle, as the architecture asks, and give about 30 ps each way; two more inverters in the three late read pairs would move the room about 12 ps at ss. Neither was tried; both change the latency and the logic's fill.
