# Logic loop test: the ideal elastic stage's fixed clocks crept

The first run of `test_training_loop` on the elastic stage stopped training with error 7 (no error-free offset), although the offset calibration had trimmed every slicer within a step. The raw words during the scan's settling broke the PRBS7 recurrence in about a quarter of their bits, at the eye centre.

Cause: the testbench steps its f0, f90, f180 and f270 with `#62.5` under `timescale 1ps / 1ps`. Icarus rounds every delay to the timescale, so each quarter took 63 ps and the fixed clocks crept 2 ps a cycle against ck2 (which steps whole 250 ps) and against the dclk writes (which wait to absolute times). The fill of the three-entry buffer ran out within a few hundred words, and the reads then took entries being written.

Fix: every wait of the fixed clocks goes to an absolute time (`#(cycle_start + 62.5 - $realtime)`), so a rounding stays below 1 ps and never adds up. The loop test then trained in 919 words at data offset 8, and kept every word at the latency through 250 ps of drift each way and a restart after each.

Run: `tests/cases/logic/run test_training_loop`, Icarus, ideal link in the testbench.
