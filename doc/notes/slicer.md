# slicer

The slicer is a StrongARM latch with an SR latch behind it. It decides on the rising edge of ck and q holds the decision through the reset phase until the next one. Eight share the outputs of rx_amp: four data slicers and four edge slicers.

| Port | Level | Use |
|---|---|---|
| inp, inn | analog | from rx_amp outp and outn |
| ck | CMOS | from a c2c, decides on the rising edge |
| trim0 .. trim4 | CMOS | offset trim, trim0 the LSB, 16 is zero |
| q, qb | CMOS | q high when inp - inn + (trim - 16)·step > 0 |

## For the c2c and rx_deser

| Figure | tt | ss | ff |
|---|---|---|---|
| clock input, fins of gate | 56: 40 nmos_lvt tail, 4 × 4 pmos_lvt reset | same | same |
| clock input, charge over a rising edge / vdd (fF) | 2.99 | 2.63 | not run |
| ck at 50% to q at 50%, 20 mV (ps) | 30.0 | 39.1 | 24.1 |
| ck at 50% to q at 50%, 200 mV (ps) | 26.5 | 35.1 | 21.1 |
| sampling instant after ck at 50% (ps) | 5.0 | 5.7 | 4.2 |

The delays are the worst of four decisions, q rising and falling, with the input sign flipped every cycle, at the calibration common mode (371 mV at tt and ss, 384 mV at ff). The sampling instant is where a 100 mV step with a 20 ps edge, moved against the clock edge, changes the decision, taken at the step's zero crossing. The clock input charge comes from the removed block-rxdata runner at tt and ss; the trim change below does not touch the clock path.

## Design

- 32-fin slvt input pair. 32 fins keep the pair's sigma at 6.25 mV, and slvt gives 8.9 µA a fin at the amplifier's 0.37 V common mode at ss against 5.0 for lvt (gmid_nmos_slvt_ss, gmid_nmos_lvt_ss), which the resolve time needed (slicer-resolve.md).
- 40-fin lvt tail on ck, 8-fin cross-coupled nmos and pmos, 4-fin pmos resets on op, on and the pair's drains xp and xn.
- op and on each drive an inverter (1 nmos, 3 pmos fins, so it trips early on the falling output), then a 4-fin inverter, then the NAND SR latch. The first inverter isolates op and on from the latch state, which otherwise gave 12.8 mV of hysteresis (slicer-hysteresis.md).
- Trim: nmos varactors on xp and xn with binary weights of 2 to 32 fins, their channels driven by the trim lines through inverters of half the varactor's fins. trim_k high makes bit k large on xn and small on xp, so xn discharges more slowly and q high is favoured. A fixed 2-fin unit on xp and an idle one on xn centre the code at 16. The imbalance is 2·(trim - 16) units, so each code moves the threshold by about the same step. Switched capacitors were tried first and failed (slicer-trim-offset.md), and weaker inverters on the upper bits left the step short at ss (slicer-trim-step.md).
- Benches need `.options noopiter gminsteps=0` for the operating point (slicer-operating-point.md).

## Results

Transistors, schematic with wire loads. The deck bench `slicer` (benches/slicer/resolve.sp) clocks one slicer at 4 GHz through a two-inverter buffer, with the inputs through 150 Ω and 10 fF and q loaded by 2-fin inverters, and sweeps the input common mode over rx_amp's output range at ss (283 to 456 mV, benches/tables/amp at ss). The trim figures come from `benches/tables/slicer`: every code bisected to 0.25 mV at the calibration common mode, reading the second decision of a run at 4 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| resolve time, 20 mV, worst of 280 to 460 mV common mode (ps) | 37.8 | 45.7 | 32.6 |
| resolve time, 20 mV, calibration common mode (ps) | 30.0 | 39.1 | 24.1 |
| trim shift at code 0 and 31 (mV) | +52.6, -48.9 | +49.6, -46.1 | +62.1, -57.4 |
| mean trim step (mV) | 3.27 | 3.09 | 3.85 |
| smallest and largest step (mV) | 3.02, 3.52 | 2.83, 3.33 | 3.53, 4.25 |
| shift at code 16 (mV) | +0.1 | +0.1 | +0.1 |

The specification's limit is 20 mV resolved within 60 ps at ss, and the slicer row of signoff judges the first line at ss. The slowest common mode is the lowest, where the slvt pair has the least overdrive. The trim covers ±40 mV at every corner with every step above 2.67 mV, and the link model takes each code's shift from slicer.table.

The offset budget (pair 6.25 mV, latch 3 mV) was checked before by threshold sensitivities in the removed runner: pair sigma 6.28 mV at tt and 6.23 at ss, latch 2.92 and 3.39 mV referred to the input. The offset bench now draws every device's threshold instead (offset.md). Eight slicers took 0.011 pJ/bit at tt and 16 Gb/s in the removed runner's eye run against 0.05 budgeted.

CPU: the slicer deck took 42, 32 and 41 s at tt, ss and ff, and benches/tables/slicer 97, 111 and 95 s (user time of each `signoff sim`).

Not run: the clock input charge at ff, the two outputs' skew, and metastability below 20 mV.
