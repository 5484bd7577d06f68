# Blocks and their interfaces

Every block is one hand-written subcircuit in `cells/NAME.sp`. The port order is the one in the table below, followed by `vdd vss`, and the `.subckt` line ends with `params: wire=1`. The lane deck and every block bench instantiate the cells by these names.

## Conventions

- Devices are ASAP7 BSIM-CMG (`nmos_lvt`, `pmos_lvt`, and `rvt` or `slvt` where a block needs them), `l=21n`, integer `nfin`. Instance names start with `N`.
- Every device carries its junction geometry from its fin count: `aseo` and `adeo` are `nfin*1.19e-15` (m², one 27 nm by 44 nm fin end), `pseo` and `pdeo` are `nfin*1.42e-7` (m).
- Resistors and capacitors are ideal and written as `value*rfactor` and `value*cfactor`. The corners set `rfactor` and `cfactor`.
- Every net inside a block, its output ports included, carries `C... net vss {0.15f*wire*cfactor}`. Input ports are loaded by the driving block's own output capacitor. Supplies carry none.
- Codes, trims, enables, resets and selects are CMOS levels, active high.
- CML nets swing at least 0.30 V differential (`|outp - outn|` when settled) at every corner. CML loads are resistors to vdd.
- The tail bias `nbias` from `rx_bias` is a gate voltage for NMOS LVT tails. One fin of tail under `nbias` carries the unit current `Iunit = 0.46 vdd / (30 kΩ * rfactor)` (10.7 µA at tt), so a fully switched pair with a tail of N fins and a load of `30 kΩ / N * rfactor` swings 0.46 vdd, at least 0.30 V at every corner. The die has no absolute voltage reference, so the swing follows vdd. A pair that does not switch fully takes a larger load. No block hangs decoupling behind its enable, because that charge comes out of nbias at enable.

## Ports

