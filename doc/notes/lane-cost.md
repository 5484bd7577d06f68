# Lane deck CPU

The lane deck (doc/notes/lane.md) cost 1964, 1809 and 2068 CPU-s at tt, ss and ff in the run of d196445's sources on the CI machine, about 100 CPU-minutes of CI, against 13.9 CPU-minutes a corner planned before the elastic rx_deser (architecture.md, Budgets; review D5). We cut it without judging less: every block is still its transistor cell, 128 bits are compared, and the rows are the same.

## Where the CPU went

We ran copies of the tt deck cut at 3 ns (transistors, ngspice alone, two at once, `rusage all`), each against the deck as it was:

| Copy of the tt deck, 0 to 3 ns | Time points | Newton iterations | CPU-s |
|---|---|---|---|
| as it was | 1982 | 7863 | 558 |
| system clock as a B source (pwl of time, the same corners) | 1667 | 6946 | 445 |
| words and neighbours as B sources | 1874 | 7529 | 531 |
| every bench source as a B source, the enable and the resets too | stopped at 0.221 ns, time step too small at node tie_high | | 129 |

- The CPU is the BSIM-CMG load: 446 of 558 s, against 61 s of factoring and 26 s of solving with 14817 equations. The deck's 4625 devices are 29% TX (1338, of which the three tx_mux4 are 738) and 71% RX; rx_deser alone is 1870.
- The time points were not set by the 2 ps limit (1500 for 3 ns) nor mostly by the truncation error: ngspice sets a breakpoint at every corner of a V source's pwl or pulse and cuts the step after it to a tenth, then grows it by at most twice a step. The 8 GHz system clock alone has four corners every 125 ps. This is also why 3 ps steps saved nothing before (doc/notes/tables-cpu.md).
- Simulated time: the deck ran 12.6 ns. The first compared word came 4.73 ns in at tt (rx_deser's first whole word was at 4.23 ns), and the deck ran 0.37 ns past the last compared edge. Of the start, 2.25 ns is rx_deser's own latency from the ck2 edge that launches wstart to the first whole word at tt, ss and ff; the write enable waited 250 ps after the deser's release and then up to a ck2 cycle.
- The channel is about 4700 linear elements (20 sections of three coupled lines, two clock lines) and about a fifth of the equations. Their load is a few seconds; their share of the 11% factoring is smaller still, so we left the channel as it is.

## Changes

- The system clock, the TX words and the neighbours are B sources (`source_form=behavioural` in benches/lane/deck.sh), with the same corners. The enable and the resets stay V sources: with those as B sources too the deck stopped at 0.221 ns. The pulse table maker keeps the V form (its decks have since changed for their own CPU, doc/notes/pulse-table-cpu.md).
- The write enable rises 100 ps before rx_deser's release, so wstart is launched on ck2's first rising edge after it (0.08 to 0.12 ns after the release at tt, ss and ff in the runs before) rather than the first one 250 ps or more after it.
- The compared words start 2 ns after wstart's rise, measured in the deck: half a word after the part-written word's falling edge (1.73 ns) and before the first whole word's (2.23 ns). The comparison still starts no earlier than 2.4 ns after the first word sent. The bench samples exactly 16 words and fails if it finds fewer.
- The deck ends 50 ps after the 16th word's edge when ck2's first rise comes 0.3 ns after the release: rx_deser's release plus 10.1 ns, 11.49 ns at tt.
- The energy and the duty and quadrature windows end on the last whole bit 1 ps before the deck's end.

Steps of at most 3 ps were tried again with the B sources: 4147 time points against 5817, but the eye moved by 1.3 mV and the margin agreement by 4.2 points at tt, so the limit stays at 2 ps.

## Results

Old: a run of d196445's sources (`signoff sim`, lane bench). New: copies of `benches/lane/lane` with the model steps replaced by that run's outputs at the same corner (the same trained codes, trims, offsets and mismatch cells), transistors, on this machine with six to eight ngspice runs beside it; then `signoff sim signoff/acaphi.toml lane --corner tt`.

| Corner, run | Errors, bits | Amplifier eye (mV) | Margin agreement (%) | Energy (pJ/bit) | Duty error (ps) | Quadrature error (ps) | Deck (ns) | Time points | Iterations | Deck CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, old | 0 in 128 | 333.301 | 15.11 | 0.871736 | 0.033 | 0.305 | 12.6 | 8634 | about 34300 (estimate) | 1963.6 |
| tt, new: a copy with the run's codes, its energy, duty and quadrature windows still to the deck's end | 0 in 128 | 333.181 | 14.49 | 0.873078 | 0.031 | 0.294 | 11.49 | 5817 | not printed | 1794.9 |
| tt, new: `signoff sim signoff/acaphi.toml lane --corner tt --out build/signoff/tt`, tables made in the run, the same trained codes | 0 in 128 | 333.181 | 14.49 | 0.871952 | 0.021 | 0.283 | 11.49 | 5818 | 25159 | 1743.5 |
| ss, old | 0 in 128 | 292.046 | 4.99 | 0.740984 | 0.314 | 0.690 | 12.6 | 8389 | about 33300 (estimate) | 1808.7 |
| ss, new (copy with the run's codes) | 0 in 128 | 291.774 | 4.84 | 0.740983 | 0.278 | 0.639 | 11.52 | 5829 | 23515 | 1935.5 |
| ff, old | 0 in 128 | 328.936 | 2.03 | 1.06785 | 0.088 | 0.159 | 12.6 | 8920 | about 35400 (estimate) | 2067.8 |
| ff, new (copy with the run's codes) | 0 in 128 | 328.840 | 1.58 | 1.06853 | 0.104 | 0.094 | 11.46 | 5844 | 27308 | 1723.1 |

The old decks' iterations are their time points at 3.97 iterations a point, the rate of the 3 ns copy at tt; the new decks took 4.32, 4.03 and 4.67. The time points fell by 33%, 31% and 34% at tt, ss and ff, and the iterations by about 27%, 29% and 23%. The signoff run met every lane row at tt; its whole bench took 3965 CPU-s with every table made in it.

- Errors, bits, eye, margin agreement, energy and duty stay within the bounds we set at every corner (errors and bits unchanged, eye within 1 mV, margin agreement within 1 point, energy within 1%, duty within 0.05 ps). The quadrature error does not: it moved by 0.051 ps at ss and 0.065 ps at ff (0.022 ps at tt), against a bound of 0.05 ps; every lane row is still met, the limit being 1 ps. Most of it comes from the shorter window: the old records measured from the same start to the new window's end give 0.628 and 0.131 ps quadrature at ss and ff (duty 0.264 and 0.103 ps), against the new decks' 0.639 and 0.094 ps. On the old records both figures move by 0.03 to 0.06 ps at every corner when the window ends 1.2 ns earlier, and they do not come back when it starts earlier instead, so the clock path is still drifting slowly at the end of the deck (its bias from the start from zero, lane.md). The other 0.037 ps at ff comes from the new sources and start.
- CPU-s on this machine are not comparable with the CI machine's: the new ss deck took 82 ms an iteration here, the 3 ns copy of the old deck 71 ms, and the CI runs about 54 to 57 ms (estimated iterations). By time points the deck is 31 to 34% cheaper, and by iterations about 23 to 29% (4.3 and 4.7 iterations a point at tt and ff against about 4.0 before), short of the 40% we aimed at.

CPU-s depend on the machine's load. Time points and iterations do not.

## Failures met

- **Every bench source as a B source.** The deck stopped at 0.221 ns on a time step too small at tie_high, while the RX divider still ran free before its clock arrived. Fix: the enable and the reset lines stay V sources; they set a few breakpoints only.
- **The energy window past the record.** With the deck's end no longer a whole number of 0.5 ps steps, the linearised record ended up to half a step before it, and `measure energy` refused the window. Fix: the windows end on the last whole bit 1 ps before the end.

## Left

- The deck is still mostly device load at about four iterations a point. Looser tolerances (trtol, reltol), which tables-cpu.md measured at 6 and 10% on the old deck, were not run again on the new one.
- A deck of the TX, the channel and the RX pads alone, whose pad waveforms drive a second deck of the RX, would take the TX's 1338 devices out of the RX's time points; it moves the coupling at the pads and was not tried.
- `.options bypass=1`, which cut a deser table step by about 16% (rx_deser-table-cpu.md), gave nothing on the lane deck: a 3 ns copy of the tt deck took 353 CPU-s with it against 348 s without, with the same 1564 time points (transistors, ngspice run alone on copies under build/, machine otherwise quiet). Not kept.
