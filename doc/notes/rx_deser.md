# rx_deser

rx_deser takes the four data and four edge slicer outputs, retimes them into the fixed 4 GHz domain of f0..f270, and launches them two 4 GHz cycles at a time on ck2 (2 GHz). It also makes ck2 and ck1 from f0 with two `clkdiv` cells.

| Port | Direction | Level and timing |
|---|---|---|
| d0..d3, e0..e3 | in | slicer outputs, CMOS, valid one 4 GHz cycle from just after their clock edge |
| f0, f90, f180, f270 | in | fixed 4 GHz CMOS clocks from the two c2c cells |
| sel0, sel1 | in | capture select, sel = sel0 + 2·sel1, static CMOS |
| rst | in | synchronous reset of both dividers, active high |
| q0..q7 | out | data bits, serial order, earliest in q0, launched on the rising edge of ck2 |
| q8..q15 | out | edge bits in the same order and alignment as q0..q7 |
| ck2, ck1 | out | 2 GHz and 1 GHz, rising together after reset |

## Design

Stream p (p = 0..3) is captured on f(90p) and carries slicer (p − sel) mod 4. The four captures of one f0 cycle are then four consecutive bits in serial order for every sel, so the rest of the cell needs no select. Each stream has a 4:1 transmission-gate select behind a two-fin input inverter, which is also the load the slicer sees.

From the captures the bits move into the f180 domain with every hop at least 125 ps long:

| Stream | Capture | Next | Word register on f180 | Hop lengths (ps) |
|---|---|---|---|---|
| 1 of cycle n | f90 | f270 | word bit 0 | 125, 187.5 |
| 2 of cycle n | f180 | | word bit 1 | 250 on the same clock pair |
| 3 of cycle n | f270 | | word bit 2 | 187.5 |
| 0 of cycle n + 1 | f0 | | word bit 3 | 125 |

Stream 2 is captured on the same f180 clock pair as the word register, so its 250 ps hop is a plain shift with no skew. A second f180 register keeps the previous word, and the outputs take {previous, current} on ck2, so q0..q7 are eight consecutive data bits and consecutive words concatenate to the received stream. ck2 rises about 50 ps after f0 (clkdiv and the output clock pair), which is mid-way between f180 launches, so the ck2 registers have about 100 ps of setup and hold slack.

Every flip-flop is a static transmission-gate master-slave with one-fin devices, driven by a local clock pair (an inverter for cb and one for c). There is one pair for each capture phase, two for f180 (data and edge groups) and two on ck2. The output flip-flops drive the port from the slave node through a two-fin inverter.

The /2 and /4 are two `clkdiv` cells. The /2 takes `rst AND NOT ck1` as its reset so that the /4 still gets a ck2 edge in reset (see rx_deser-divider-reset.md). After release ck2 and ck1 rise on the same f0 edge. `rst` is sampled by f0 like any synchronous input, so it must fall clear of the f0 rising edge; in a first bench run it fell 30 ps before f0 and at ss the dividers started one f0 cycle later than at tt.

## Select rule

Let τ be the time from the rising crossing of f0 to the transition of the d0 slicer output, both at vdd/2 at the rx_deser ports, reduced to 0 ≤ τ < 250 ps. Then

  sel = round((τ + 125 ps) / 62.5 ps) mod 4

puts the capture edge of each data stream x = 62.5·sel − τ (mod 250) = 93.75 to 156.25 ps after its data transition. The edge slicers switch 31.25 ps ahead of the data slicers, so the same edge falls 62.5 to 125 ps before the next edge-slicer transition. The capture window of one stream therefore runs from the data transition to the next edge transition, 218.75 ps, shifted by the capture path's sampling instant.

The window bench (`benches/blocks/deser/window.sp`) finds that instant by bisection to 0.7 ps: a data edge at the input inverter is captured when it crosses at least this long before the clock at the f port. It has the input inverter, one select, and a capture flip-flop on a light pair (one fin, two flops) and on a heavy pair (three fins, nine flops, as f180).

| Sampling instant before the clock (ps) | light, rising data | light, falling | heavy, rising | heavy, falling |
|---|---|---|---|---|
| tt | 14.6 | 21.0 | 16.8 | 21.0 |
| ss | 23.8 | 31.5 | 27.3 | 32.9 |

