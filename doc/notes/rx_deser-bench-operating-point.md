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
- Every deck of `benches/tables/deser` and of the deser bench uses source stepping alone with the shunt (`.options noopiter gminsteps=0 rshunt=1e9`). gmin stepping also worked for the window deck but cost about 7-10 CPU-s an operating point against about 1.5 s, and the bisection repeats it six times.
- The phase decks hold sel at 0 for the operating point and set it 10 to 20 ps into the run, long before the first compared capture. With gmin stepping first instead, the failed gmin stepping cost about 25 CPU-s a phase at tt and ff.

A `.nodeset` saved from a converged point did not let the direct attempt converge, and starting the transient from a saved state with `uic` changed a borderline capture, so neither is used.
