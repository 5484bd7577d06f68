# div2

div2 divides the 8 GHz CML clock from rx_clkrx by two and gives 4 GHz I, Ib, Q and Qb for the four pi cells and the fixed-phase c2c pair. The same cell makes the TX phases from the bench's 8 GHz clock.

| Port | Level | Use |
|---|---|---|
| ckp, ckn | CML | input clock, 3.5 to 10 GHz |
| rst | CMOS | high holds i low; i first rises on the 2nd rising edge of ckp after the one that took the release |
| half | CMOS | doubles the slew bank for half rate |
| en | CMOS | low turns every tail off |
| i, ib, q, qb | CML | half the input rate, q lags i by a quarter period |
| nbias | bias | from rx_bias |

## Design

- Two CML latches in a loop. The master is transparent while ckp is low and tracks the slave's inverted output, the slave is transparent while ckp is high and tracks the master. i comes from the slave and q from the master, so q changes half an input period after i.
- Each latch is a 16-fin LVT tail under the local tail gate, a 32-fin SLVT clock pair and 48-fin SLVT track and hold pairs, with 2.0 kΩ·rfactor (32 kΩ/16) loads, so that the tail stays in saturation at ss with the passives at 0.8 (div2-tail-headroom.md). The LVT clock pair of 16 fins and 43 kΩ/16 loads of an earlier version left the tail 68 mV below vdsat there. With the common node higher, the off SLVT clock device now carries at most 3.4% of the tail once the clocks are 0.3 V apart at ss with the passives at 0.8, where a 16-fin SLVT pair of an earlier version passed 14-16% (see Resistors low at ss).
- Two CML buffers drive the outputs, each a 32-fin LVT tail, a 48-fin SLVT pair and 1.2 kΩ·rfactor (38 kΩ/32) loads. Driven directly, the four pi cells' 24-fin pairs and sign gates held the latches to 0.28-0.29 V at ss (see div2-swing.md). The pair has 48 fins rather than 32 so that its common node stays high enough for the tail at ss with the resistors low. The pi gate filters load i to ib with about 20 kΩ, a tenth of the swing, so the loads are above the contract's 30 kΩ/N.
- I and Q see the same buffer and load, so quadrature stays within 0.12 ps.
- A slew bank of 12 fF·cfactor on each output slows the edges into the pi cells (see pi-interpolation-bunching). With the pi and c2c inputs the 10-90% edge of i - ib (between ±0.24 V) is about 47 ps at ss and 30 ps at ss with the passives at 0.8, from the release.data of `signoff sim signoff/acaphi.toml div2 --corner ss` (transistors); the bank is most of the load. Square edges made the interpolator's codes bunch at the quadrant ends.
- half switches the same bank in again through a 16-fin NMOS (about 400 Ω), so the edges keep their share of the period at 2 GHz out.
- en passes nbias to every tail through a transmission gate and grounds the tail gate when low.

## Reset

rst passes two static CMOS flops in series, both on a CMOS copy of ckp made by an 8-fin mirror-loaded pair and two inverters. The second flop's output (hold) steers the master's tail into one side through a 32-fin SLVT device beside the clock pair (twice a clock device), so the master holds 0 whatever the clock does and i stays low.

When rst falls, the first flop takes it on a rising edge of ckp, the second flop lowers hold on the next one, the master loads 1 in the low phase that follows, and i rises on the rising edge after that. hold moves about 35 ps after the ckp rise at ss and 25 ps at tt, while ckp is still high and the master is opaque (see div2-release-race.md). hold carries 0.5 fF·cfactor of trim, which delays it by 1 to 3 ps from ff to ss (see Resistors low at ss). A release inside the first flop's aperture costs one input cycle (see div2-start-edge.md). The flops are static, so a parked clock keeps the reset state. The slave carries the same force device with its gate at vss, so both latches are loaded alike.

## Results