So a stream is captured cleanly for x from 21.0 to 233.4 ps at tt and from 32.9 to 242.5 ps at ss. The rule keeps x in 93.75..156.25 ps, which leaves these margins on τ (the error in τ, or the change of the slicer delay, that the chosen sel tolerates):

| Corner | τ later than assumed | τ earlier than assumed |
|---|---|---|
| tt | 72.7 ps | 77.1 ps |
| ss | 60.8 ps | 86.3 ps |

Because each sel covers 62.5 ps and the window is about 210 ps wide, a sel may also be held with hysteresis while x stays inside the window less a guard. With a 10 ps guard that is x from 43 to 223 ps (the tighter of tt and ss), 50 ps before and 67 ps after the rule's interval.

## Sizes

Size reasons are beside the devices and cite inv_lvt_tt and inv_lvt_ss in tools/sizing/tables. Input capacitances below are gate capacitance only, at 62 aF a fin (gmid_nmos_lvt_tt and gmid_pmos_lvt_tt at Vgs = 0.7 V); the behavioural view uses the same values.

| Port | Gates | C (fF) |
|---|---|---|
| each d, e | one 2-fin inverter | 0.25 |
| f0 | clkdiv clock input and a 1-fin clock pair | 0.37 |
| f90 | a 1-fin clock pair | 0.12 |
| f180 | two 3-fin clock pairs | 0.74 |
| f270 | a 2-fin clock pair | 0.25 |
| sel0, sel1 | inverter and two NOR inputs | 0.50 |
| rst | inverter and clkdiv reset | 0.31 |

## Results

Bench `make block-deser CORNER=...`: fixed clocks with 12 ps edges through 50 Ω, slicer-like PWL sources with 15 ps edges through 200 Ω carrying PRBS7 in the slicer timing above (slicer delay 30 ps, edge slicers 31.25 ps earlier, edge streams forty bits ahead of the data stream), the data clock phase stepped in 16 steps of 15.625 ps over 0..250 ps and sel from the rule. Each output drives a two-fin inverter and 0.3 fF, ck2 and ck1 a four-fin inverter. q0..q15 are read 20 ps before each ck2 rising edge, the first three words after reset are skipped, and each phase compares 16 words (128 data and 128 edge bits). The check passes only with zero errors, the same shift for data and edge, no sample within 30% of vdd of vdd/2, and ck1 rising with every second ck2 edge. `benches/blocks/deser/check_words.py` does the sampling and compare (written for this bench, not tools/measure).

| Figure | Run | Value |
|---|---|---|
| phases passed, of those run | block-deser at tt, transistors | 6 of 6 (phases 0, 2, 4, 6, 8, 12; sel 2, 3, 3, 0, 0, 1) |
| phases passed, of those run | block-deser at ss, transistors | 2 of 2 (phases 0 and 1; sel 2 and 3) |
| data and edge bits compared a phase | both | 128 and 128, zero errors |
| ck2 to latest q crossing | tt, ss, phase 0, transistors | 32.2 ps, 44.0 ps |
| ck1 rising with every second ck2 edge | every phase run | yes |
| supply current | block-deser at tt, transistors, phases 0, 2, 4, 6, 8, 12 | 123.3 to 124.2 µA |
| power and energy | from the supply current at 0.7 V | 86.6 µW, 0.0054 pJ/bit at 16 Gb/s |
| behavioural view, phase 0 | deser bench at tt, behavioural | zero errors, same shift (15 bits) as the transistors |

The supply figure is the cell alone (its own clock pairs, dividers and flip-flops); the loads and sources have their own supplies. The f ports take about 1.5 fF in all from the c2c cells, about 3 µW at 4 GHz, which the c2c supply carries. Against the budget of 0.07 pJ/bit for the deserialiser and fixed-domain clocks, the cell uses under a tenth.

The data shift (the latency in bits, up to the bench's reset timing) moves with the phase by one bit for each 62.5 ps of τ, as expected: 15, 14, 14, 13 and 12 bits at tt for phases 0, 2, 4, 8 and 12.

Not run yet: the other ten phases at tt and fourteen at ss, and ff. One phase takes about 8.5 minutes of one core at tt (about 950 devices for 10.2 ns at a 1 ps step), so a full corner is about 2.3 core hours. `make block-deser CORNER=ss DESER_PHASES="..."` runs any subset. We did not run the reset from both starting states of the /4 or a change of sel while running.

