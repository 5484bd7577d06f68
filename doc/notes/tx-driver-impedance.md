# tx_driver: no impedance control

- Symptom: the first driver had one fixed leg a side and measured 33.8, 45.4 and 63.8 Ω pull-up at ff, tt and ss with the pad at vdd/2 (design review, finding L1). At ss the lane's amplifier eye was 170 mV and 0.42 UI against 200 mV and 0.55 UI.
- Cause: about 60% of each leg was device, and a device's on-resistance spans about 2:1 from ff to ss, so the leg followed the corners with nothing to correct it.
- Fix: sliced legs with 4-bit pull-up and pull-down codes, set at power-up by the zcal logic on a replica in tx_zcal (zcal.md).

## Sizing arithmetic

With binary slices on a fixed part of f units, a leg's conductance is linear in the code c. A leg at 45 Ω holds y = f + c units, and one code step is about 1/y of the leg. Calibration lands on the nearest code, so at worst half a code off the exact point, and the larger of the two steps next to it is at most 5% of 45 Ω when (y − ½)(y − 1½) ≥ 20y, that is y ≥ 22.

The strongest corner (ff) needs the fewest units, and the weakest (ss) the most. With ρ the ratio of a unit's resistance at ss to that at ff, y_ss = ρ·y_ff must stay within f + 15. With y_ff = 22 that leaves ρ ≤ (f + 15)/22, at most 1.68 when f = 22 and the ff code is 0. Sixteen codes therefore cover the corners only if a unit spreads less than 1.68:1, and less still to leave a code or two of margin at each end.

The ideal resistors spread 0.8 to 1.2, that is 1.5:1. The devices spread more. On-resistance of one fin with the gate at the rail and 0.1 V across it (own operating points):

| Device | tt (kΩ) | ss (kΩ) | ff (kΩ) | ss/ff |
|---|---|---|---|---|
| pmos_lvt | 7.90 | 12.07 | 5.70 | 2.12 |
| pmos_slvt | 7.15 | 10.67 | 5.29 | 2.02 |
| nmos_lvt | 5.85 | 8.13 | 4.52 | 1.80 |
| nmos_slvt | 5.44 | 7.38 | 4.29 | 1.72 |

A unit with a share a of its resistance in the device at tt spreads ρ = (1.2(1 − a) + a·d_ss)/(0.8(1 − a) + a·d_ff), where d_ss and d_ff are the device's resistance at ss and ff over tt. The first driver's legs (a ≈ 0.6, lvt) give 1.85, which no code range of this kind can cover. For slvt at a = 0.16 (PMOS) and a = 0.26 (NMOS), ρ is 1.58 and 1.56.

## Design

| Part | Pull-up | Pull-down |
|---|---|---|
| Unit (weight 1) | 32 fins pmos_slvt and 1090 Ω | 16 fins nmos_slvt and 960 Ω |
| Device share at tt | 16% (215 Ω of 1305 Ω) | 26% (336 Ω of 1296 Ω) |
| Fixed part | 22 units | 22 units |
| Coded slices | 1, 2, 4 and 8 units on zp0..zp3 | 1, 2, 4 and 8 units on zn0..zn3 |
| Gate | NAND of inp and the code bit, 12 and 6 fins a unit | NOR of inp and the inverted code bit, 10 and 4 fins a unit |

- Every slice switches on inp, so inp carries 1184 fins (about 73 fF) and inn 2 fins. tx_mux4's last `out` stage grew to 72 and 60 fins (FO9), and its last `outb` stage shrank to 4 and 3 fins.
- The legs total 1184 PMOS and 592 NMOS fins against 500 and 420 before, so each clock replica's driver switches more gate charge. Energy was not measured again.

## Results

Leg resistance with the pad at vdd/2, from operating points of the final cell (own sweep with the same deck as `benches/tables/zcal`, transistors). The other rows come from the `tx` bench, `signoff sim signoff/acaphi.toml tx --corner CORNER` (transistors), which took 300, 290 and 332 CPU-s at tt, ss and ff; the zcal tables alone take 122 CPU-s at tt. The codes are those that the zcal rule picked on tx_zcal.

| Figure | tt | ss | ff |
|---|---|---|---|
| Pull-up at codes 0 and 15 (Ω) | 59.3, 35.2 | 74.0, 44.0 | 46.9, 27.9 |
| Pull-down at codes 0 and 15 (Ω) | 58.9, 35.0 | 73.4, 43.6 | 47.0, 28.0 |
| Picked zp, zn | 7, 7 | 14, 13 | 1, 1 |
| Pull-up, pull-down at the picked codes (Ω) | 44.97, 44.68 | 45.27, 46.10 | 44.85, 44.97 |
| Impedance error, target 5% | 0.70% | 2.44% | 0.34% |
| Largest step next to the codes, target 5% | 3.57% | 3.02% | 4.54% |
| 10-90% into 50 Ω and 150 fF, rise and fall, target 25 ps | 11.5, 15.0 ps | 13.5, 18.4 ps | 11.0, 13.7 ps |
| 10-90% at the TX pad into the terminated data line, slower edge | 22.8 ps | 25.0 ps | 22.0 ps |
| Swing at the open RX pad, share of vdd | 99.3% | 98.9% | 99.1% |

Into the real data line with its far ends terminated, the top 10% of each edge waits for the line's skin-effect settling (at tt the pad reaches 0.47 V of 0.56 V in about 13 ps and creeps on for about 70 ps, scratch run of the same deck). That figure is printed as `line_edge_ps` but not judged, and at ss it sits at 25.0 ps. The judged edge uses the line's 50 Ω with the pad, as the first tx bench did.

The largest step is 4.54% at ff, where the codes are 1 and 1, so the margin there is small.
