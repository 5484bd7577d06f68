# div2: operating point does not converge with the tails on

The chain bench (rx_bias, rx_clkrx, div2 and two c2c with their loads) found no operating point once the tails were enabled at t = 0. Newton, both gmin steppings, source stepping and the transient operating point all failed, and every node ended as NaN. Any one of rx_bias, rx_clkrx or the c2c cells could be removed and it converged again. A low rst at t = 0 (a PWL source without a DC value) failed the same way on a smaller deck.

Cause: the deck holds several regenerative loops at once (two CML latches, the reset flop's latch, the c2c keepers) beside the rx_bias loop. With the tails on, the iteration leaves the BSIM-CMG models' valid range and returns NaN. Nodesets, larger gmin, more iterations, rshunt and KLU did not help.

Fix: the bench finds the operating point with en low, so every tail is off and the latches carry no current, and raises en at 20 ps. rst has a DC value of vdd. The lane deck must start the same way (en low or rst high with a DC value at t = 0), which matches the power-up order of the architecture.
