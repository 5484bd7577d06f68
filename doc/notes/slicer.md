# slicer

The slicer is a StrongARM latch with an SR latch behind it. It decides on the rising edge of ck and q holds the decision through the reset phase until the next one. Eight share the outputs of rx_amp: four data slicers and four edge slicers.

| Port | Level | Use |
|---|---|---|
| inp, inn | analog | from rx_amp outp and outn |
| ck | CMOS | from a c2c, decides on the rising edge |
| trim0 .. trim4 | CMOS | offset trim, trim0 the LSB, 16 is zero |
| q, qb | CMOS | q high when inp - inn + (trim - 16)·step > 0 |

## For the c2c and rx_deser

| Figure | tt | ss |
|---|---|---|
| clock input, fins of gate | 56: 40 nmos_lvt tail, 4 × 4 pmos_lvt reset | same |
| clock input, charge over a rising edge / vdd (fF) | 2.99 | 2.63 |
| ck at 50% to q at 50%, 20 mV (ps) | 30.9 | 40.7 |
| ck at 50% to q at 50%, 200 mV (ps) | 26.7 | 35.5 |

The delays are the worst of six decisions, q rising and falling, with the input sign flipped every cycle. q changes 27 to 41 ps after the rising edge and holds until the same time in the next cycle.

## Design

- 32-fin slvt input pair. 32 fins keep the pair's sigma at 6.25 mV, and slvt gives 8.9 µA a fin at the amplifier's 0.37 V common mode at ss against 5.0 for lvt (gmid_nmos_slvt_ss, gmid_nmos_lvt_ss), which the resolve time needed (slicer-resolve.md).
- 40-fin lvt tail on ck, 8-fin cross-coupled nmos and pmos, 4-fin pmos resets on op, on and the pair's drains xp and xn.
- op and on each drive an inverter (1 nmos, 3 pmos fins, so it trips early on the falling output), then a 4-fin inverter, then the NAND SR latch. The first inverter isolates op and on from the latch state, which otherwise gave 12.8 mV of hysteresis (slicer-hysteresis.md).
- Trim: nmos varactors on xp and xn with binary weights of 2 to 32 fins, their channels driven by the trim lines through inverters. trim_k high makes bit k large on xn and small on xp, so xn discharges more slowly and q high is favoured. A fixed 2-fin unit on xp and an idle one on xn centre the code at 16. The imbalance is 2·(trim - 16) units, so each code moves the threshold by the same step. Switched capacitors were tried first and failed (slicer-trim-offset.md).
- Benches need `.options noopiter gminsteps=0` for the operating point (slicer-operating-point.md).

## Results

From block-rxdata, transistors, one slicer on a two-inverter clock buffer (19 ps ramps into the buffer), inputs through 150 Ω with 10 fF, q loaded by a 2-fin inverter. Trim figures come from a bisection of the input to 0.25 mV at codes 0, 8, 16, 24 and 31. Offsets shift each device's threshold by one sigma (25 mV/√nfin) in turn at code 16, bisect the flip input to 0.06 mV and add the shifts in quadrature.

| Figure | tt | ss |
|---|---|---|
| resolve time, 20 mV (ps) | 30.9 | 40.7 |
| trim step, codes 0 to 31 (mV) | 2.92 | 2.64 |
| trim step, codes 0 to 16 and 16 to 31 (mV) | 2.92, 2.92 | 2.64, 2.63 |
| threshold shift at code 0 and 31 (mV) | -47.1, +43.4 | -42.4, +39.4 |
| flip input at code 16 (mV) | 0.4 | 0.1 |
| input pair sigma (mV) | 6.28 | 6.23 |
| latch sigma, referred to the input (mV) | 2.92 | 3.39 |
| energy a decision (fJ) | 5.5 | 4.7 |

The specification's limit is 20 mV resolved within 60 ps at ss. The step is 2.92 mV at tt and 2.64 mV at ss against the 2.7 mV in doc/blocks.md, so the range is -47 to +43 mV at tt and 0.6 mV short of -43 to +40 at ss. The calibration logic searches codes, so it needs no change, and the link model takes the step from this bench. Eight slicers take 0.011 pJ/bit at tt and 16 Gb/s (block-rxdata eye run, transistors) against 0.05 budgeted.

The latch sigma is 2.9 mV at tt and 3.4 mV at ss against the 3 mV in the offset budget. With the amplifier's 4.4 mV the total at ss is 8.3 mV, and +39.4 mV of trim is 4.7 sigma.

The tt figures come from one run of block-rxdata, except the clock input and the two sigmas, which come from the same decks run again after a bench fix. The ss figures come from the same decks run one by one.

Not run: ff, a mismatch run with drawn shifts (the sigmas above are linear sums), the two outputs' skew, and metastability below 20 mV.
