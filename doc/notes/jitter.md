# Clock path jitter

The jitter bench (`benches/jitter/jitter`, maker `benches/tables/jitter`) estimates the random jitter of the forwarded-clock path at one corner, block by block, as architecture.md asks ("Clocking and the dual loop", last bullet; design review C4). For each block we take its own output noise from `.noise` at its crossing and divide it by its slope at that crossing in a transient of the same corner. The blocks add as a root sum of squares. The model bench calls the same maker in its own run folder and prints the margin at that total beside `margin_ui`.

## What each block is measured at

Two transients give the slopes, both started from zero (`uic`) with the bias nets at rx_bias's own operating point, at most 2 ps a step:

- RX: a bench 8 GHz clock (0.5 V a side from 50 Ω, 150 fF pads) into rx_clkrx, div2 (never reset), four pi cells at codes 0, 16, 8 and 24, six c2c cells, and the data c2c's lane loads (two slicers, rx_deser's clock inputs). Read over 0.35-0.85 ns.
- TX: the duty bench's TX clock generation (div2 from the bench's 8 GHz system clock, two c2c, clkdiv, the data mux4 as a load on the phases) and the two replica mux4 and drivers, into channel_clock and rx_clkrx. The clock generation is read over 0.4-0.9 ns, the mux4 and pads over 0.6-0.9 ns, because the mux4's retiming first passes the pattern about 0.55 ns after the start.

A block's slope is the mean over its rising crossings and over its falling crossings, and the lower of the two. Every noise deck has ideal static sources only, so only the block's devices make noise; the noise of each generator ngspice prints is summed over the devices inside the block's instance.

| Block | Node read | Operating point | Load in the noise deck |
|---|---|---|---|
| TX div2 | tx_i - tx_ib | system clock static (ckp high), the slave's input held at the latches' crossing level from the transient | two c2c |
| TX c2c | its rising amplifier's output (sense) | inputs at the divider's common mode, differential swept until sense sits where the first inverter switches in the transient; middle and middleb held latched | none (below) |
| tx_mux4 (clock) | its shared node | ck0 high, ck180 low, ck90 and ck270 swept as a pair until the shared node sits where the pre-driver switches in the transient; held0..3 held at 1010 | 73 fF for the driver's input |
| tx_driver pair | rx_clkp - rx_clkn | both inputs at one level, swept until the pads sit at vdd/2 | channel_clock, rx_clkrx |
| rx_clkrx | clock_p - clock_n | pads at vdd/2 | div2's clock converter and both latches, as div2 wires them to ckp and ckn, their data held switched |
| div2 | i - ib | rx_clkrx switched by a static pad, the slave's input held at the crossing level | four pi cells at codes 0, 16, 8, 24, two c2c |
| pi | outp - outn, code 0 and code 8 | all inputs at the divider's common mode at its crossing | a c2c each |
| c2c (data) | sense, as the TX c2c | inputs at pi's common mode, middle and middleb held latched | none (below) |

pi's figure is the worse of its two codes.

### Why some blocks are read inside

- c2c has no DC point at its output crossing. Its keepers latch middle and middleb: a sweep of the input in 10 µV steps jumped the output from 0.0002 to 0.665 V at ss. We read the rising amplifier's output at the level where the first inverter switches in the transient, which moves continuously with the input. A time shift there reaches the output unchanged; the inverters' own noise is left out (their edges are about three times as steep), and the falling amplifier, whose noise the keepers average in, is left out too, so the figure leans high.
- tx_mux4's pre-driver jumps in a sweep for the same reason (its cross pairs), so we read the shared node at the pre-driver's switching level. The mux4's retiming flops flip when ck90 and ck270 sit at mid-level, so held0..3 are held by ideal sources at the 1010 pattern.
- In the c2c decks middle and middleb are held latched by ideal sources. Near the switching point the keepers flip, and at ff the sweep stopped there without converging. Held, the sense node's noise rose 3% at tt (10.20 against 9.90 mV), as the first inverter's gate no longer carries its Miller capacitance.
- Nothing behind c2c's first inverter reaches its amplifier: the data clock loads moved the sense node's noise by 0.005% at ss (9.4891 against 9.4896 mV), so both c2c decks have no load on out and outb. The TX phases' mux4 loads flipped at every sweep point and cost 49 CPU-s in that deck.
- div2's latches form a loop, so a balanced point of the whole divider is metastable. We hold the slave's input at the crossing level and the clock at its tracking level, so the slave passes a crossing as a CML stage does. In the real edge the slave's pair is switched, so its pair noise is counted high; the master's noise does not reach i while the slave tracks.

