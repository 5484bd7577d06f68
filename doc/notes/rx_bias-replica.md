# rx_bias: replica at the wrong operating point

The replica is one CML half: 4 fins of tail on nbias, a pair device and 30k/4 of load split at a tap, which the loop holds at 0.77 vdd so that the tail carries the unit current, 0.46 vdd / (30 kΩ·rfactor) a fin. Its pair's gate sat at vdd and nothing was in series with it, so the replica's tail sat at 0.33 V of vds at ss, where the real tails sit at 0.14-0.25 V. nbias was right for the replica and short for every real tail.

## Symptom

The tails bench (doc/notes/tails.md) on the cells of ce6406a, transistors, nbias settled, tail current over its fins times the replica's current a fin:

| Tail | ss | ss, passives at 0.8 |
|---|---|---|
| div2 latches | 0.868 | 0.798 |
| div2 clock converter | 0.831 | 0.757 |
| div2 buffers | 0.985 | 0.972 |
| rx_clkrx | 0.946 | 0.925 |
| pi unit tails | 0.97 | 0.96 |
| pi buffers | 0.862 | 0.823 |
| c2c amplifiers | 0.72-0.77 | 0.65-0.71 |

The ss corner has rfactor = cfactor = 1.2, so at 0.8 every tail carries 1.5 times the current and vdsat rises by about 40 mV (0.175 to 0.214 V at 8.4 and 11.9 µA a fin).

## Cause

The tail's current falls with its vds even in saturation (4% from 0.4 to 0.25 V on a 4-fin nmos_lvt at ss) and much faster below vdsat. The replica's tail, 100-190 mV above the real tails' drains, needed less gate than they did, and the tails that sit in triode (the latches behind their clock devices, the converters, c2c) lost 13-35%.

## Fix

The replica is stacked as a div2 latch half, the tightest stack on nbias that can be held in saturation:

- The pair's gate sits on the tap. The tap is at vdd - IR/2 for a 30k/N load, the common mode of every CML output that feeds a pair (div2's latches and buffers, rx_clkrx's outputs into div2, pi's inputs), and it follows vdd and rfactor as they do.
- The pair has 24 fins for 4 tail fins, the density of both halves of a latch pair (48 fins each on 16 tail fins) at its crossing.
- A clock device (nmos_slvt, 8 fins, 2 a tail fin as the latch's) is in series with its gate at vdd, as a latch's clock device in its half of the cycle.

So the replica's tail sits where a latch tail sits while its pair crosses in track: 0.21 V of vds at ss with the passives at 0.8 (13 mV above vdssat), 73 mV above vdssat at ss. vref is unchanged (the 40k/40k divider, vdd/2 within the resistors' match), and the cell stays on in idle.

One replica cannot serve every stack. It matches the div2 latches. Tails that sit higher (the buffers, the pi unit tails) get 1-3% more than their unit; tails still in triode get less. After this change and div2's (doc/notes/div2-tail-headroom.md), tails bench at ss and at ss with the passives at 0.8, transistors:

| Tail | Current, ss | Headroom, ss | Current, 0.8 | Headroom, 0.8 |
|---|---|---|---|---|
| replica | 1.000 | +73 mV | 1.000 | +13 mV |
| div2 latches | 1.016 | +75 mV | 1.025 | +16 mV |
| div2 buffers | 1.010 | +70 mV | 1.017 | +13 mV |
| pi unit tails | 0.985 | +48 mV | 0.987 | -4 mV |
| rx_clkrx | 0.974 | -43 mV | 0.971 | -93 mV |
| div2 clock converter | 0.849 | -87 mV | 0.772 | -127 mV |
| pi buffers | 0.878 | -31 mV | 0.846 | -73 mV |
| c2c amplifiers | 0.71-0.74 | -127 mV | 0.62-0.64 | -163 mV |

`signoff sim signoff/acaphi.toml tails --corner ss --out build/s18-tails`, transistors, with the amplifier of the next section. The tails still short are those whose stack leaves them in triode; a better replica cannot give them their current, only their own headroom can (open items in doc/notes/tails.md).

## Recovery at tail enable

