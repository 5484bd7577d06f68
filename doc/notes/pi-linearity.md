# pi: even code steps at every corner

The interpolator bunched its codes in mid quadrant: over codes 0 to 16 the d0 clock moved by 1.1 to 28.8 ps a code at ff and 1.5 to 16.6 ps at tt, against 3.906 ps ideal (phase tables of the CI run of e572401, transistors). We rebuilt the cell as a gate-filtered mixer and a limiting buffer. Its resistive gate filter has since given way to rounding by capacitance (pi-rounding.md), because its resistors carried most of the cell's jitter.

## Design

- Each pair gate sits behind 20 kΩ·rfactor on each side and a 40 kΩ·rfactor shunt between the two gates. That halves div2's swing, and with the 48-fin gate it rounds the edges near 4 GHz. The pair then steers through most of the 62.5 ps between I and Q instead of a few ps.
- The pairs have 48 fins, not 24. At 5 µA a fin they run in weak inversion, so a pair's gain follows its share of the tail current. With 24 fins and a small gate swing the mid codes crowded instead (a1 to a3 below).
- The mixer keeps its 1.2 kΩ·rfactor loads and 3 fF·cfactor filter. It now swings only 0.15-0.25 V, because its pairs never switch fully.
- We did not try source degeneration. The unit tails steer current between the pairs, so a fixed resistor between split sources would give each pair nearly the same transconductance at every code, and the weights would act only through clipping.
- A CML buffer restores the swing: a 32-fin LVT tail on ntail, 48-fin SLVT pairs and 1.4 kΩ·rfactor loads. outp follows mixp. The tail, the unit tails and the crossbar are unchanged, and so are the ports.

### Why the pole alone failed, and how this avoids it

Three earlier attempts slowed the output with a larger filter or load (pi-interpolation-bunching.md; listed as interp-pole on signoff/pending until this cell). The filter cut the mid-code swing at ss, and at ss the mixer has no headroom to win it back: a larger load or tail current pushes the pair that carries the current into triode. We now do the linearising at the pair gates, where it costs no headroom. The swing row is then met by the buffer, whose output does not depend on how far the mixer's pairs switch. The mixer's own pole is left where it was.

### Cost

