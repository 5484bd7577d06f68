# rx_deser: bench operating points at ss and ff

With the transistor cell in a deck, ngspice's direct Newton attempt for the operating point failed at every corner, and the stepping that rescued it changed with the corner and the deck. Runs are the transient's operating point unless marked as `op`:

| Deck and options | tt | ss | ff |
|---|---|---|---|
| window, source stepping alone | passed | passed | failed |
| window, gmin stepping first | passed | passed | passed |
| window and delay, source stepping alone, 1 Gohm shunt | passed | passed | passed |
| phase deck, source stepping alone | passed | not run | failed (`op`) |
| phase deck, gmin stepping first | not run | gmin and source stepping both failed | passed (`op`) |
| phase deck, source stepping alone, 1 Gohm shunt | passed | failed | passed |
| phase deck, gmin stepping first, 1 Gohm shunt | gmin failed, source stepping passed | gmin passed | gmin failed, source stepping passed |
| phase deck, source stepping alone, 1 Gohm shunt, sel = 0 at the start | passed | passed | passed |

A failed operating point cost 200-300 CPU-s before ngspice gave up. We did not find the node at fault; the failed transient starts named f0. The cell holds many static latches whose keeper and series nodes float while their clocked device is off, and a 1 Gohm shunt from every node to ground, as the lane deck has, made the table maker's decks converge at every corner. The shunt carries 0.7 nA at vdd against microamps in any switching device, but it sets the start of the floating keeper nodes, which moves the capture instants by up to 4 ps (rx_deser-capture-instant.md).

The failed source stepping at ss in the phase deck came with sel = 2. The same deck with sel1 low converged, and so did the window deck, whose sel is 0.

Fix:
- Every deck of `benches/tables/deser` and of the deser bench uses source stepping alone with the shunt (`.options noopiter gminsteps=0 rshunt=1e9`). gmin stepping also worked for the window deck but cost about 7-10 CPU-s an operating point against about 1.5 s, and the bisection repeats it six times. The table maker's bisection decks now run source stepping once a deck and start every step's Newton iterations from its voltages as .nodeset, with source stepping behind them (rx_deser-table-cpu.md).
- The phase decks hold sel at 0 for the operating point and set it 10 to 20 ps into the run, long before the first compared capture. With gmin stepping first instead, the failed gmin stepping cost about 25 CPU-s a phase at tt and ff.

In the deser bench's phase decks a `.nodeset` saved from a converged point did not let the direct attempt converge, and starting the transient from a saved state with `uic` changed a borderline capture, so neither is used there.

## ss with the passives at 0.8: the deck now starts from zero

At ss with rfactor and cfactor 0.8 (a crossing of the locked corners, crossed-corners.md) phase00 failed its transient operating point: source stepping failed, then the transient op, with nan on every node, f0 included. We ran copies of that phase00 deck (transistors, ngspice alone, one at a time, same options unless named):

| Copy of phase00 at the crossing | Result | CPU (s) |
|---|---|---|
| `.op` in place of `.tran` | converged by source stepping: ck2 and ck1 at 0, rst2 at vdd, both dividers in reset | 5.6 |
| `.tran` to 5 ps, the cell as it is | source stepping failed, then the transient op | 21.5 |
| `.tran`, the two clkdivs removed | failed the same way | 28 |
| `.tran`, the ck2 output flops removed | failed the same way | 23 |
| `.tran`, the dividers alone (selects and flops removed) | converged | 0.4 |
| `.tran`, the edge half alone (data half and dividers removed) | converged | 4.0 |
| `.tran`, `srcsteps=50` | failed the same way | 20 |
| `.tran` to 1.36 ns from zero (`uic`), nothing set | ran. ck2 and ck1 came up high at 3 ps, the reset took both low on the first f0 edge, and from 0.6 ns every crossing of ck2, ck1 and q0..q15 lay within 0.012 ps of the run below. The word check failed only because it counted ck2's rise from 0 V at 3 ps as a ck2 edge | 76 |
| the same, with both dividers set to their reset state | passed: 0 data and 0 edge errors, shift 11, ck2 to q 37.5 ps | 74 |

