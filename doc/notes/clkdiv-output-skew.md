# clkdiv: q and qb skew

The first cut took `q` from an inverter on the slave node and `qb` from an inverter on the state node, one stage later. With four two-fin loads on each output, `qb` fell 13.6 ps after `q` rose at tt (clkdiv bench, transistors). A one-fin cross-coupled pair between the outputs cut this to 7.5 ps.

We then gave the state inverter two fins, so the second stage is faster, and made the cross-coupled pair two fins. The skew is now -0.3 ps at tt and -0.6 ps at ss on the rising edge of q and 1.1 and 1.5 ps on the falling edge. Against the cell without the pair, this costs 10.9 ps of ck to q at tt (24.8 to 35.7 ps) and 7.6 µA of supply at 8 GHz (26.9 to 34.5 µA), which the 125 ps loop at 8 GHz can afford.