- Supply: the buffer adds about 340 µA a cell at tt (its tail is the size of div2's output buffer), 1.4 mA for the four cells. We estimate 0.06 pJ/bit more at 16 Gb/s, which takes the interpolator and slicer clock share from 0.098 to about 0.16 pJ/bit against 0.20. This is an estimate; the lane was not run.
- div2's outputs see the gate networks as a differential load of 86 kΩ a cell (two 20 kΩ, the shunt and the crossbar). With four cells on each output that is about 9% of div2's buffer load at DC. The pair gate capacitance now hangs behind 20 kΩ, so div2 sees less capacitance than before.

## Causes of the bunching

- div2's buffers swing about 0.37 V differential, and a 24-fin pair at 10 µA a fin is linear over a small part of that. Each pair's current switched in a fraction of div2's 33 ps edge, so a weighted sum of I and Q stayed with the stronger input until the weights were nearly equal.
- The c2c behind the cell adds delay where the mixer's output crosses slowly, which is the middle of the quadrant. This leans the error towards Q: at tt the d0 steps of the old cell peak at codes 6 to 8, while the zero crossings of the pi output itself peak at 7 to 8 (25.5 ps, scratch run base_tt).
- At ff the devices switch fastest and the resistors and capacitors are at 0.8, so both effects are strongest there.

## Attempts

Scratch deck: `build/scratch/run.sh` (not committed). rx_clkrx from the bench's ideal 8 GHz clock (`bench_clock`), div2 released at 1 ns, and the RX part of `benches/interp/clock_path.sh` in spread mode: the four pi cells a quadrant apart and stepped through 16 codes, their c2c, the eight slicers and rx_deser's clock inputs. Cells and headers are those of the CI run of e572401, with the pi cells replaced. Phases, swing and INL come from the bench's own awk steps. All figures are transistors. A run takes 270-480 CPU-s.

At tt the scratch deck gives the old cell's d0 steps to 0.1 ps of the CI phase table (16.5 against 16.6 ps at code 7 to 8, 12.0 against 11.9 at code 6 to 7).

| Run | Change from the old cell | Corner | Largest step (64 codes) | INL d0 | Least swing |
|---|---|---|---|---|---|
| base_tt | none | tt | 16.68 ps | 17.32° | 0.392 V |
| base_ss | none | ss | 8.88 ps | 9.56° | 0.309 V |
| a1_tt | 40k series, 40k shunt at the gates | tt | 7.03 ps | 9.26° | 0.158 V |
| a2_tt | 20k series, 40k shunt | tt | 6.82 ps | 7.61° | 0.222 V |
| a3_tt | 12k series, 60k shunt | tt | 7.81 ps | 8.48° | 0.283 V |
| c2_tt | a3 with 48-fin pairs | tt | 7.75 ps | 7.13° | 0.255 V |
| c1_tt | a2 with 48-fin pairs | tt | 5.79 ps | 4.79° | 0.204 V |
| c1_ss | same | ss | 6.11 ps | 5.04° | 0.145 V |
| d1_ss | a3 with 1.6k loads | ss | 6.33 ps | 7.09° | 0.173 V |
| e1_tt | compensated divider of one half (100k and 3 fF series, 200k and 0.8 fF shunt) | tt | 8.91 ps | 10.54° | 0.242 V |
| e2_tt | compensated divider of about 0.65 | tt | 12.64 ps | 14.15° | 0.296 V |
| f1_tt | c1 and a buffer with 1.1k loads | tt | 5.84 ps | 4.62° | 0.330 V |
| f1_ss | same | ss | 6.70 ps | 5.50° | 0.260 V |
| g1_ss | f1 with 1.4k buffer loads (the cell) | ss | 6.20 ps | 4.91° | 0.315 V |
| g2_ss | f1 with 1.3k buffer loads and 1.5k mixer loads | ss | 6.05 ps | 6.83° | 0.214 V |
| g1_tt | the cell | tt | 5.86 ps | 4.56° | 0.407 V |
| g1_ff | the cell | ff | 8.42 ps | 7.28° | 0.453 V |
| h1_ff | g1 with 28k series and 56k shunt | ff | 6.59 ps | 4.94° | 0.447 V |
| h1_ss | same | ss | 6.46 ps | 4.78° | 0.294 V |
| h2_ss | h1 with 1.6k buffer loads | ss | 6.26 ps | 4.54° | 0.318 V |
| h2_ff | same | ff | 6.53 ps | 5.02° | 0.480 V |
| base_ff | none | ff | 28.87 ps | 22.98° | 0.442 V |

What we learnt:

- A resistive divider alone narrows the bunching but loses the swing, and with 24-fin pairs at small gate swing the gain no longer follows the weights: a1 has its large steps at the quadrant's ends (5.8-7.0 ps) and 2.0 ps steps in the middle.
- The rounding matters more than the division. A frequency-flat (compensated) divider of the same ratio left 8.9 ps steps (e1); the plain divider, which low-passes with the gate, gave 6.8 ps (a2).
- More mixer load does not buy swing at ss (d1, g2): the mixer's pairs go into triode. The buffer does (f1 to g1).
- A longer gate filter meets the step target at ff (h1_ff, 6.59 ps) but takes the least swing at ss to 0.294 V (h1_ss), so we kept g1.

## Results

The cell as committed is g1.

d0 steps over codes 0 to 16 in the scratch deck (transistors, runs named above, ideal 3.906 ps):

| Corner | Old cell | New cell |
|---|---|---|
| tt | 1.5 1.8 2.1 2.6 3.5 5.5 12.0 16.5 4.2 2.5 2.0 1.7 1.5 1.4 1.4 2.3 (base_tt) | 3.0 3.6 3.8 4.9 5.7 5.8 4.8 3.9 3.5 3.1 3.2 3.1 3.0 3.0 3.4 4.6 (g1_tt) |
| ss | 2.4 2.7 3.3 4.1 5.5 7.7 8.7 6.1 3.9 3.0 2.5 2.4 2.2 2.1 2.2 3.6 (base_ss) | 4.2 4.9 5.0 4.9 4.6 3.8 3.4 3.5 2.8 2.9 2.9 3.3 3.0 3.4 4.0 5.5 (g1_ss) |
| ff | 1.2 1.2 1.6 1.9 2.5 3.9 8.6 28.8 3.9 1.9 1.4 1.3 1.2 1.0 1.1 1.1 (base_ff) | 2.3 2.8 3.0 3.7 4.7 7.0 8.3 5.6 3.9 3.3 3.0 2.8 2.7 2.5 2.7 4.0 (g1_ff) |

The interp bench at ss, the whole clock path from the TX through the channel over 64 codes (`signoff sim signoff/acaphi.toml interp --corner ss --out build/interp_ss`, transistors, schematic netlists, 830 CPU-s):

| Figure | New cell | Old cell (CI run of e572401) | Limit |
|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 at ss |
| inl_deg (worst of d0, d90, e0, e90) | 5.23° | 9.94° | 15° at ss, goal 6° |
| pi_swing_v | 0.3155 V, code 13 | 0.3094 V | 0.30 V at ss |
| c2c_duty_error_pi_ps | 0.831 ps | | 1 ps (plan) |
| c2c_duty_error_div2_ps | 0.625 ps | | 1 ps (plan) |
| d0 steps, codes 0 to 16 | 4.5 4.7 5.0 5.2 4.4 3.9 3.7 3.0 3.0 3.2 2.8 3.1 3.6 3.1 3.6 5.9 | 2.4 2.7 3.3 4.0 5.6 7.8 8.6 6.2 4.0 3.1 2.5 2.3 2.3 2.2 2.1 3.7 | 7.8 ps (target) |
| d0 steps over 64 codes | 2.73 to 5.87 ps | | |

The trained driver codes were zp 14 and zn 13, as in the CI run. The c2c duty error behind pi rose from 0.49 to 0.75 ps in the scratch deck at ss (base_ss, g1_ss); in the bench it is 0.831 ps against the plan's 1 ps.

The same bench at tt and ff, whose rows are judged at ss only (`signoff sim signoff/acaphi.toml interp --corner tt` and `--corner ff`, `--out build/interp_tt` and `build/interp_ff`, transistors, 756 and 787 CPU-s):

| Figure | tt | ff |
|---|---|---|
| nonmonotonic_steps | 0 | 0 |
| inl_deg | 4.71° | 7.34° |
| d0 steps, codes 0 to 16 | 3.2 3.3 4.0 5.0 5.7 5.8 4.7 4.1 3.4 3.2 3.2 3.0 2.9 3.3 3.0 4.7 | 2.4 2.7 3.1 3.7 4.7 6.8 8.6 5.5 3.9 3.4 2.9 2.8 2.6 2.6 2.7 4.0 |
| d0 steps over 64 codes | 2.80 to 6.01 ps | 2.43 to 8.60 ps |
| pi_swing_v | 0.4102 V | 0.4529 V |
| c2c_duty_error_pi_ps | 0.938 ps | 0.977 ps |
| c2c_duty_error_div2_ps | 0.815 ps | 0.917 ps |
| driver codes zp, zn | 7, 7 | 1, 1 |

The CI run's tables of the old cell had 16.6 ps at tt and 28.8 ps at ff as their largest first-quadrant steps. The c2c duty error behind pi is within 0.06 ps of 1 ps at tt and ff.

## Not done

- ff misses the 7.8 ps target: 8.60 ps at codes 6 to 7 and 7.34° of INL in the interp bench at ff (8.42 ps in the scratch deck). There the resistors and capacitors at 0.8 make the gate filter 36% faster. The longer filter of h1 meets it at ff but loses the swing at ss. h2, h1's filter (28k and 56k) with 1.6 kΩ buffer loads, gave 6.26 ps, 4.54° and 0.318 V at ss in the scratch deck and 6.53 ps, 5.02°, 0.480 V at ff.
- h2 through the interp bench (`signoff sim signoff/acaphi.toml interp --corner C --out build/h2_C` on a work tree with h2's values, the phase table maker with the replayed forwarded clock, transistors): at ss 4.91°, 0 non-monotonic steps, 0.3178 V, d0 steps 2.7 to 5.8 ps, but 1.067 ps of c2c duty error behind pi against the plan's 1 ps; at tt 3.54°, 0.4286 V, steps 2.9 to 5.4 ps, duty 0.939 ps. The ff run stopped in the phase table's record step on a crossing at the record's edge, since mended (phases-cpu.md). The cell stays g1, which holds the plan's duty target at ss.
- The interp bench was run at tt, ss and ff, not at the crossed corners.
- The lane, the model bench and the div2 bench were not rerun with the new cell. The phase table moves, so the trained codes will move too.
- The half-rate mode, the crossed corners and the doubled wire load were not run. The behavioural view `cells/behavioural/pi.sp` still models the old cell's delay.
