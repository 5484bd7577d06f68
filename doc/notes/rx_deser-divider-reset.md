# rx_deser: the /4 missed its reset

The first plan clocked the /4 divider from ck2 and gave both dividers the same `rst`. Because the reset is synchronous, the /2 loads a zero on the first f0 edge that sees `rst` and then holds ck2 low. The /4 is clocked by ck2, so it never sees a rising edge while `rst` is high and keeps whatever state it had. After release ck1 then starts in either phase against ck2, and the word clock of the logic lands on either half of the 1 GHz cycle. We found this while drawing the divider chain, before any run.

The /2 now takes `rst AND NOT ck1` as its reset. While ck1 is high the /2 keeps running, the next rising ck2 loads a zero into the /4, and only then does the /2 stop with ck2 low. Both dividers end low whatever their starting state, and after release ck2 and ck1 rise on the same f0 edge. The deser bench checks that ck1 rises within 150 ps after the first ck2 edge following release and after every second one (`deser_ck1_aligned`). We did not run the reset from both starting states of the /4 (the bench started from the operating point, and now starts from zero with both dividers set to their reset state).
