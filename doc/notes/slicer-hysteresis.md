# slicer: hysteresis from the SR latch

With the NAND SR latch on op and on directly, the slicer remembered its last decision. With the trim varactors removed, the input that flips it at code 16 was -6.4 mV after a decision of one and +6.4 mV after a decision of zero (bisection to 0.25 mV after a 100 mV decision, transistors at tt), so 12.8 mV of hysteresis.

Cause: a NAND input loads its StrongARM output differently in each state of the latch. With qb low the stack node under the set input floats, with qb high it is held at ground, so op and on see different capacitance while they fall and the side that won last time falls faster.

Fix: op and on each drive one inverter, which is reset to the same state every cycle, and a second inverter drives the NAND. The first inverter has 1 nmos and 3 pmos fins, so it trips early on the falling output. The flip input at code 16 is now 0.1 mV after either decision (bisection to 0.25 mV, tt). Together with the trim varactors (slicer-trim-offset.md) the inverters took the 20 mV resolve time at ss from 44 to 67 ps, which slicer-resolve.md wins back.
