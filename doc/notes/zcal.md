# tx_zcal: impedance calibration replica

tx_zcal holds quarter-scale replicas of the tx_driver legs and one `slicer` that compares them, so the zcal logic can set the driver codes with a successive approximation at power-up. The reference is an off-die resistor on the calibration pad `rpad`, as a ZQ resistor is the board's. In the benches it is 180 Ω to vss, a quarter-scale 45 Ω that does not follow rfactor.

| Port | Level | Use |
|---|---|---|
| rpad | pad | calibration pad, reference resistor to vss outside the die |
| zp0 .. zp3 | CMOS | pull-up code under test, zp0 the LSB |
| zn0 .. zn3 | CMOS | pull-down code under test |
| leg | CMOS | 0 compares the pull-up with the reference, 1 the pull-down with the pull-up |
| ck | CMOS | slicer clock, one rising edge a decision |
| dec | CMOS | decision, valid from about 100 ps after the ck rise until the next rise |

## Design

- Each replica leg is a quarter of the driver's leg: 8 slvt PMOS fins and 4 × 1090 Ω a pull-up unit, 4 slvt NMOS fins and 4 × 960 Ω a pull-down unit, binary slices of 1, 2, 4 and 8 units on a fixed part. The gates sit at the rails as the driver's do when a slice is on, so the replica's resistance with its output at vdd/2 is four times the driver's at the same code.
- Three replicas: the pull-up under test on rpad, an exact pull-up at zp on the node `middle`, and the pull-down under test on `middle`.
- The replicas under test have 21.5 fixed units where the driver has 22. With that half unit missing, the search ends on the code nearest the reference instead of the last code below it, so the error is at most half a step.
- vref is a divider of two 5 kΩ resistors with 1 pF, which holds it against the slicer's kickback. It needs about 2.5 ns to settle after power-up.
- Four transmission gates of 2 fins select the slicer inputs: `rpad` against vref at leg 0, vref against `middle` at leg 1. The slicer runs at trim 16.
- dec is the slicer's q through two inverters, and qb carries the same load.

## Polarity

dec is high when the leg under test is stronger than its reference, so the code must go down.

| leg | Compared | dec high when |
|---|---|---|
| 0 | rpad against vref | the pull-up replica at zp is below 45 Ω (rpad above vdd/2) |
| 1 | vref against middle | the pull-down replica at zn is stronger than the pull-up replica at zp (middle below vdd/2) |

## Rule for the zcal logic

The pull-up is calibrated first, then the pull-down against the calibrated pull-up:

1. leg = 0, zn at its reset code 8, zp = 0.
2. For bit 3 down to bit 0: set the bit in zp, let the replica settle, give ck one rising edge, read dec, and clear the bit again if dec is high.
3. leg = 1, zp kept, zn = 0, and the same four steps on zn.
4. Both codes go to every tx_driver (data and both clock replicas).

The replica nodes settle within about 50 ps of a code change (rpad sees the 180 Ω and its 150 fF, middle a few fF), so one 1 GHz word clock for the codes, one for the ck edge and one to read dec are ample. A code that reaches 15 or 0 is kept: the search has no failure state of its own.

## Tables for the model

`benches/tables/zcal DIR` writes `zcal.table` (`# leg zp zn dec`, 512 rows) and `impedance.table` (`# code pullup_ohm pulldown_ohm`) for the corner that signoff sets. It works in three steps:

- an operating point of tx_zcal for each row gives the slicer's input difference. At leg 0 the pull-down replica does not reach the slicer, so those 16 points are solved with zn at 8 and repeat for every zn;
- every row within 5 mV of zero is decided by one ck edge on the cell itself (about 30 rows a corner), because the slicer's kickback moves its threshold by about a millivolt; the other rows take the sign of the difference;
- the decisions must be monotonic in each code, or no table is written.

impedance.table comes from operating points of tx_driver with the pad held at vdd/2, one leg on at a time. Every conductance step of the table must lie within 25% of the mean step. That check was added after one operating point at tt (pull-down, code 11) ended with a slice's gate node at 1e23 V and was reported as converged, giving 38.86 Ω where the cell has 39.27 Ω; the impedance deck now carries the 1 Gohm shunt that the other decks have. With `--impedance-only` the maker writes that table alone, as the duty bench needs. The whole maker took 122 CPU-s at tt (standalone run on the tx bench's netlist). A first version clocked the slicer for all 512 rows and took 10 CPU-minutes at tt. A DC sweep over the rows was faster but lost convergence where several code bits change at once.

`benches/tx/pick DIR` applies the rule above to the two tables and prints the codes, the impedance error and the step. Its cases are in `tests/cases/tx/test_pick` (`make tx-test`).
