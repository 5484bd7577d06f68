# Interpolator bench and phase table

The interpolators are judged behind the blocks that drive them in the lane. A short run carries the forwarded clock from the TX through the channel to the RX pads. A stepped run replays that clock at the pads, carries it to every slicer clock and steps all four pi cells through the 64 codes. The two runs give the link model its phase table and the `interp` bench its linearity and swing.

## Deck

`benches/interp/clock_path.sh` writes two decks, run one after the other by `benches/tables/phases`. Cells come from `$SIGNOFF_NETLIST` and the corner from `$SIGNOFF_HEADER`.

Forwarded clock run (`write_forward_deck`, 2.5 ns):

- TX: the bench's 8 GHz CML clock through 50 Ω with 15 ps edges, an `rx_bias` for the TX tails, `div2`, two `c2c` for ck0 to ck270 and `clkdiv`. The data `tx_mux4` and `tx_driver` are held low as a load on the phases. The forwarded clock is two more `tx_mux4` and `tx_driver` on 1010 and 0101, with the driver codes tied to ZP and ZN (8 by default).
- Channel: `channel_clock` from `benches/channel/channel.sp`, pads included.
- RX: `rx_bias` and `rx_clkrx` only, the pads' load. The cells behind rx_clkrx do not reach the pads.
- It keeps the pads' last 250 ps and the TX ck0 rise in them (`period.awk`). The period before must repeat it within 0.05 ps on every crossing and 2 mV at every point, or the maker stops; the two periods compared end at a quiet point of the last half period, away from every crossing (phases-cpu.md).

Stepped run (`write_codes_deck`, 8.8 ns):

- Pads: each pad is a behavioural source of the recorded period's Fourier series (60 harmonics, `replay.awk`), in the forwarded run's time frame. It sets no breakpoints, so the time steps stay the circuit's own.
- RX: `rx_bias`, `rx_clkrx`, `div2` (released once at 1.0 ns), the data I and Q and edge I and Q `pi` cells, six `c2c`, eight slicers at trim 16 on a static 20 mV input, and rx_deser's clock-input devices on the fixed clocks, with its f0 `clkdiv`.
- Every code line (si, sq, t0 to t15 of each cell) is a bench source through 1 kΩ with 15 ps edges. The four cells sit a quadrant apart and step together through 16 codes of 425 ps from 2.0 ns (doc/notes/phases-cpu.md).
- The release and the steps keep their times of the deck with the TX, so the release keeps its phase to the clock, and nbias has settled as before when the steps begin. The RX divider must start on edge 2 after its release (`benches/div2/start_edge.awk`), or the maker stops.
- The TX is not in this run: the phases are taken against TX ck0 rises every 250 ps from the recorded one.
- The operating point is found with the tails off, and they are enabled at 20 ps (see div2-operating-point). Each node has 1 GΩ to ground for the operating point of parked tails.
- `tran` with steps of at most 2 ps in both runs. The lane found clock phases within 0.2 ps of a 1 ps step.

## Half rate

`benches/tables/phases --half DIR [ZP ZN]` makes the same table at half rate (`half_rate` in `clock_path.sh`):

- The TX system clock runs at 4 GHz, so the forwarded clock is 4 GHz and the TX ck0 and the interpolator outputs 2 GHz. The RX div2's half bit and every pi cell's half bit are on one net, `half_net`, high at half rate and low otherwise. The TX div2 keeps its half bit low: it drives no interpolator, and with its bank in, the record did not repeat at ss with the passives at 0.8 (pi-rounding.md).
- Every time of the table doubles with the period: a record of 500 ps from a 5 ns forwarded run, windows of 0.85 ns with a 0.35 ns settle, and a maximum step of 4 ps, since div2's and pi's half banks slow every edge by two. The stepped run is 16.6 ns and costs about as much as the full-rate run (530 CPU-s at ss).
- The steps start at 3.0 ns, not 2.0 ns: div2 starts about 0.75 ns after its 1.0 ns release at half rate, and from 2.0 ns the first step of each cell was not settled (pi-rounding.md).
- The record keeps 120 harmonics (the same 240 GHz as 60 at full rate), and its repeat bounds double with the period, 0.1 ps and 4 mV between the last two periods, the same drift a ns as at full rate. At 5 ns the pads' crossings still drift by about 0.1 ps a ns: 0.055 ps between the last two periods at ss, 0.058 ps at ss with the passives at 0.8.
- The RX divider must start on edge 2 after its release, as at full rate.

