# slicer: singular matrix at the operating point

Decks holding the slicer printed "singular matrix" on nodes inside the trim varactors (the thermal node #t or the internal drain #di) while ngspice searched for the operating point. ngspice recovered by gmin or source stepping, but run_spice fails on the warning, so no bench passed.

Cause: a varactor's drain and source are one net and carry no current. In the BSIM-CMG model this leaves its internal nodes without a conductance on the first Newton pass and at some gmin steps.

rx_amp showed the same at ss in amp_dc.sp, on a pad switch device with en low or cal high, where the switches carry no current.

Fix: every deck that includes cells/slicer.sp or cells/rx_amp.sp sets `.options noopiter gminsteps=0`, so the operating point is found by source stepping alone. No warning appears in the block-rxdata decks since, at tt or ss. The lane deck does not take these options, because with the TX in the deck source stepping alone failed; it uses ngspice's default sequence with a 1 Gohm shunt on every node, and run_spice now passes a recovered warning (doc/notes/lane.md).

The offset bench's decks (benches/offset/deck.sh) hold rx_amp and eight slicers with drawn threshold shifts and change the trims between runs. On one trim of seed 7 at tt source stepping failed too ("source stepping failed", then "timestep too small" at vref). With `rshunt=1e9` added, every node gets 1 GΩ to ground and the same deck converged at every run. The shunts draw at most 0.7 nA, so the offset decks take them.
