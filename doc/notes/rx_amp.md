# rx_amp

rx_amp compares the single-ended RX pad with vref and drives the eight slicers (four data, four edge) differentially. It is unterminated, so the pad swings nearly rail to rail and the amplifier only needs a gain near one.

| Port | Level | Use |
|---|---|---|
| in | analog | RX pad |
| vref | analog | vdd/2 from rx_bias |
| cal | CMOS | high ties the driver input to vref and opens the pad switch |
| en | CMOS | low opens the footer, both outputs rise to vdd and the cell draws no current |
| outp, outn | analog | outp above outn when in is above vref, to the inp and inn of all eight slicers |

## Design

- Two inverters drive the outputs, the pad's onto outn and vref's onto outp. Each output is loaded by a diode-connected inverter of the same size, so the differential gain is the driver over load transconductance (0.94 at tt) and the common mode sits at the inverters' trip point, 0.37 V.
- The vref half is a copy of the pad half. It gives the second output and puts the same load on both outputs, so at in = vref the outputs are equal by symmetry.
- All inverters have 48 nmos and 64 pmos LVT fins. The 4:3 ratio follows from 5.8 and 4.1 µA a fin at vgs 0.35 (gmid_nmos_lvt_tt, gmid_pmos_lvt_tt). The size is set by offset, not bandwidth (below).
- The pad and vref switches are 16-fin transmission gates that meet at the driver gate, 510 Ω at mid-rail (own operating point), about 3 ps into the 6 fF driver gate. The vref half has an always-on copy so both gates see the same RC.
- A 192-fin footer under all four inverters carries en. It drops 25 mV at rest and 42 mV with the input at a rail.

## Offset

The output offset that all eight slicers share follows from each device's threshold sigma of 25 mV/√nfin through its gm into the output node. At tt the pad half has gm of 3.05 mS (driver nmos), 3.29 mS (driver pmos), 3.51 mS and 2.82 mS (load), and each output node has about 6.8 mS to ground. Each device adds gm·25 mV/√nfin of current, 11.0, 10.3, 12.7 and 8.8 µA, so one node has 21.6 µA rms and the difference of the two nodes 30.5 µA, which is 4.5 mV at the output.

The removed block-rxdata runner's amp_dc.sp did the same sum from the circuit: it shifts each device's threshold by 1 mV with the input on vref (cal high), scales each output shift to 25 mV/√nfin and adds them in quadrature. It gives 4.52 mV at tt and 4.42 mV at ss, inside the 5 mV budget. Fewer fins would raise it as 1/√nfin, so the cell stays at 48 and 64.

## Tables for the link model

`benches/tables/amp DIR` writes amp.table (`# in_mv out_mv`, in = pad - vref, out = outp - outn, pad from 0 to vdd in 2 mV steps) and amp.figures. The amplifier drives eight slicers held in reset, and its pad comes through 45 Ω. `delay_ps` and `pole_ps` come from a ±10 mV step with a 5 ps edge: the pole from the output's 20% and 80% times, and the delay so that a single pole after it gives the output's 50% time, both counted from the input's 50% time. The model applies the DC transfer, then the delay and the pole.

| Figure | tt | ss | ff |
|---|---|---|---|
| gain at in = vref | 0.938 | 0.893 | 0.947 |
| delay_ps | 1.00 | 1.50 | 0.62 |
| pole_ps | 5.04 | 6.27 | 4.22 |
| vref_mv | 350.0 | 332.5 | 367.5 |
| output common mode at in = vref (mV) | 371.2 | 371.3 | 384.1 |
| output common mode, pad from rail to rail (mV) | 291 to 473 | 283 to 456 | 309 to 494 |
| CPU (s) | 13.3 | 15.9 | 17.6 |

From `benches/tables/amp` run under `signoff sim` at each corner, through a command bench of a scratch configuration that only calls it, transistors. The model bench calls the same script. The output common-mode range sets the slicer bench's sweep (slicer.md).

## Results of the removed runner

The figures below came from the block-rxdata runner, transistors, before it was removed because it swapped corner headers itself (design review L9). They have not been rerun through signoff. The eye was PRBS7 (176 bits, 140 compared by their sent values) from a 45 Ω source with 15 ps edges through benches/channel/channel.sp with both neighbours driven (PRBS9 and PRBS11), rx_bias for vref, and all eight slicers on the outputs clocked at 4 GHz. Height is at the best phase, width at zero differential. Energy is over the compared bits.

| Figure | tt | ss |
|---|---|---|
| eye at the amplifier output (mV) | 314 | 292 |
| eye width at the amplifier output (UI) | 0.893 | 0.876 |
| eye at the pad against vref (mV) | 472 | 448 |
| eye width at the pad (UI) | 0.906 | 0.907 |
| gain at in = vref | 0.937 | 0.892 |
| output with in at vdd, at 0 (mV) | +193, -170 | +202, -142 |
| output common mode (mV) | 371 | 371 |
| output offset sigma (mV) | 4.52 | 4.42 |
| supply current, in on vref (µA) | 912 | 717 |
| supply current, in at a rail (µA) | 1488 | 1054 |
| idle current, en low (µA) | 0.02 | 0.22 |
| energy under PRBS7 (pJ/bit) | 0.060 | 0.040 |

The specification's eye at ss is 200 mV and 0.55 UI, which the lane judges. At tt the amplifier took 0.060 pJ/bit (0.96 mW) and rx_bias 0.004 pJ/bit, so 0.064 pJ/bit of the 0.10 budgeted for amplifier, vref and bias.

With cal high the output moved by less than 0.01 mV when the pad went from vref to 0 V, so the slicers are calibrated against the amplifier's own offset.

Not run: the eye at ff, and the eye through signoff outside the lane. The eye has no noise or jitter. The offset with drawn threshold shifts is in offset.md.