The `interp` bench runs the half-rate maker beside the full-rate one (two ngspice processes) in `half/` of its run folder and prints, from `linearity.awk` with `names=half` and period 500 ps:

| Figure | Meaning |
|---|---|
| nonmonotonic_steps_half | the worst of the four cells at half rate |
| inl_half_deg | the worst of the four cells, degrees of the 2 GHz output clock |
| pi_swing_half_v | the smallest settled swing of any cell at any code at half rate |
| c2c_duty_error_pi_half_ps, c2c_duty_error_div2_half_ps | the largest duty error of a c2c behind a pi cell and behind div2 at half rate |

## Measurements

| Step | Script | What it does |
|---|---|---|
| record | `benches/interp/period.awk` | the forwarded run's last 250 ps at the pads as a Fourier series of 60 harmonics, and the TX ck0 rise in it; fails if the period before differs by more than 0.05 ps on a crossing or 2 mV at a point, or if the series misses a point by 2 mV or a p - n crossing by 0.02 ps |
| replay | `benches/interp/replay.awk` | the record as the stepped run's two pad sources |
| start edge | `benches/div2/start_edge.awk` | the RX divider's start in the stepped run: edge 2, three rises after the release |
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

`make pi-test` checks the measurements on tables and crossing lists with known answers (tests/cases/interp/): a pad pair of three known harmonics gives them and its ck0 rise, and a known record gives its pad sources; a clock that moves 0.1 ps a period, a short, garbled, uneven or empty run, and a record that is garbled or lacks a harmonic or its ck0 rise fail. A 20° bump gives 19.69° of INL, at full rate and on a 500 ps table at half rate (where the full-rate period gives 177.19° on an ideal table, and names other than half fail), the worse of two clocks is found in either order, a falling phase list gives 64 backward steps, and a missing, garbled, short or repeated row or a missing column fails.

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

With the gate-filtered pi cell (pi-linearity.md) and the phase table's replayed forwarded clock (phases-cpu.md), the interp bench gave, on transistors (`signoff sim signoff/acaphi.toml interp --corner C --out build/pre_C`, each run with its own zcal and phase table):

| Figure | tt | ss | ff |
|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 |
| inl_deg | 4.736° | 5.308° | 7.394° |
| pi_swing_v | 0.4102 V | 0.3155 V | 0.4528 V |
| c2c_duty_error_pi_ps | 0.998 ps | 0.980 ps | 0.932 ps |
| c2c_duty_error_div2_ps | 0.772 ps | 0.564 ps | 0.887 ps |
| CPU-s (`/usr/bin/time`) | 354 | 370 | 425 |

CI's run of a1c5955 gave the same figures at ss. The c2c duty errors behind pi are within 0.07 ps of the plan's 1 ps at every corner; no row holds them.

With the capacitance-rounded pi cell and the half-rate mode (pi-rounding.md), `signoff sim -j 1 signoff/acaphi.toml interp --corner ss --out build/s18` gave 5.311° and 4.535° of INL (full rate, half rate in degrees of 2 GHz), no non-monotonic step in either mode, and 0.3379 and 0.3442 V of least swing; at ss with the passives at 0.8, 0.3258 V at full rate. The bench took 982 CPU-s at ss and 997 CPU-s at the crossing, both modes side by side; one mode was 505 CPU-s before (the same command on the gate-filtered cell).

## CPU

The 64-window run is too slow for CI. At ss the `interp` bench was stopped by signoff's 40-minute time-out after about 35 CPU-min of ngspice (`signoff sim signoff/acaphi.toml interp --corner ss`, machine at a load of 11 on 8 cores), and the lane bench's phase run at tt took 4109 CPU-s. The bench's time-out is now 90 minutes. A run of 16 steps with the four cells a quadrant apart is replacing the 64-window deck.

The 64-window deck is gone. The maker steps the four cells a quadrant apart through 16 steps, about 850 CPU-s a corner with the TX in the deck. It now runs the TX alone for 2.5 ns and replays the TX's clock at the pads of a stepped run without the TX. With zp = zn = 7 and the model bench's cells, the whole maker took 960 and 505 CPU-s (old and new) at tt, 1045 and 527 s at ff and 826 and 384 s at ss (`signoff sim` of a scratch command bench, transistors, doc/notes/phases-cpu.md).