The `div2` bench (`benches/div2/div2`) drives rx_clkrx from the bench's 8 GHz clock (0.5 V a side around vdd/2, 50 Ω, 15 ps edges, 150 fF pads). div2's outputs drive the four pi cells at codes 8 and 24 and the two fixed-phase c2c. The pi cells drive their c2c, and those drive the eight slicers' clock inputs. The fixed clocks drive the first stages of rx_deser. rst is released 8 times in one run, the first at 0.5 ns and each later one 7 1/8 input cycles after the last, so the releases walk over one input cycle in eighths. Each is held low for 4 cycles. The bench finds, for each release, the ckp rise on which the first flop took it, the fall of hold, and the first two rises of i before hold rises again. It counts a miss where one of them is missing, where i does not divide by two after its start, or where i rises while the force is on.

| Figure | tt | ss | ff |
|---|---|---|---|
| releases | 8 | 8 | 8 |
| start edge, least and most | 2, 2 | 2, 2 | 2, 2 |
| misses | 0 | 0 | 0 |
| ckp rises from the release instant to the start | 3, 3 | 3, 3 | 3, 3 |
| hold falls after the ckp rise, ps | 25.5 | 34.8 | 19.9 |
| time left before ckp falls, ps | 37.5 | 28.1 | 43.0 |
| i - ib, settled, last release, V | 0.366 | 0.324 | 0.396 |
| CPU-s | 315 | 297 | 322 |

`signoff sim signoff/acaphi.toml div2 --corner CORNER`, transistors, with the cells as they are now. The swing is the smallest of the settled peaks of |i - ib| while the last release divides (7.1 to 7.4 ns), from the run's release.data. Before the change for the resistors low at ss, the same bench gave 23.7, 31.9 and 18.7 ps of force lag and 39.2, 30.9 and 44.2 ps left (266, 298 and 247 CPU-s). An earlier version of the bench, with 10 1/8 cycles between releases, 6 low and the first at 1 ns, gave the same figures at 411, 454 and 407 CPU-s.

With the latches and the bias of div2-tail-headroom.md the bench at ss (`signoff sim signoff/acaphi.toml div2 --corner ss --out build/s18-div2`, which also runs ss with the passives at 0.8) gave 2nd-edge starts and 0 misses at both, 34.6 and 32.3 ps from the ckp rise to hold's fall, 28.5 and 30.6 ps left, div2_swing_v 0.3126 and 0.3043 V, at 221 and 205 CPU-s. The bench now holds nbias at its operating point until 0.2 ns (benches/common/nbias_hold.sh), and div2_swing_v is the least peak of |i - ib| and |q - qb| over every half cycle from the first release on while hold is low, but each start's first (benches/div2/swing.awk). tt and ff were not rerun.

The start edge counts ckp rises after the one that took the release (see div2-start-edge.md). No release of these runs fell inside the first flop's aperture, so each started on the 3rd ckp rise after the release instant.

The figures of the first cut (one flop, no slew bank) for swing, duty, quadrature and current at 3.5, 8 and 10 GHz came from a block bench that has been removed. They were not rerun with the synchroniser and the slew bank: swing 0.326 V, duty error -0.02 ps and quadrature error -0.10 ps at ss and 8 GHz, and 1.02 mA at tt.

We did not run the wake time from tail enable to full swing at ss, a mismatch run, the 3.5 GHz half-rate or 10 GHz inputs in the div2 bench, or the half-rate bank.

## Resistors low at ss

At ss with rfactor and cfactor 0.8 (`--corner ss --at rfactor=0.8 --at cfactor=0.8`, a crossing the specification allows) the bench missed release 1: i rose once, then i and q decayed to 0 V. The other releases started but swung 0.27 V (doc/notes/crossed-corners.md).

### Cause

rx_bias gives 1.5 times the locked-ss unit current there, on the same slow devices. We saved the latches' nodes and device currents in a copy of the bench deck (same netlist, transistors, first 2.6 ns):

