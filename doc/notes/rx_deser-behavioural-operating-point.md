# rx_deser: behavioural view failed its operating point

The first behavioural view drove each output through a B-source voltage and a 500 Ω resistor. In the deser bench, with a transistor inverter on every output, the operating point stopped with "singular matrix: check node q8" (q13 after a second try) and only went on through gmin stepping, which run_spice counts as a failure. Without the load inverters the same view solved cleanly, and raising the latches' leak conductance did not help. We did not find the root cause.

Each output is now a B-source current of (v(slow) − v(q)) / 500 Ω into the output node, the same Thevenin drive written as a conductance. The operating point then solves without a warning and phase 0 passes with zero errors and the same 15-bit shift as the transistor cell (deser bench at tt, behavioural).