## Noise band

We integrate from 10 MHz to 100 GHz, 10 points a decade. Below 10 MHz the CDR follows the clock: tracking moves the edge code 1/8 code (0.49 ps) a word clock, so it keeps up with 1 ps of wander up to about 78 MHz, and 10 MHz is the conservative end. Noise above the clock's own frequency still moves a crossing, so the band is not cut at 4 or 8 GHz. 100 GHz is far past every block's output pole (pi's is 15 ps at ss), but the integral has not quite stopped growing: at tt, pi at code 8 gives 9.67 mV to 30 GHz, 10.30 mV to 100 GHz and 10.84 mV to 1 THz; c2c 8.86, 9.91 and 10.24 mV; div2 3.99, 4.12 and 4.13 mV (noise decks of the tt run with the band changed). The stage behind each block filters that far, so we stop at 100 GHz.

## Results

`signoff sim signoff/acaphi.toml jitter --corner ss --out build/s18` on the cells of ce6406a, schematic netlists, transistors. The driver codes are the impedance table's nearest to 45 Ω (14/14 at ss, 7/7 at tt). At tt the same command stopped in the tx_mux4 deck (above and below); the tt column is that run's other decks, with the driver deck and the data c2c deck (with middle held) run by hand on the same files. ff: the bench first stopped in the c2c deck, whose sweep stopped where the keepers flip; with middle held (`--out build/s18-ff`, codes 1/1) every deck but tx_mux4 ran, and tx_mux4 fell to a transient operating point as at tt and was stopped at 150 CPU-s. Without tx_mux4, ff gives 0.645 ps in total, pi 0.505 ps (code 8), c2c 0.253, TX c2c 0.227, div2 0.157, TX div2 0.138 ps (the driver deck run by hand).

| Block | ss noise (mV rms) | ss slope (mV/ps) | ss jitter (ps rms) | tt jitter (ps rms) |
|---|---|---|---|---|
| TX div2 | 4.11 | 15.9 | 0.258 | 0.194 |
| TX c2c | 9.62 | 17.6 | 0.545 | 0.325, before middle was held |
| tx_mux4 | 7.04 | 14.8 | 0.476 | not converged |
| tx_driver pair | 0.17 | 39.9 | 0.004 | 0.003 |
| rx_clkrx | 2.82 | 41.6 | 0.068 | 0.052 |
| div2 | 3.77 | 12.4 | 0.304 | 0.224 |
| pi, code 0 | 9.24 | 12.0 | 0.773 | 0.544 |
| pi, code 8 | 8.36 | 10.5 | 0.795 | 0.595 |
| c2c | 9.79 | 16.3 | 0.599 | 0.342 |
| Total (pi at code 8) | | | **1.295** | 0.817 without tx_mux4 |
| pi's share | | | **0.614** | 0.729 without tx_mux4 |

- clock_jitter fails at ss: 1.30 ps rms against 0.7. The RX blocks alone give 1.04 ps and the TX clock generation and replica path 0.77 ps. The review's 0.75-0.81 ps had no TX part and read c2c at 0.26-0.39 ps.
- pi_jitter_share fails: 0.61 against 0.5. pi's 20 kΩ series and 40 kΩ shunt gate-filter resistors carry most of its noise (6.9 mV of the 10.4 mV at code 0 in our first deck), as review C4 found.
- The model's margin at this jitter: on the committed ss table set (tests/cases/model/ss, model only, `acaphi_model --tables COPY --measured-jitter-ps 1.29533`), margin_ui is 0.397 UI at 0.7 ps and `margin_ui_measured_jitter` 0.292 UI at 1.30 ps (spread 0.009 over the 8 records), against the 0.3 UI stretch.
- The model bench makes the estimate at ss only, the corner of clock_jitter, because of the tx_mux4 deck at tt. `MODEL_STEPS="zcal jitter" signoff sim signoff/acaphi.toml model --corner ss` (a partial run, which ends in its failure by design) gave jitter_rms_ps 1.27946 at its zcal codes 14/13 (before c2c's middle was held), with the maker at 112.8 CPU-s; the whole model bench with the margin at that figure was not run.

### With the reworked interpolator

The same command on a scratch configuration (build/pihalf/scratch.toml) whose pi is a copy of the reworked cell, rounding by capacitance with a half-rate bank, from the working tree of the branch that builds it, every other cell as above; ss, transistors, `cpu_s_jitter_bench` 116.8:

| Block | ss jitter (ps rms) |
|---|---|
| pi, code 0 / code 8 | 0.548 / 0.551 (noise 7.10 / 6.69 mV, slope 12.9 / 12.1 mV/ps) |
| div2 | 0.350 (slope 9.4 mV/ps: the new cell's larger sign gates load it more) |
| Total | 1.135 |
| pi's share | 0.485 |

That run was before c2c's middle was held, which raises both c2c figures by about 3%. pi_jitter_share would pass with that cell; clock_jitter would still fail, now led by the two c2c cells, tx_mux4 and div2.

## Design failures

- clock_jitter and pi_jitter_share at ss, above. Cause: pi's gate filter resistors; then c2c's mirror-loaded amplifier and the TX c2c, and the TX mux4's shared node. Fix: pi's rounding by capacitance with resistors a few times smaller (review C4, another branch); the c2c and mux4 figures then decide the next step. No cell was changed here.

## Faults met in the bench

- ngspice's per-device line of an OSDI device can be garbage: in the driver deck the devices of the legs (subcircuits with a weight parameter) printed 2.4-5.6 kV each against 0.25 mV of total output noise. The generators' lines always add to onoise_total. The measure sums the generators and fails when they do not add to the total within 1%.
- The TX transient's operating point took about 50 of its 75 CPU-s in gmin and source stepping. Both transients now start from zero with the bias nets set, as the lane does; the TX deck's clocks are B sources, which set no time-step breakpoints.
- The mux4 deck's operating points are the bench's weak point. With ck90 and ck270 near mid-level the retiming flops are half clocked:
  - with the flops free (a nodeset on held0..3) the sweep found the crossing, but the operating point at that input landed at 0.616 V against 0.318 V with held0 at 0.32 V: the flops had flipped;
  - with held0..3 held by ideal sources (the bench as it stands) every operating point falls to source stepping: 24 CPU-s at ss, and more than 120 CPU-s at tt, where we stopped it;
  - holding first1..3 as well took 275 CPU-s at tt and failed; a transient operating point (optran) failed near mid-level; held0..3 through 100 Ω, and sweeps that start at legal clock levels, failed at the sweep's first point at tt.
  Not mended: the figure at ss is read; at tt and ff the deck fell to a transient operating point after 120-150 CPU-s and we stopped it, so the bench fails at tt and ff.
- rx_clkrx's deck with the whole div2 as its load failed its operating point at tt (gmin and source stepping, then nan): with the clock at its crossing the divider's loop is metastable. The load is now the three subcircuits of div2 on ckp and ckn, with the latches' data held, which converges in 0.3 CPU-s.
- Reading the generators of a deck of about 10 000 lines by pairs of names took over a minute; names are now matched in sorted order.

## CPU

ss, `cpu_s_jitter_bench` 97.9 CPU-s: the impedance table, the measures and the shell about 15, the RX transient 22.2, the TX transient 20.7, the mux4 noise deck 20.3 (every operating point falls to source stepping), div2's 9.9, the other seven noise decks 9.8 together. The target was 60 CPU-s at ss. The model bench adds the maker at ss, about 90 CPU-s.
