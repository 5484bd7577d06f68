# tx_mux4: d1 missed its setup at ss

The first tx_mux4 took all four inputs on ck180 and then each dk again on a flip-flop clocked by ck(90k+180), so d1's second flip-flop ran on ck270, one quarter cycle (62.5 ps) after the first rank.

- Symptom: block-tx at ss, transistors, gave 11 errors in 153 PRBS7 bits, every one in a bit of index 1 mod 4 (slot 1), a zero sent and a one received. tt was error-free.
- Cause: at ss the first rank's clock-to-q and the second flip-flop's setup add up to more than 62.5 ps. The tx_ser2 flip-flop, built from the same latches, needs its data 30 ps before the clock at ss (ser2_aperture, bisection to 1 ps), so the two together leave nothing of the quarter cycle.
- Fix: d1's second stage is one latch, open while ck90 is low (ck270 high) and closed on the ck90 rise that opens slot 1. d1 now passes it about 60 ps after the first rank and is held through its slot. A latch does not serve d3 the same way, because the first rank moves again while that latch would still be open, so d2 and d3 keep their flip-flops on ck0 and ck90, a half and three quarters of a cycle after the first rank.
