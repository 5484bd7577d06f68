# pi: rounding by capacitance, and the half bit

The gate-filtered cell (pi-linearity.md) rounded each pair gate through 20 kΩ in series and a 40 kΩ shunt. Those resistors carried most of the cell's jitter, its half-rate codes bunched, and its least swing at ss with the passives at 0.8 was 0.2977 V. We now round each pair gate with a capacitance behind 5 kΩ, switch a second capacitor in with a new `half` port, and drop the shunt.

## Design

- Each pair gate is an RC: the sign gate, 5 kΩ·rfactor and a 96-fin LVT gate to vss, with the pair's own gate. The noise on a gate is kT/C of all that hangs on it, and the resistors only set how fast it rounds, so we get the same rounding from more capacitance behind less resistance.
- No shunt. A divider halves the slope at the gate but leaves kT/C as it is. For a given slope at the gate the capacitance needed is the drive's swing over twice the series resistance and the slope, whatever the shunt; the shunt only loads div2.
- The rounding capacitors are gates, not passives. With 3 fF·cfactor (run D2 below) the RC followed rfactor and cfactor both, 0.64 of tt at ff against 1.44 at ss, and ff's codes bunched to 15.6° of INL. A gate's capacitance does not follow cfactor, so the rounding spreads over the corners as the old cell's did. 96 fins match about 5 fF at ss (0.13 V of gate swing at ss, against 0.16 V with 64 fins and 0.15 V with 3 fF·1.2).
- The sign gates have 4 fins, not 2: at 5 kΩ their channel is a large part of the series resistance (1.4-1.8 kΩ at tt, 2.1-2.7 kΩ at ss with 4 fins).
- `half` switches a 7 fF·cfactor capacitor onto each pair gate through a 4-fin transmission gate, so at half rate the rounding is nearly twice as slow, as div2's half bit doubles its slew bank. A 1-fin NMOS holds each capacitor's plate at vss at full rate; an inverter makes halfb.
- Ports: `ip in qp qn si sq t0..t15 half en outp outn nbias vdd vss`. Every pi instance has it on the same net as div2's half: tie_low in the lane deck, `half_net` in `benches/interp/clock_path.sh` (high only at half rate). The behavioural view has the port too, as a load.
- The mixer, the unit tails and the buffer are unchanged.

## Jitter estimate

Scratch decks under build/scratch, not committed, all at ss. Noise: pi alone with a c2c load, its inputs from ideal sources at the balanced point of code 0 (ip = in at div2's common mode, qp and qn at div2's high and low), `.noise` of outp - outn with the default solver, integrated from 1 MHz to 100 GHz. Slope: the same code in a transient of rx_bias, rx_clkrx, div2 and the four cells with their c2c, from the bench's 8 GHz clock, at the crossings of outp - outn in the last ns. Both are transistors. With this method the old cell gives 10.45 mV over 12.44 mV/ps, 0.84 ps; the design review's estimate was 9.75 mV over 13.9 mV/ps, 0.70 ps, so our figures read about a fifth higher than the review's.

| Run | Gate network | Noise | Slope | Jitter | div2 swing (i - ib peak) |
|---|---|---|---|---|---|
| old | 20k series, 40k shunt, 2-fin signs | 10.45 mV | 12.44 mV/ps | 0.84 ps | 0.283 V |
| A | 5k, 14 fF·cfactor to vss, 2-fin signs | 6.73 mV | 5.14 mV/ps | 1.31 ps | 0.227 V |
| B | 5k, 6 fF·cfactor | 7.75 mV | 9.54 mV/ps | 0.81 ps | 0.236 V |
| C | 5k, 3 fF·cfactor | 8.63 mV | 13.73 mV/ps | 0.63 ps | 0.248 V |
| D (D1, D2) | C with 4-fin signs | 8.52 mV | 15.51 mV/ps | 0.55 ps | 0.243 V |
| E | 3k, 5 fF·cfactor, 4-fin signs | 7.79 mV | 14.13 mV/ps | 0.55 ps | 0.223 V |
| M96 (the cell) | 5k, 96-fin LVT gate, 4-fin signs | 8.12 mV | 13.25 mV/ps | 0.61 ps | 0.234 V |

