# Tails bench: headroom of every CML tail

`benches/tails/tails` (command bench `tails`) runs the RX clock path of the div2 bench (`rx_clock_path static` in benches/interp/clock_path.sh: rx_bias, rx_clkrx from the bench's forwarded clock with the pads' 150 fF, div2, four pi cells at codes 8 and 24, six c2c) for 1.5 ns, one divider release at 0.3 ns. Over the last two 4 GHz cycles (1.0-1.5 ns) it prints, for each CML tail on nbias:

| Figure | Meaning |
|---|---|
| `tail_NAME_headroom_mv` | least vds - vdsat over the cycles |
| `tail_NAME_current` | mean current over the cycles, over its fins times the unit |
| `tail_headroom_BLOCK_mv` | least of the block's tails (rx_bias, rx_clkrx, div2, pi, c2c) |
| `tail_headroom_mv` | least of all; rows tail_headroom and tail_headroom_passives_low |
| `tail_unit_ua` | the unit: the replica tail's mean current over its 4 fins |
| `tail_probe_triode_headroom_mv`, `tail_probe_saturated_headroom_mv` | the known answers below |

The tails judged are the replica's, rx_clkrx's, div2's clock converter, both latches and both buffers, in each pi cell an I unit tail, a Q unit tail and the buffer tail, and both amplifier tails of each c2c. Tails of one pi cell share a drain, so one on-tail of each side stands for the 8 that are on.

## How vdsat is read

The ASAP7 models run as the BSIM-CMG OSDI device, which has no `vdsat` parameter (`Error: no such parameter vdsat`). `show` lists its operating-point variables; the saturation voltage is `vdssat`, and `vdseff` is the smoothed min(vds, vdssat). Both can be saved in a transient as `@n.PATH.DEVICE[vdssat]` (a device in a subcircuit is `n.` followed by its instance path; a top-level one is its own name), and so can `ids`. There is no `vds` variable, so the bench reads the drain node; every tail's source is vss.

On a 4-fin nmos_lvt at 0.4 V of gate at ss, vdssat is 0.169 V, and the current at vds = vdssat is 85% of its value at 0.4 V (94% at 0.25 V), so vds - vdssat = 0 is the knee, not a safe margin. gm/ID gives a larger figure (2/(gm/ID) = 0.25 V at the same point), which we do not use.

## Known answers

- In the bench's own deck two replica-sized tails sit on nbias, one held at vds = 50 mV and one at vdd/2. The bench fails unless the first reads below 0 and the second above; at ss they read -126 and +155 mV.
- tests/cases/tails/test_headroom.sh checks the measure (benches/tails/headroom.awk) on hand-written data: known headroom and current ratios, the worst in both orders of the tails and of the columns, samples before the start left out, and a missing or garbled column, a short line, one sample, a reference tail without current and bad tail lists rejected.

## nbias hold

Enabling every tail at 20 ps pulls nbias down: at ss the replica's current fell from 33.9 to 28.4 µA and was back only to 30.6 µA at 2 ns. Measured there, every tail reads its current short and its vdsat low. The bench therefore holds nbias at its operating point through a switch until 0.2 ns, after the tails are on (benches/common/nbias_hold.sh); the div2 release deck does the same for its swing. The recovery itself is a wake-time figure and stays with the idle bench.

## CPU

About 47 CPU-s at ss and 49 at ss with the passives at 0.8 (cpu_s_tails_bench), against the target of 60.
