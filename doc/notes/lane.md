# Lane bench

The lane bench (`benches/lane/lane`, the command bench `lane` of signoff/acaphi.toml) runs the whole slice on transistors at one corner. It takes the cells from `$SIGNOFF_NETLIST`, so every block in the deck is the transistor cell that signoff lists, and the channel from `benches/channel/channel.sp`.

## Deck

- TX: the bench's 8 GHz CML system clock through 50 Ω, an `rx_bias` for the TX tails, `div2`, two `c2c` for ck0..ck270, `clkdiv` for the 2 GHz word clock, four `tx_ser2`, the data `tx_mux4` and `tx_driver`, and the forwarded clock as two more `tx_mux4` and `tx_driver` on 1010 and 0101.
- Channel: `channel_data` with both neighbours driven by PRBS9 and PRBS11 through 45 Ω with 15 ps edges, and `channel_clock`. Pads are in the channel model.
- RX: `rx_bias`, `rx_amp`, `rx_clkrx`, `div2`, four `pi` cells (data I and Q, edge I and Q), six `c2c` (four slicer clock pairs, two for the fixed clocks), eight slicers at trim 16 and `rx_deser`. Each output of `rx_deser` is loaded by 0.5 fF for the gearbox's flip-flop.
- Bench sources reach only the IP's edges: the TX words (2 GHz, 15 ps edges, 200 Ω), the system clock, the static code, trim and select lines (1 kΩ from tied rails), the enable and the resets. Each block group has its own supply source, so the energy is split by block.

## Steps at a corner

1. A TX run finds the first rise of the TX word clock ck2 and of the RX clock receiver's output. The words are timed half a 2 GHz cycle from ck2, and the RX divider's reset is released half an 8 GHz cycle after a clock receiver rise.
2. Eight clock runs (no data, no neighbours, no deserialiser) put the four interpolator cells on codes r, r+16, r+32 and r+48 for even r, and measure every slicer clock's delay after the TX ck0 and after the run's own fixed clock f0, modulo 250 ps. The odd codes are taken halfway between their neighbours. One more run of the whole deck gives the eye's phase against ck0.
3. The data code puts a data slicer's clock (plus a 5 ps decision instant) nearest the eye's centre, modulo a UI, the edge code is the data code minus 8, and `sel` follows the deserialiser's rule, sel = round((τ + 125 ps) / 62.5 ps) mod 4, with τ the slicer output's transition after f0. This code choice stands in for training until the logic and the link model exist, and the bench prints a note saying so.
4. The whole deck runs with those codes for 10.6 ns. The deserialiser's 8 data bits are sampled on every falling edge of its ck2 after the first words have had time to arrive, compared with the PRBS7 sent, and the bench prints prbs_errors and prbs_bits, the amplifier's eye, the energy per bit overall and by block group, and the edge slicers' vote balance.

## Failures met while closing the lane

- **Operating point with every tail on.** The whole deck's operating point did not converge with the CML tails enabled. Cause: the CML latches and dividers with their tails on give Newton no good start. Fix: the deck's enable line is low at the operating point and rises at 20 ps, as in the clock path's own bench.
- **Source stepping alone.** The slicer's bench found its operating point by source stepping alone (`.options noopiter gminsteps=0`), but with the TX in the deck source stepping and the transient fallback both failed. Fix: the lane uses ngspice's default sequence, which converges by gmin stepping. `run_spice` no longer fails a run on a recovered "singular matrix" warning, only on an error, an abort or a step that became too small.
- **Starting from zero.** Starting the transient from zero (`uic`) with ramped supplies left vref 20 ns from settling, because of its 1 pF decoupling behind 20 kΩ. Fix: the deck starts from the operating point.
- **The RX divider started on another edge.** Runs of the same corner had every RX clock 125 ps apart at the same code: first the whole deck against the clock-only deck, then, after the release was moved half a cycle clear of the clock receiver's rising edge, one clock-only run (codes 0, 16, 32, 48) against the others. The cause is not found. A likely one is that the forwarded clock had run for only about one cycle before the release, so the divider's latches had not reached their reset state. Fixes: the release now comes three clock cycles later, and the code choice no longer depends on the start. Each code's phase is also kept against its own run's f0, which moves with the divider, and the data code is chosen modulo a UI, which a 125 ps move leaves alone. Whether the divider now starts on the same edge in every deck is still open, and it bears on design-review finding R2.
- **The eye counted bits sent before the first word.** The first eye closed at -12 mV. Cause: the eye window began before the first word reached the RX, and the line still carried the words' initial level. Fix: the eye, sampling and comparison windows begin a fixed time after the first word.

- **A stale first bit.** The first lane at tt had 1 error in 136 bits, on the first bit compared. Cause: the comparison began with the first word, and the TX's first slot after its clocks start carried a stale bit. Fix: the comparison begins one word later and the run is 0.5 ns longer, so it still compares 136 bits.

## Results

| Corner | PRBS7 errors, bits | Amplifier eye | Energy | Codes (data, edge, sel) | Run |
|---|---|---|---|---|---|
| tt | 1 in 136, the first bit (see above) | 331 mV, 0.756 UI | 0.673 pJ/bit | 28, 20, 1 | make lane-views at tt, transistors, before the later window |
| ss | 1 in 128, the last bit | 170 mV, 0.424 UI | 0.477 pJ/bit | 56, 48, 3 | make lane-views at ss, transistors, before the later window |
| ff | 1 in 136, the first bit (see above) | 363 mV, 0.884 UI | 0.925 pJ/bit | 19, 11, 0 | make lane-views at ff, transistors, before the later window |

Energy by block group at tt (pJ/bit): TX data 0.087, TX clock pair 0.289, TX clock generation 0.060, amplifier and bias 0.064, clock receiver and div2 0.051, interpolators and slicer clocks 0.096, slicers 0.011, deserialiser and fixed clocks 0.014. The edge slicers' vote balance was -1 at tt, -0.33 at ss and +1 at ff: with the interpolator's bunched steps, the edge code 8 below the data code is not half a UI early. The signoff run after the window change (CI's `signoff run`, transistors) gave 0 errors in 136 bits at tt and ff and 1 in 128 at ss, with the same codes and eyes, and 0.671 pJ/bit at tt; the README has them.

## Interpolator steps in the lane

In the lane at tt the interpolator's steps bunch: codes 2 to 6 span 12.7 to 24.9 ps after ck0 and code 8 sits at 62.5 ps, so about 37 ps of each quadrant has no code (lane at tt, clock runs, transistors). The block bench, with sine-like 4 GHz inputs, gave 6.2 degrees of INL at ss. In the lane div2's buffered outputs are nearly square, and a mix of square waves moves its crossing little until the weights are near equal. The lane still finds a code within a few ps of the eye's centre, because the eye is wide, but the interp rows will fail on this until div2's edges into the interpolator are slowed or the interpolator's filter is raised. The interp bench should drive the interpolator from div2, not from sine sources.

## Not done

- The lane was not closed on behavioural views first with one block swapped at a time. The behavioural slicer stopped on a time step too small at its latch node, and the transistor cells were ready at the same time, so the lane was closed on transistors directly. The behavioural views remain in `cells/behavioural/` and `make lane-views BEHAVIOURAL="..."` runs the lane with any of them.
- The codes come from measured phases, not from training by the logic.
