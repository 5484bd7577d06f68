# rx_bias: nbias sagged after the tails were enabled

With 2 pF on nbias, 10 µA in the amplifier and 50-200 fF of decoupling on each block's local tail gate, nbias fell 15 mV at ss when the tails were enabled and was still 15 mV low 5 ns later. rx_clkrx and div2 swung 0.287 V and 0.263 V at ss in that window.

Cause: the local decoupling took its charge from nbias through the enable gates, and the slow loop (a time constant of several ns) could not restore it.

Fix: no local decoupling behind the enable gates, 0.5 pF on nbias and 20 µA in the amplifier. nbias is back within about 1 mV of its DC value 3 ns after enable at tt and ss (0.6 mV at tt, 1.1 mV at ss).