Cause: the bench, not the cell. A DC operating point exists and is the reset state, no single part of the cell fails alone, and the cell started from zero divides, resets and captures correctly at the crossing. The transient operating point of the whole cell was already marginal: the same deck at the locked ss failed it with KLU (tables-cpu.md). We did not trace which step of the source stepping gives the nan.

Fix: the phase decks solve no operating point. They start from zero (`uic`) with the supplies at vdd, both dividers in their reset state (latch nodes, clock phases, ck2, ck1 and the /2's reset), every clock pair closed on its slave, and every flop's slave holding 0; the 1 Gohm shunt stays. The bench stops if ngspice ignores any of these for a node the cell no longer has.

This is not the saved-state start tried earlier (above): no state is read back, and every flop starts from the same defined level at every corner.

The start sets the skipped word, and `deser_ck2_to_q_max_ps` is the latest output crossing after the ck2 edge that launches the compared word, so it reads only the outputs that change from the skipped word to the compared one. The operating point had left the flops in whatever state the solver found: at tt and ff the compared edge then had six falling outputs and no rising one, so the figure was the fall alone. With every flop at 0 it has nine rises and one fall in both phases at every corner, and the figure now includes the slower rise. No capture changed. The one output that falls at that edge in both starts at tt and ff now falls 0.65 to 0.77 ps earlier, and at ss the outputs that change the same way in both moved by 0.40 ps at most. Before and after, deser bench through `signoff sim`, transistors:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss, passives 0.8, after |
|---|---|---|---|---|---|---|---|
| deser_phases_failed of deser_phases_run | 0 of 2 | 0 of 2 | 0 of 2 | 0 of 2 | 0 of 2 | 0 of 2 | 0 of 2 (before: not measured) |
| clkdiv_period_ps | 250 | 250 | 250 | 250 | 250 | 250 | 250 |
| data and edge errors; shift, phase 0 and 9 (bits) | 0; 11, 8 | 0; 11, 8 | 0; 11, 8 | 0; 11, 8 | 0; 11, 8 | 0; 11, 8 | 0; 11, 8 |
| ck2 to latest q crossing, phase 0 and 9 (ps) | 29.9, 29.9 | 31.4, 31.4 | 43.0, 43.1 | 43.2, 43.2 | 22.7, 22.8 | 24.2, 24.2 | 39.0, 39.1 |
| outputs rising and falling at the compared edge | 0 and 6 | 9 and 1 | 3 and 5, 6 and 4 | 9 and 1 | 0 and 6 | 9 and 1 | 9 and 1 |
| supply over the last 1 ns, phase 0 and 9 (µA) | 129.6, 123.0 | 141.2, 131.3 | 122.7, 122.7 | 136.3, 126.9 | 137.2, 130.3 | 152.4, 142.0 | 116.9, 109.3 |
| CPU of the bench (s) | 75 | 94 | 157 | 94 | 185 | 105 | 99 (before: 19 to the failure) |

The supply current reads from 0.36 ns, so it also depends on the start: more outputs rise at the compared edge, and the output drivers charge their loads from the cell's supply. The CPU figures are on a machine shared with other jobs at a load of 3 to 5; the start from zero itself saves the operating point (about 3 to 6 CPU-s a phase).

Trial, not kept: the zero start with only the dividers set, the flops left to settle from 0 V. It kept the tt and ff figures (29.9 and 29.9 ps at tt, 22.7 and 22.8 ps at ff; every crossing from 0.6 ns within 0.008 ps at tt and 0.003 ps at ff of the old runs) but gave 42.3 ps at ss, where the compared edge then had six falls and no rise, and 37.5 and 37.6 ps at the crossing. Which outputs change at that edge would then rest on how the latches settle from 0 V at each corner, which is the same chance the operating point left. Same bench, transistors, 115, 134, 138 and 136 CPU-s at tt, ss, ff and the crossing.

The table maker's decks (`benches/tables/deser`) keep their operating point: a scratch run of the table maker with the crossing's header (outside signoff; the deser bench's netlist and the slicer netlist of the interp run at the same crossing) converged in both decks and gave setup_ps 20.49, hold_ps -9.49 and slicer_q_delay_ps 35.45 in 63 CPU-s (transistors). Its decks hold sel at 0 and the dividers in reset.
