# div2: stalls at ss with low resistors

The div2 bench fails at ss when the resistors and capacitors sit at the low end of their spread (`signoff sim signoff/acaphi.toml div2 --corner ss --at rfactor=0.8 --at cfactor=0.8`, transistors, div2 of 05:28 with the synchroniser). After the first release i starts, then i and q decay to about 0 V within 0.5 ns and stay there until rst rises again, so that release counts as a miss. Releases 2 to 8 start on edge 2 but swing only 0.25-0.27 V. The duty bench at the same corner shows the RX div2 stalled with i and q within 1 mV of their complements. The same bench passes at ss at -10 °C, at ff at 0.665 V and 105 °C, and at ff with rfactor = cfactor = 1.2.

The locked corners pair slow devices with high resistors (rfactor 1.2), so none of them shows this.

## Cause

rx_bias sets the unit current to 0.46 vdd / (30 kΩ·rfactor), so that every swing follows vdd whatever the resistors do. With rfactor 0.8 every tail carries 1.5 times the current of the locked ss corner, on ss devices at 0.665 V and 105 °C. The latch's stack (16-fin SLVT pair on a 16-fin SLVT clock device on a 16-fin LVT tail) then runs out of headroom: the clock device pushes the tail out of saturation and the pairs' gates sit too low to switch the extra current fully. The loop gain of the hold pair falls below one, and the latches stop regenerating. The settled swing of 0.272 V at 10 ns, against 0.327 V at ss and -10 °C, points the same way. This cause is inferred from those runs. We did not simulate the latch alone at this corner.

## Fix

Mended later with LVT clock pairs, 2.7 kΩ latch loads, 48-fin buffer pairs and a trim on hold; the cause, the attempts and the figures are in div2.md (Resistors low at ss). The candidates of this note, none run here:

- Limit the bias's current at low rfactor, so that the swing falls a little rather than the headroom.
- Give the latch's clock devices more fins (lower vds at the higher current), or take the clock pair out of the stack.
- Raise the latch loads' share of the swing with fewer tail fins.

The pending line now asks for the interp rows at ss after the change. The pi cells share the bias and sit at 0.306 V at the locked ss, so pi_swing at this corner is probably below 0.30 V too. It was not run.
