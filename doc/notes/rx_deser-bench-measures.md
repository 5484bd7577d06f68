# rx_deser: faults found in the deser bench's own measurements

Three faults showed up while the bench was shortened to fit its CPU budget.

- **A bit held twice at the start.** The first short run at tt failed phase 0 with 3 data and 3 edge errors and shifts of 10 and 21 bits. The received words were right, but they began one bit before the sent stream. Each slicer-like source held its bit 0 from time 0 until its first transition, which is longer than a 4 GHz cycle, so with the first f0 edge at 40 ps the cell captured bit 0 twice and the comparison, which only looks for non-negative shifts, could not place it. The old 10.2 ns run skipped three words and never compared those bits. Fix: `sources.py` starts every stream three cycles before time 0 and holds from time 0 only the bit whose cycle is in force then, so no level lasts longer than one cycle. The unit test checks the level of every slicer in every cycle against the sent stream at all 16 phases.
- **ck2 to q read as zero.** `check_words.py` looked for an output crossing as a strict sign change between two time points, so a crossing that fell exactly on a time point was missed, and the figure took the later point instead of interpolating. The unit test's synthetic stream, whose crossings fall on the 1 ps grid, printed 0.0 ps for a 30 ps delay. Fix: a crossing is a change of side of vdd/2 and its time is interpolated. The removed runner's figures of 32.2 ps (tt) and 44.0 ps (ss) came from real waveforms and were not zero, but each could be up to one time step late.
- **A ck1 that never rose passed.** The old check asked for at least len(ck2 edges)/2 - 1 ck1 edges, which is zero for the three ck2 edges of a short run, and then only checked the ck1 edges it found. On a synthetic stream with ck1 held low and one compared word it printed `deser_ck1_aligned = 1`. Fix: every even ck2 edge more than 150 ps before the end needs exactly one ck1 rise within 150 ps after it, and every ck1 rise must follow an even ck2 edge. The unit tests hold a ck1 held low and a ck1 on the odd edges.