- In the old cell the gate resistors carried 73% of the output noise power (runs with them noiseless), the mixer loads 6% and the transistors 22%. In D the series resistors carry 45%, the mixer loads 10% and the transistors 45%: the sign gates, pairs and buffer alone give 0.37 ps, more than the 0.35 ps we aimed at for the whole cell.
- Less resistance does not help past 5k: div2 then drives the gate capacitance through its own 1.1 kΩ and loses swing and slope (E against D). More capacitance at 5k rounds the gate more and lowers the slope as fast as the noise (A, B).
- The cell gives 0.61 ps, 27% below the old cell by the same method. We kept the slower rounding of M96 over D's 0.55 ps for ff's linearity (below).
- At half rate (bench clock of 4 GHz, half high) the cell gives 7.50 mV over 7.47 mV/ps, 1.00 ps (D: 0.96 ps); the slope halves with the edges, and the unit interval doubles.

## Failures

- Floating bank plate (D1). The first bank was a capacitor from each pair gate to a plate that an NMOS tied to vss at half rate. At full rate the plate floated on the gate's swing, went below vss and was pumped through the off switch for nanoseconds. The c2c duty error behind pi was 4.6 ps at the first step of each cell and settled to 0.5-1 ps over 16 steps (phase table at ss). Fix: the capacitor hangs behind a transmission gate and its plate is held at vss at full rate (D2: 2.2 ps at the first step, the trend of the old cell's table).
- Half-rate record (D1). The forwarded run at half rate, 5 ns, failed the record's repeat check: 0.055 ps between its last two 500 ps periods against 0.05 ps. The pads' crossings still drift by about 0.1 ps a ns at 5 ns, which would be 0.025 ps a period at full rate. Fix: the repeat bounds double with the period at half rate (0.1 ps, 4 mV), the same drift a ns.
- Half-rate record with the TX's half bank (the cell, first interp run). With the TX div2's half bit high as well, the forwarded run at ss with the passives at 0.8 moved 0.126 ps and 4.1 mV between its last two periods against 0.1 ps and 4 mV, and the interp bench stopped there. The pads' common mode had settled by 2 ns; the crossings drifted at about 0.25 ps a ns to the end. Fix: the TX div2 keeps its half bit low, since it drives no interpolator; the same record then moved 0.058 ps and 2.8 mV (scratch run X below).
- Half-rate first step (D1). With the steps from 2.0 ns as at full rate, the first step of each cell came 1.2 periods of 2 GHz after div2 started: code 0 fell 0.8 ps behind code 1 (one non-monotonic step) and the c2c duty error behind pi was 12.4 ps there. Fix: the steps start at 3.0 ns at half rate, the same 3.2 output periods after div2's start as at full rate (D2: monotonic, 1.47 ps).
- Half-rate record fit at the crossing (merged cells). In the clean-clone CI of 4d0b7a9 the interp bench at ss with the passives at 0.8 stopped in its half-rate phase table: 120 harmonics moved a p - n crossing of the replayed record by 0.0209 ps against period.awk's 0.02 ps (the full-rate tables and the half-rate one at ss passed). Fix: 160 harmonics at half rate; on the same record they give 0.0082 ps and 1.06 mV.
- Bunching at ff (D2). With 3 fF·cfactor the gate RC is 0.64 of tt's at ff, and with no divider the gate swing is full: steps of 1.5 to 15.9 ps and 15.6° of INL at ff, 8.65° at ss with the passives at 0.8. Fix: the rounding capacitors are 96-fin gates (M96: 7.12° at ff).

## Results

Phase tables of the scratch decks: `benches/tables/phases` on the cells and header of `signoff sim signoff/acaphi.toml interp` with pi replaced, driver codes 14 and 13 at ss, 1 and 1 at ff (transistors). Steps are d0's over the 64 codes, quadrant joins included.

| Run | Corner | INL | Non-monotonic | Steps | Least swing | c2c duty error behind pi, div2 | CPU-s |
|---|---|---|---|---|---|---|---|
| old cell (`signoff sim`, build/base_ss) | ss | 6.85° | 0 | 2.7-5.8 ps | 0.3155 V | 1.627, 0.540 ps | 505 |
| D1 | ss | 5.07° | 0 | 1.0-5.8 ps | 0.3495 V | 4.589, 0.287 ps | 452 |
| D1 half | ss | 5.87° of 2 GHz | 1 | -0.8-10.8 ps | 0.3537 V | 12.37, 0.811 ps | 444 |
| D2 | ss | 4.99° | 0 | 2.4-5.0 ps | 0.3514 V | 2.225, 0.175 ps | 492 |
| D2 half | ss | 4.36° of 2 GHz | 0 | 6.3-9.9 ps | 0.3509 V | 1.470, 0.607 ps | 534 |
| D2 | ss, passives 0.8 | 8.65° | 0 | 2.3-6.6 ps | 0.3473 V | 3.202, 2.315 ps | 508 |
| D2 | ff | 15.61° | 0 | 1.5-15.9 ps | 0.4619 V | 0.929, 1.025 ps | 518 |
| M96 (the cell) | ss | 5.31° | 0 | 2.7-5.6 ps | 0.3379 V | 2.461, 0.214 ps | 556 |
| M96 (the cell) | ff | 7.12° | 0 | 2.0-6.4 ps | 0.4529 V | 0.775, 1.009 ps | 563 |
| X: the cell, TX div2's half bit low | ss, passives 0.8, half rate | 6.96° of 2 GHz | 0 | 5.6-12.3 ps | 0.3420 V | 4.781, 3.730 ps | 548 |

