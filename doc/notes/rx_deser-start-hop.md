# rx_deser: start3 a cycle late at ss

**Seen.** The table maker at ss (deser bench through `signoff sim ... deser --corner ss`, transistors) measured tap_delay_p3_ps = 310.5 ps, against 75.0, 68.7 and 83.7 ps for P = 0, 1 and 2; at tt P = 3 was 41.2 ps. figures.py refused it as more than half a cycle, so no ss deser.figures came out of that run. start3 had missed the first f270 edge after start2 rose and risen one cycle later. With wphase 3 the write side would then start a cycle late, the fill would be a cycle short of the start rule's, and the first reads would take entries not yet written.

**Cause.** Each hop of the start chain is 62.5 ps, from one fixed phase to the next. start2 shared its f180 clock pair (one fin) with a1, a2 and rrun, four flops, so its clock-to-q at ss, pair included, came to about 63 ps, more than the hop less start3's setup. start0 and start1 each have a pair of their own and made their hops.

**Fix.** start2 has its own one-fin pair, and a1, a2 and rrun a second one (four more transistors). The read start is unchanged: a1 still takes start2 on the next f180 edge. The ss figures in rx_deser.md are from the cell with this fix; the tt figures, the tt wrap runs and the tt lane are from the cell before it, whose start chain made every hop at tt (tap delays 50.5, 44.6, 58.4 and 41.2 ps).
