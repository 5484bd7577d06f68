# slicer: trim capacitors gave an offset at the centre code

The first trim switched binary capacitors (0.3 fF units, ideal) onto xp or xn through pmos switches, with one fixed unit on xp so that code 16 balances. At code 16 the slicer needed +7.6 mV to flip, and +16.9 mV with the units shrunk to nothing (bisection, transistors at tt). The step was 4.1 mV and not constant.

Cause: every switched capacitor sits on a net of its own, and every net carries its 0.15 fF wire capacitor. At code 16 xp sees four such nets and the fixed unit and xn sees one, so the imbalance follows the number of bits set, not the code. The wire capacitor is larger than a 0.1 fF unit, so no unit size fixes it.

Fix: nmos varactors with the gate on xp or xn and drain and source on the buffered trim lines. A varactor is large with its channel at 0 V and small at vdd, and nothing is switched onto xp or xn. The trim lines are driven by inverters scaled with the bit weight. Code 16 needs 0.4 mV, and the step is 2.92 mV at tt, the same within 0.01 mV in both halves of the range (block-rxdata at tt, transistors). The varactors need a simulator setting of their own (slicer-operating-point.md).
