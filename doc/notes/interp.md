# Interpolator bench and phase table

The interpolators are judged behind the blocks that drive them in the lane. One stepped run carries the forwarded clock from the TX through the channel to every slicer clock, and steps all four pi cells through the 64 codes. The same run gives the link model its phase table and the `interp` bench its linearity and swing.

## Deck

`benches/interp/clock_path.sh` writes the deck (`write_codes_deck`). Cells come from `$SIGNOFF_NETLIST` and the corner from `$SIGNOFF_HEADER`.

- TX: the bench's 8 GHz CML clock through 50 Ω with 15 ps edges, an `rx_bias` for the TX tails, `div2`, two `c2c` for ck0 to ck270 and `clkdiv`. The data `tx_mux4` and `tx_driver` are held low as a load on the phases. The forwarded clock is two more `tx_mux4` and `tx_driver` on 1010 and 0101, with the driver codes tied to ZP and ZN (8 by default).
- Channel: `channel_clock` from `benches/channel/channel.sp`, pads included.
- RX: `rx_bias`, `rx_clkrx`, `div2` (released once at 1 ns), the data I and Q and edge I and Q `pi` cells, six `c2c`, eight slicers at trim 16 on a static 20 mV input, and `rx_deser` held in reset on the fixed clocks, with 0.5 fF on each of its outputs.
- Every code line (si, sq, t0 to t15 of each cell) is a bench source through 1 kΩ with 15 ps edges. Code k holds from 2 ns + k·0.5 ns, for the I cells at k and the Q cells at k + 16 (mod 64).
- The operating point is found with the tails off, and they are enabled at 20 ps (see div2-operating-point). Each node has 1 GΩ to ground for the operating point of parked tails.
- `tran` with steps of at most 2 ps. The lane found clock phases within 0.2 ps of a 1 ps step.

## Measurements

| Step | Script | What it does |
|---|---|---|
| crossings | `benches/interp/crossings.awk` | every crossing of the named columns of the wrdata file, linearly interpolated |
| phases | `benches/interp/windows.awk` | for each code, the first rise in the second half of its window, after the last TX ck0 rise, in ps modulo 250; also each clock's high time less 125 ps |
| swing | `benches/interp/swing.awk` | for each code, the smaller of max and -min of outp - outn over the second half of its window |
| linearity | `benches/interp/linearity.awk` | steps that do not advance, the 63-to-0 step included, and the INL against 5.625° a code offset by the mean error, for d0, d90, e0 and e90 |

The rise in the second half of a 0.5 ns window comes at least one 4 GHz period after the code lines moved. Taking the second rise after the code change instead failed where a code moved the edge across the window's start.

`benches/tables/phases DIR [ZP ZN]` writes `DIR/phases.table` and, under `DIR/phases/`, the deck, its log, `swing.table` and `duty.table`. The `interp` bench (`benches/interp/interp`) runs it in its own folder and prints:

| Figure | Meaning |
|---|---|
| nonmonotonic_steps | the worst of the four cells |
| inl_deg | the worst of the four cells, degrees of 4 GHz |
| pi_swing_v | the smallest settled swing of any cell at any code |
| c2c_duty_error_pi_ps, c2c_duty_error_div2_ps | the largest duty error of a c2c behind a pi cell and behind div2 |

`make pi-test` checks the measurements on tables and crossing lists with known answers (tests/cases/interp/): a 20° bump gives 19.69° of INL, the worse of two clocks is found in either order, a falling phase list gives 64 backward steps, and a missing, garbled, short or repeated row or a missing column fails.

## Results

64 codes at ss, transistors. The run is the 64-window deck above, started by `benches/interp/interp` outside signoff with the header and cells that `signoff sim signoff/acaphi.toml interp --corner ss` had written (that run had stopped at its time-out). The simulation finished, but the script stopped afterwards because `benches/tables/phases` was being edited during the run, so the tables and figures were made from its `codes.data` by the same awk steps at 07:56 (windows.awk as it then stood gave d0 phases equal to the earlier version's to the last digit).

| Figure | Result | Limit |
|---|---|---|
| nonmonotonic_steps (worst of d0, d90, e0, e90) | 0 | 0 |
| inl_deg (worst, d90) | 9.90° | 15° at ss |
| code steps of d0 | 2.13 to 8.84 ps | 3.9 ps ideal |
| pi_swing_v | 0.304 V, at code 15 | 0.30 V at ss (plan) |
| c2c duty error behind pi | 0.695 ps | 1 ps (plan) |
| c2c duty error behind div2 | 0.440 ps | 1 ps (plan) |
| CPU of the stepped run | 4046 s | |

The data and edge cells give the same phases, as they must with identical cells and loads.

## CPU

The 64-window run is too slow for CI. At ss the `interp` bench was stopped by signoff's 40-minute time-out after about 35 CPU-min of ngspice (`signoff sim signoff/acaphi.toml interp --corner ss`, machine at a load of 11 on 8 cores), and the lane bench's phase run at tt took 4109 CPU-s. The bench's time-out is now 90 minutes. A run of 16 steps with the four cells a quadrant apart is replacing the 64-window deck.
