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

- In the bench's own deck two replica-sized tails sit on nbias, one held at vds = 50 mV and one at vdd/2. The bench fails unless the first reads below 0 and the second above; at ss they read -125.7 and +155.9 mV, and -162.8 and +118.7 mV with the passives at 0.8.
- tests/cases/tails/test_headroom.sh checks the measure (benches/tails/headroom.awk) on hand-written data: known headroom and current ratios, the worst in both orders of the tails and of the columns, samples before the start left out, and a missing or garbled column, a short line, one sample, a reference tail without current and bad tail lists rejected.

## nbias hold

Enabling every tail at 20 ps pulls nbias down: at ss the replica's current fell from 33.9 to 28.4 µA and was back only to 30.6 µA at 2 ns. Measured there, every tail reads its current short and its vdsat low. The bench therefore holds nbias at its operating point through a switch until 0.2 ns, after the tails are on (benches/common/nbias_hold.sh); the div2 release deck does the same for its swing. The recovery itself is a wake-time figure and stays with the idle bench.

## Results

`signoff sim signoff/acaphi.toml tails --corner ss --out build/s18-tails` (runs ss and ss with rfactor = cfactor = 0.8), transistors, on the replica of doc/notes/rx_bias-replica.md (with its faster loop) and the div2 of doc/notes/div2-tail-headroom.md. Least headroom of each block's tails and, in brackets, the current over the unit of that tail:

| Block | ss | ss, passives at 0.8 | Before (ce6406a), ss; 0.8 |
|---|---|---|---|
| rx_bias (replica) | +73.4 mV | +12.9 mV | +132.9; +88.2 mV |
| rx_clkrx | -43.3 mV (0.974) | -92.6 mV (0.971) | -39.0; -83.3 mV |
| div2 latches and buffers | +69.9 mV (1.010-1.016) | +12.9 mV (1.017-1.025) | -27.6; -69.1 mV |
| div2 clock converter | -87.0 mV (0.849) | -127.0 mV (0.772) | -77.8; -110.3 mV |
| pi unit tails | +47.6 mV (0.985) | -4.2 mV (0.987) | +69.2; +1.0 mV |
| pi buffers | -30.7 mV (0.878) | -73.1 mV (0.846) | -22.1; -57.3 mV |
| c2c | -126.9 mV (0.711-0.738) | -163.1 mV (0.617-0.644) | -116.9; -147.7 mV |
| tail_headroom_mv | -126.9 mV | -163.1 mV | -116.9; -147.7 mV |

The "before" column is the same bench on the cells of ce6406a (outside signoff, same decks). Both rows miss. What is left:

- rx_clkrx: its pair's gates sit at the pads' common mode, vdd/2 = 0.33 V at ss, so at each crossing the common node falls to 0.08-0.12 V whatever the sizes. Its tail can only be held in saturation with the pair's gates moved up, for example by coupling the pads in through capacitors onto a bias near 0.75 vdd, with the swing at the gates cut so that the on device keeps its drain above its source. Not built.
- div2's clock converter and c2c: a mirror-loaded pair whose output falls to its common node (doc/notes/div2-tail-headroom.md). c2c's headroom is part of the c2c work.
- pi's buffer tail, and pi's unit tails with the passives at 0.8, sit on the common mode of i and q; part of the pi work.

## CPU

45.1 CPU-s at ss and 47.5 with the passives at 0.8 (cpu_s_tails_bench), against the target of 60.