| Latch, hold phase | Locked ss | ss, passives 0.8 |
|---|---|---|
| tail current | 110-114 µA | 149-154 µA |
| common node | 0.20-0.23 V | 0.175-0.18 V |
| tail vds against vdssat | 0.21 against 0.164 V | 0.177 against 0.198 V |
| clock device on, vds against vdssat | 0.064 against 0.216 V | 0.077 against 0.26 V |
| clock device off (SLVT), share of the tail | 7-13% | 14-16% |
| hold pair, on and off side | 92 and 1.5 µA | 114 and 20 µA |

- The tail leaves saturation and gives about 150 µA, and 150 µA in 1.92 kΩ is below 0.30 V at best.
- The clock device that should be off still conducts, more than at the locked ss, because the clock's low level is only 0.2 V above the low common node. It feeds the idle pair, whose gates move against the held data, and the hold pair no longer switches fully. In the stalled state both latches sit balanced, 62 µA a side in the hold pair.
- The on clock device is in triode at both corners, as designed. More fins on it do not help: 32-fin clock devices (with a 64-fin force) loaded rx_clkrx, whose swing at the latch fell to 0.23 V, the off device then took 22% of the tail, and the divider stalled sooner.
- rx_bias adds to it. In this bench nbias is 24 mV below its DC value (0.442 against 0.466 V) at release 1 and recovers with a time constant of about 3 ns, 3.6 mV short at release 8. At this crossing its replica also holds I·R at 0.292 V rather than 0.306 V (tap 7 mV above target, DC operating point). Both cost the locked ss too: there i - ib is 0.266 V at release 1 and 0.307 V at release 8 before this change.

### Fix

- LVT clock pairs. The off device then carries 4-6% of the tail at the crossing, and the hold pair switches fully (135 and 4 µA). This alone started every release, at 0.273 V, and cost 0.25 ps of delay at tt.
- Latch loads 2.7 kΩ·rfactor (43 kΩ/16) in place of 2.4 kΩ, for 0.30 V from the triode tail.
- Buffer pairs of 48 fins in place of 32. At the crossing the buffer's common node rises from 0.21 to 0.24 V and its tail gives 368 µA rather than 353 µA. With 32 fins i stayed at 0.284-0.295 V there in six variants of the latch.
- 0.5 fF·cfactor on hold. The slower latches put i's rise about 2 ps later after ckp's rise at tt and ff. When a release falls in the first flop's aperture it starts one cycle late, and the bench then needs i's second rise before hold rises again at the end of the 4 low cycles. That margin was 1.4 ps at tt and 1.3 ps at ff, and the first attempt lost it (release 3 at tt, i 4.1 ps after hold).

The tail still leaves saturation in the hold phase, at the crossing (0.14-0.15 V against 0.206 V) and now at the locked ss too (0.149 against 0.172 V). The latch swings 0.307 V at the crossing and 0.341 V at ss at release 8.

| Figure (div2 bench) | tt | ss | ff | ss, passives 0.8 |
|---|---|---|---|---|
| start edge, least and most | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| misses | 0 | 0 | 0 | 0 (1 before) |
| force after the ckp rise, ps | 25.5 (23.7 before) | 34.8 (31.9) | 19.9 (18.7) | 32.5 (30.5) |
| time left before ckp falls, ps | 37.5 (39.2) | 28.1 (30.9) | 43.0 (44.2) | 30.2 (32.2) |
| hold rise less i rise after a ckp rise, ps | 1.0 (1.4) | 4.3 (4.1) | 0.4 (1.3) | 13.7 |
| i - ib at release 8, V | 0.366 (0.357) | 0.324 (0.307) | 0.396 (0.387) | 0.307 (0.269) |
| latch swing at release 8, V | | 0.341 (0.322) | | 0.307 |
| i - ib, 20-80% edge, ps | 33.0 (32.0) | 39.5 (37.5) | 26.5 (25.5) | 22.5 |

