# Offset decisions from the clock edge

Three failures we met while cutting the offset bench's CPU (doc/notes/offset.md, CPU, Third round), each with its cause and fix. Transistors, schematic with wire loads.

## A stop at 20 mV would read a slicer wrongly

- Seen: seed 14's slicer 3 at ss, with cal open and the pad at 5.25 mV, 85 µV below its threshold (a scratch deck started at 17 ps). Its op - on reached -16.6 mV at 42 ps, stayed near -16 mV for 4 ps while the other seven latched, and then went to +0.33 V at 57.5 ps.
- Cause: near its threshold a slicer's latch stalls before it regenerates, and the other slicers' kickback through outp and outn can turn it in that time.
- Fix: a decision stops only once every slicer's |op - on| is at least 0.3 V, the level at which the earlier bench took a 60 ps read as final.

## A behavioural clock source moved trim codes

- Seen: with the clock's edge from a behavioural source, `vdd·min(1, clockstart + t/19 ps)`, four slicers at ff ended one code from the earlier bench: seed 15 slicer 5 (13 against 14), seed 17 slicers 2 and 3 (17 and 22 against 16 and 21, the first through the second's kickback in the last round), seed 31 slicer 5 (18 against 17). At ss seed 22's slicer 3 ended at 21 against 20, a last-round decision that the earlier bench had still found at -62 mV at 60 ps. residual_mv and rail_hits were those of the earlier bench at tt, ss and ff.
- Cause: a behavioural source sets no breakpoint at the end of the edge, 19 ps. At ff the slicer clock is at 0.36 V there, inside the integration, where the pulse's breakpoint gives steps of 0.1 to 0.8 ps; without it the steps were 1 ps.
- Fix: the edge is a PWL source that ends at 19 ps with its breakpoint, as the pulse does. Every slicer's code at tt, ss and ff is then the earlier bench's, at 15% more iterations at ff (23909 against 20868).

## The search above a level skipped a grid point

- Seen: in the first tt run of the new search, seed 5's residual came out 4.5 mV (earlier bench 4.0) and seed 6's 5.0 (4.5), and residual_mv 5.0 against 4.5.
- Cause: a seed not all high at its worker's level started the search one grid point too high, at the second point above the level.
- Fix: the search starts at the first grid point above the level. benches/offset/test_offset.py checks a seed 0.2 mV above a level of 4.5 mV (5.0 mV in two runs), 0.7 mV above it in the other order (5.5 mV in three) and one past 8 mV.