| Block | Ports (then vdd vss) | Levels and polarity |
|---|---|---|
| tx_ser2 | d_even d_odd ck2 ck2b q | CMOS. q carries d_even then d_odd in one ck2 cycle (250 ps a bit) |
| tx_mux4 | d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb | CMOS. Slot k (62.5 ps) starts at the rising edge of ck(90k) and carries dk, so d0..d3 leave in that order. out drives the driver's inp (1184 fins), outb only 2 fins |
| tx_driver | inp inn pad zp0 .. zp3 zn0 .. zn3 | CMOS in. pad high when inp high; every slice switches on inp and inn is a 2-fin load. zp and zn are binary codes of the pull-up and pull-down legs, a higher code a stronger leg (lower resistance). zcal's reset code is 8 |
| tx_zcal | rpad zp0 .. zp3 zn0 .. zn3 leg ck dec | Replicas of the legs at a quarter scale against the reference resistor on rpad (180 Ω to vss, the board's). leg low compares the pull-up at zp with the reference, leg high the pull-down at zn with a pull-up replica at zp. dec, taken on the rising edge of ck, is high when the leg under test is stronger than its reference, so that code must go down (doc/notes/zcal.md) |
| rx_amp | in vref cal en outp outn | in single-ended, outputs differential. outp > outn when in > vref. cal high ties the input to vref |
| rx_bias | vref nbias | vref at vdd/2, nbias as above. Always on |
| rx_clkrx | inp inn en outp outn nbias | CML out, outp follows inp |
| div2 | ckp ckn rst half en i ib q qb nbias | CML in and out at half the input rate. q lags i by a quarter of its period. rst high holds it. rst passes a two-stage synchroniser on ckp, and i first rises on the 2nd rising edge of ckp after the one that took the release. half doubles the output slew bank for the half-rate mode |
| pi | ip in qp qn si sq t0 .. t15 half en outp outn nbias | see Interpolator codes; half high at half rate doubles the input rounding, on the same net as div2's half |
| c2c | inp inn en out outb nbias | CML in, CMOS out. out rises with inp. Tails from nbias |
| slicer | inp inn ck trim0 .. trim4 q qb | StrongARM on the rising edge of ck. q high when inp - inn + (trim - 16)*step > 0, with a step of 2.7 mV planned (mean 3.27 mV at tt, 3.09 at ss, 3.85 at ff at the calibration common mode, benches/tables/slicer, transistors; each code's shift is in slicer.table). q holds through the reset phase |
| rx_deser | d0 d1 d2 d3 e0 e1 e2 e3 f0 f90 f180 f270 sel0 sel1 rst q0 .. q15 ck2 ck1 | see Deserialiser |
| clkdiv | ck rst q qb | CMOS. q toggles on the rising edge of ck. rst high, sampled on ck, holds q low |

Buses are written as separate ports in ascending order (`t0 t1 ... t15`, `trim0` is the LSB).

## Interpolator codes

A code c = 16q + w (q the quadrant, w the weight) gives Θ = c·5.625° of the 4 GHz clock, so a higher code is a later edge. Each unit tail k is steered to the I pair when `tk` is high and to the Q pair when low, so the I pair has weight `nI = sum(tk)`. `si` and `sq` invert the I and Q pairs. The lines are thermometer coded, `tk = (k < nI)`.

| q | nI | si | sq | output |
|---|---|---|---|---|
| 0 | 16 - w | 0 | 0 | (16 - w)·I + w·Q |
| 1 | w | 1 | 0 | (16 - w)·Q - w·I |
| 2 | 16 - w | 1 | 1 | -(16 - w)·I - w·Q |
| 3 | w | 0 | 1 | -(16 - w)·Q + w·I |

A sign flips only where its pair has weight zero. One interpolator is two `pi` cells: the I cell at code c and the Q cell at c + 16 (mod 64). Each `pi` drives one `c2c`, whose `out` and `outb` are the 0° and 180° clocks (90° and 270° for the Q cell).

## Clock phases

| Clock | Source | Use |
|---|---|---|
| d0 d90 d180 d270 | data interpolator at code cd | data slicer k on d(90k) |
| e0 e90 e180 e270 | edge interpolator at code ce = cd - 8 | edge slicer k on e(90k), half a UI before data slicer k |
| f0 f90 f180 f270 | div2 i and q through two `c2c` | rx_deser fixed domain |

## Deserialiser

Slicer k's output changes just after the rising edge of its clock and holds for one 4 GHz cycle. rx_deser captures `dk` and `ek` on the fixed phase `f(90·((k + sel) mod 4))`, so `sel` is chosen from the data code's quadrant and the slicer's delay to keep the capture away from the slicer's own transition. It then brings the four streams into the f0 domain, deserialises by 2, and launches the 16 outputs on the rising edge of `ck2` (2 GHz, from f0 by `clkdiv`). `q0 .. q7` are data bits and `q8 .. q15` the edge bits, each group in serial order with the earliest bit in the lowest index, so consecutive words concatenated give the received stream. `ck1` is 1 GHz. `rst` is the synchronous reset of the dividers.

## Transmit clocking

The TX uses the same cells: a `div2` on the bench's 8 GHz system clock, two `c2c` for ck0..ck270, a `clkdiv` on ck0 for the 2 GHz ck2 and ck2b, and an `rx_bias` instance for its own nbias. The forwarded clock pair is two more `tx_mux4` and `tx_driver` with their inputs tied to 1010 and 0101.

ck2 drives the four tx_ser2 and one clock-tree buffer input (BUFx2_ASAP7_75t_R) for tx_logic, whose `serial_data` register runs on the TX ck2. Eight flip-flop clock inputs directly on ck2 make tx_mux4's first rank fail at ss, because the load delays ck2 and with it tx_ser2's outputs against ck180 (doc/notes/tx.md, Timing contract). The lane bench drives tx_ser2 from bench word sources and hangs nothing on ck2 for the logic, and the clkdiv bench loads each output with four 2-fin inverters, so no bench of the project holds this load.

| Load on ck2 (TX at ss, transistors) | ck0 to ck2 | Errors |
|---|---|---|
| eight DFFHQNx1 clock inputs directly on ck2, their outputs driving the tx_ser2 | 66.6 ps | 5 in 110 bits at the TX pad; 8 in 128 through the whole lane |
| the same, and the same load on ck2b | | 15 in 64 bits at the pad |
| the eight clock inputs kept on ck2, the data launched from flip-flops behind a buffer | | 11 in 110 bits at the pad |
| one BUFx2_ASAP7_75t_R between ck2 and the eight flip-flops | 59.1 ps | 0 in 110 bits at the pad; 0 in 128 through the whole lane |

These runs were made outside the benches, and their decks are not kept: corner ss (0.665 V, 105 °C, passives 1.2), driver codes 14/14, PRBS7, the TX clocking as in the lane (div2, two c2c, clkdiv on ck0, three tx_mux4 on the four phases). The second and third rows show that the cause is the delay on ck2, not skew between ck2 and ck2b and not the data's launch time. At tt, and at ss at -10 °C, the eight clock inputs directly on ck2 gave no error.
