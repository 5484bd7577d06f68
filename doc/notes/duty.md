# Forwarded-clock duty

The RX div2 toggles its I latch on the rising edges of rx_clkrx's output and its Q latch on the falling edges, so a duty error of the forwarded clock at rx_clkrx turns into div2's quadrature error. The plan holds both to 1 ps at every corner.

## Failure

- Symptom: the first lane's review saw 4.4 ps of duty error at the TX pad and 3.0 ps at rx_clkrx, with div2's Q lagging I by 65.5 ps (finding L6). The first run of the duty bench at tt gave 3.66 ps at the TX pad, 2.64 ps at the RX pad, 2.52 ps at rx_clkrx and 2.48 ps of div2 quadrature error, with the TX div2 itself at 0.08 ps.
- Cause: the balance capacitors in tx_mux4 loaded ck90 and ck270 more than the flip-flops load ck0 and ck180 (tx-clock-balance.md). ck90 rose 1.6 ps late and its edges were slower, so the replica line that rises on ck90 and ck270 lagged the one that rises on ck0 and ck180.
- Fix: dummy flip-flops and a dummy latch of the first rank's cells on ck90 and ck270 in place of the capacitors, so the four phases carry the same devices at every corner. rx_clkrx needed no corrector.

## Bench

`duty` in signoff/acaphi.toml (`benches/duty/duty`, or `make duty CORNER=...`) first makes the corner's impedance table (`benches/tables/zcal DIR --impedance-only`) and takes the codes nearest 45 Ω, then runs one transient of 5.5 ns:

- the TX clock generation as in the lane: the bench's 8 GHz CML clock through 50 Ω, rx_bias, div2, two c2c and clkdiv on ck0;
- tx_mux4 and tx_driver for the data, held low, as a load on the phases, and both forwarded-clock replicas at the picked driver codes;
- channel_clock, rx_bias, rx_clkrx, div2 and its two c2c for the fixed clocks, each output loaded with 2 fF.

Figures come from `build/bin/measure phase` over 3.5 to 5.5 ns (16 cycles of the 8 GHz clock). A duty error is the mean high time of the differential signal less half the period, a quadrature error the delay from I to Q less a quarter period. The judged figures are magnitudes, and each is printed signed beside it.

| Figure | Row |
|---|---|
| clkrx_duty_error_ps | at most 1 ps, tt, ss and ff |
| div2_quadrature_error_ps | at most 1 ps, tt, ss and ff |
| txpad_, rxpad_duty_error_ps; txphases_, txdivider_, fixed_quadrature_error_signed_ps | printed, not judged |

## Results

`signoff sim signoff/acaphi.toml duty --corner CORNER`, transistors, with the dummy flip-flops. Errors in ps, signed. The three runs used the same netlists of every cell.

| Figure | tt | ss | ff |
|---|---|---|---|
| Driver codes zp, zn | 7, 7 | 14, 14 | 1, 1 |
| TX div2 quadrature | 0.081 | 0.110 | 0.039 |
| TX ck0 to ck90 after c2c | 0.222 | 0.259 | 0.167 |
| Duty at the TX pad | 0.147 | 0.378 | 0.031 |
| Duty at the RX pad | 0.087 | 0.234 | 0.016 |
| Duty at rx_clkrx's output | -0.039 | 0.156 | -0.148 |
| RX div2 quadrature | -0.059 | 0.032 | -0.028 |
| RX fixed clocks f0 to f90 | 0.024 | 0.144 | 0.029 |
| CPU (s) | 375 | 351 | 377 |

div2 was being changed while these runs were made, and the figures are for the div2 and c2c that the three runs shared. The bench gives div2 only its c2c loads, not the four interpolators of the lane.

## Rows in the lane

The lane deck holds the same path with the data running: the TX clock generation, the forwarded-clock replicas at the trained driver codes, channel_clock, rx_clkrx, div2 and its c2c cells. Since CI ran the duty bench's 5.5 ns deck at every corner only for these two rows (about 1100 CPU-s), the lane now writes clkrx, divider_i and divider_q and measures both rows with the same `measure phase` from 2.5 ns after the RX divider's release to the end of its run. The duty bench stays in signoff/acaphi.toml for `signoff sim` while the TX clock path is designed; no row reads it, so `signoff run` leaves it out.

| Run | clkrx_duty_error_ps | div2_quadrature_error_ps |
|---|---|---|
| `signoff sim signoff/acaphi.toml lane --corner tt`, transistors, trained codes | 0.002 | 0.197 |