Ideal steps are 3.906 ps at full rate and 7.8125 ps at half rate. The steps above leave out the step from code 63 back to 0, which joins the last step of one cell to the first step of the table: it is 8.2-8.5 ps at ss in every table, the old cell's included (8.32 ps), and 12.5 ps at half rate. Linearity counts it.

### Interp bench at ss

`signoff sim -j 1 signoff/acaphi.toml interp --corner ss --out build/s18` (transistors, schematic netlists, both modes; the row at the passives' 0.8 runs the crossing too):

| Figure | ss, full rate | ss, half rate | ss, passives 0.8, full rate | ss, passives 0.8, half rate | Row |
|---|---|---|---|---|---|
| non-monotonic steps | 0 | 0 | 0 | 0 | 0 at ss, both modes |
| INL | 5.311° | 4.535° of 2 GHz | 7.251° | 6.955° of 2 GHz | 15° at ss, both modes |
| d0 steps, 63-to-0 join left out | 2.68-5.58 ps | 6.04-9.80 ps | 2.75-5.52 ps | 5.6-12.3 ps | |
| least swing | 0.3379 V | 0.3442 V | 0.3258 V | 0.3420 V | 0.30 V at ss, both modes, and at the passives' 0.8 |
| c2c duty error behind pi, div2 | 2.461, 0.214 ps | 1.510, 0.534 ps | 3.080, 2.324 ps | 4.781, 3.730 ps | none (plan 1 ps) |
| bench CPU | 982 CPU-s | | 997 CPU-s | | |

Every row is met. The half-rate record at ss repeated within 0.028 ps, and its 120 harmonics fit the p - n crossings within 0.0200 ps, at that check's bound.

### Link model at ss

`signoff sim -j 1 signoff/acaphi.toml model --corner ss --out build/s18_model` on the cell (model, trained on the corner's transistor tables; its phase table is the full-rate one of the interp run at ss, shared through benches/tables/shared, and its other tables were made in the run):

| Figure | The cell | Before (README, gate-filtered cell) |
|---|---|---|
| zp, zn | 14, 13 | 14, 13 |
| data code, edge code, write phase; centring codes | 9, 1, 0; 15 | 13, 4, 0; 15 |
| scan distance from the widest clean margin | 0 codes | 0 |
| clean margin at the trained code; widest | 0.648 UI; 0.649 UI at code 57 | 0.615 UI |
| margin at 1e-12 (0.7 ps rms, worst of 8 dither records) | 0.359 UI (spread 0.008) | 0.403 UI |
| latency at the circuits' release; worst of the 8 releases | 5.23; 5.48 word clocks | 5.22; 5.47 |
| buffer fill | 402 ps | 398 ps |
| bench CPU (phase table shared, not made) | 930 CPU-s | |

The margin at 1e-12 still assumes 0.7 ps rms of clock jitter; it does not yet use pi's lower jitter.

## Not done

- pi's jitter is 0.61 ps by our estimate (about 0.5 ps on the design review's scale), not the 0.35 ps we aimed at: the sign gates, pairs and buffer alone give 0.37 ps. Cutting it further needs more slope into pi (a stronger div2 output, which the gate capacitance loads) or a quieter mixer and buffer; we did not try either.
- The c2c duty error behind pi is 2.46 ps at ss in the phase table, against 1.63 ps for the old cell and the plan's 1 ps (no row). It is largest at the first step of each cell and falls over the 16 steps, as in the old cell's table.
- tt was not run with the cell in the scratch decks; the crossed corners other than ss with the passives at 0.8 were not run.
- The jitter bench of the forwarded-clock path gives the signed-off figure; we did not run it.