The cell said that enabling every tail takes about 5% of nbias's charge and that the loop restores it with a time constant of about 2 ns. In the tails deck at ss without the nbias hold (transistors, tails enabled at 20-35 ps), nbias fell from 0.413 to 0.389 V, the replica's current from 33.9 to 28.6 µA (15%), and it was still 7.4% short at 3 ns: a time constant of about 3.7 ns. Every bench that enables its tails at 20 ps measured the clock path on a short bias for several ns (the div2 bench's swing rose from 0.27 to 0.30 V over its 7.4 ns), and so does a wake from idle.

Cause: the amplifier's gm (8-fin inputs at 1.2 µA a fin) against 0.5 pF·cfactor of decoupling and the tails' gates.

Fix: the amplifier's tail, inputs and mirror have 16 fins (about 40 µA at tt, the same density) and the decoupling is 0.25 pF·cfactor. The same deck now dips to 0.373 V (26% of the current) and recovers with a time constant of about 1 ns: 6.5 mV short at 2 ns, 2.6 mV (1.6% of the current) at 3 ns, monotonic. nbias moves by 0.6 mV over the last 250 ps of that run, the recovery included, so the smaller decoupling adds no visible kickback. vref stayed at 0.3325 V, vdd/2 at ss, through the enable. The cell's current rises by about 20 µA (estimate from the fin ratio).

## The clock path behind it

The interp bench at ss on the cells of ce6406a (the same bench run outside signoff with those cells, its own zcal and phase tables, 527 CPU-s) and with the replica, its faster loop and the div2 of doc/notes/div2-tail-headroom.md (`signoff sim signoff/acaphi.toml interp --corner ss --out build/s18-interp`, 459 CPU-s), transistors:

| Figure | ce6406a | Now | Plan |
|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 at ss |
| inl_deg | 6.849° | 6.432° | 15° at ss, goal 6° |
| pi_swing_v | 0.3155 V | 0.3467 V | 0.30 V at ss |
| c2c_duty_error_pi_ps | **1.627 ps** | **1.951 ps** | 1 ps (plan, no row) |
| c2c_duty_error_div2_ps | 0.540 ps | 0.267 ps | 1 ps (plan) |

The c2c duty error behind pi was already above the plan's 1 ps on the cells of ce6406a (interp.md's 0.980 ps is from a1c5955, before the elastic rx_deser), and the new bias adds 0.32 ps. It comes from one cell: c2c_di, whose outputs d0 and d180 carry rx_deser's unequal write-clock loads, reads -0.98 to -1.95 ps over its 16 codes while the other three stay within ±0.65 ps. c2c's amplifier tails sit 127 mV below vdsat at ss with 0.71 of their current (tails bench). The phase table's deck enables its tails at 20 ps and steps the codes from 2 ns, so before, the codes ran on a bias still several percent short; with the faster loop they run on the settled bias, and pi swings more, which lowers c2c's input common mode. To split the causes we ran the same bench once more outside signoff with this rx_bias and the div2 of ce6406a (490 CPU-s): 6.924°, 0.3317 V, 2.000 ps behind pi and 0.141 ps behind div2. The larger error behind pi therefore follows the bias, not div2's new swing. c2c's headroom and duty are the c2c work.

The model bench at ss (`signoff sim signoff/acaphi.toml model --corner ss --out build/s18-model`, model on the bench's own tables, the phase table the interp run above made, 909 CPU-s), against the README's CI run of 8784aac:

| Figure | Before | Now |
|---|---|---|
| Trained data code, edge code, write phase; centring codes | 13, 4, 0; 15 | 12, 3, 0; 15 |
| Data code from the widest clean margin, circuits' release; worst of 8 | 0; 1 | 1; 2 |
| Buffer fill | 398 ps | 400.5 ps |
| Latency, circuits' release; worst of 8 | 5.22; 5.47 | 5.228; 5.478 word clocks |
| Clean margin; margin at 1e-12 | 0.615; 0.403 UI | 0.557; 0.368 UI |
| Worst eye by peak distortion | 297.4 mV | 297.5 mV |

Slicer 0, clocked by c2c_di's d0, has the least clean margin (0.557 UI against 0.626-0.706 for the other data slicers). We take the fall in margin to come from c2c_di's duty error, which spaces d0 and d180 unevenly; this was inferred from the tables, not separated by a run. scan_distance (1 code, row at most 1) and latency still meet their rows, with no room left on scan_distance.