- Bench figures: `signoff sim signoff/acaphi.toml div2 --corner C` with `--out build/crossed/div2_tt2`, `div2_ss2`, `div2_ff2`, and `--corner ss --at rfactor=0.8 --at cfactor=0.8 --out build/crossed/div2_cross2`, transistors. Swings, edges and the hold-less-i margin come from each run's release.data and crossings.txt.
- Figures in brackets are the cells before the change: the locked-corner lags from the table above, the crossing's from the same bench (`--out build/crossed/div2_base`), the rest from copies of the same bench deck with internal nodes saved (transistors).
- The latch swing comes from copies of the bench deck with the new cells and internal nodes saved.
- duty at ss: clkrx_duty_error 0.138 ps and div2_quadrature_error 0.062 ps (`signoff sim signoff/acaphi.toml duty --corner ss --out build/crossed/duty_ss2`), where the owners' latest runs before the change gave 0.156 and 0.032 ps. At the crossing (`--out build/crossed/duty_cross2`) 0.121 and 0.105 ps, where the RX div2 stalled before.
- ss with rfactor 0.8 alone (cfactor 1.2, `--out build/crossed/div2_r08_2`), which missed releases 1 and 2 before: 0 misses, force margin 26.9 ps, i - ib 0.302 V at release 8.

The attempts and the scratch variants are listed in crossed-corners.md. We did not rerun the interp bench. The buffers' edges at ss are 2 ps slower and their swing 17 mV larger, and the pi rows at ss depend on them.


## The release deck at ff behind the gate-filtered interpolators

In CI's run of a1c5955, the first with the gate-filtered pi cell (pi-linearity.md), the div2 bench at ff stopped: `Timestep too small; time = 3.0155e-09 ... trouble with node "tie_high"`, inside the third release's reset, so none of its ff rows was measured. tt, ss and ss with the passives at 0.8 passed. The same deck run alone stopped at the same instant, so it is repeatable. Gear integration and a charge tolerance of 1e-16 (ngspice's own is 1e-14) each carried it through; ngspice's own trapezoidal steps with a 1 ps step limit were still running when we stopped them.

Cause: not found beyond the solver. The failure is a collapse of the trapezoidal time step, not a divider that stops: with the tighter tolerance every release at ff starts on the 2nd edge.

Fix: the release deck takes `chgtol=1e-16`, a tighter tolerance, not a looser one. `signoff sim signoff/acaphi.toml div2` then gave the same figures to the last digit at tt, ss and ss with the passives at 0.8 as that CI run (force margins 37.43, 28.07 and 30.23 ps), and at ff 0 misses, every start on the 2nd edge and a force margin of 43.05 ps (transistors).

## The release window at ff behind the resized latches

In the clean-clone CI of 4d0b7a9 (div2's latches with slvt clock devices and 48-fin pairs, rx_bias's stacked replica, pi rounded by capacitance) the div2 bench at ff counted release 3 as a miss: "no second rise of i". The divider did divide: i rose at 2688 ps and again at 2934 ps. But the bench's reset, low for 4 input cycles a release, rose at 2789 ps, 0.7 ps after a ckp rise. Its synchronised return ended the force window at 2933 ps, 1.5 ps before the second rise. The bench asks for that rise inside the window. The product's reset stays low after a release until idle, so the 4-cycle pulse is the bench's own, and it was too short at ff.

Fix, first try: each release low for 5 input cycles, 7 apart as before. At ff that gave 0 misses (`signoff sim -j 1 signoff/acaphi.toml div2 --corner ff`), but at ss release 6 failed: "i rose while the force was on", because the reset was back for only 2.125 cycles and release 5's division ran on into release 6's force.

Fix: releases 8 input cycles apart, each low for 5 (release_cycles and release_low in benches/interp/clock_path.sh, used only by this bench's release deck), so the reset is back for 3.125 cycles as before and the window is a cycle longer. The deck runs 1 ns longer. `signoff sim -j 1 signoff/acaphi.toml div2 --corner C` at tt, ss and ff (each with its passives-low setting, transistors, sources after 4d0b7a9): every release starts on the 2nd edge with 0 misses at all six settings; the swing figures are the same to the digit as in the CI run (0.2567 V at ss), and the bench took 211-243 CPU-s a setting (three settings at once on the machine).
