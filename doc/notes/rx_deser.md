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

The deser table maker (`benches/tables/deser`, run by the model bench at each corner) finds that instant on the cell itself, by bisection in 1 ps steps: a data edge at a d or e port is captured when it crosses at least this long before the clock at its f port, and captured means the flop's q has settled on the new level 100 ps after the edge, since the shortest hop is 125 ps. With sel = 0 the eight inputs make eight cases in one run, a rising and a falling edge on each phase. The flop's previous state moves the instant (rx_deser-capture-instant.md), so the setup cases start from a slave on the old level and the hold cases from one on the new level.

| Sampling instant before the clock (ps) | f0 rise, old | f0 fall, old | f90 rise, new | f90 fall, new | f180 fall, old | f180 rise, new | f270 rise, old | f270 fall, new |
|---|---|---|---|---|---|---|---|---|
| tt | 14.5 | 17.5 | 11.5 | 15.5 | 16.5 | 10.5 | 16.5 | 15.5 |
| ss | 18.5 | 25.5 | 14.5 | 22.5 | 26.5 | 13.5 | 20.5 | 23.5 |
| ff | 9.5 | 11.5 | 7.5 | 10.5 | 11.5 | 5.5 | 10.5 | 11.5 |

deser.figures takes setup_ps as the largest instant and hold_ps as minus the smallest: 17.47 and -10.49 ps at tt, 26.49 and -13.49 ps at ss, 11.49 and -5.48 ps at ff (tables/deser through signoff sim, transistors). A negative hold means the data may change that long before the edge. The instants also depend on the charge left on the flops' floating keeper nodes at the start, which the deck's 1 Gohm node shunt sets to 0 V: with the operating point from gmin stepping and no shunt they were up to 4 ps smaller (16.49 and -7.49 ps at tt), so the hold figure is good to about 3 ps. So a stream is captured cleanly for x from 17.5 to 229.2 ps at tt, from 26.5 to 232.2 ps at ss and from 11.5 to 224.2 ps at ff. The rule keeps x in 93.75..156.25 ps, which leaves these margins on τ (the error in τ, or the change of the slicer delay, that the chosen sel tolerates):

| Corner | τ later than assumed | τ earlier than assumed |
|---|---|---|
| tt | 76.3 ps | 73.0 ps |
| ss | 67.3 ps | 76.0 ps |
| ff | 82.3 ps | 68.0 ps |

Because each sel covers 62.5 ps and the window is about 200 ps wide, a sel may also be held with hysteresis while x stays inside the window less a guard. With a 10 ps guard that is x from 36.5 to 214.2 ps (the tightest of tt, ss and ff), 57 ps before and 58 ps after the rule's interval.

The first window bench, a replica of the input inverter, one select and a capture flop on a light and a heavy clock pair, gave later instants (21.0 ps at tt and 32.9 ps at ss for the worst case). It is gone with the block runner.

The same table maker gives slicer_q_delay_ps, from the slicer's clock at vdd/2 to its q at vdd/2 at the rx_deser input, with a 20 mV input through 150 Ω around rx_amp's 371 mV common mode and the cell as the load. It is the slower of the two edges (q falls later): 29.35 ps at tt, 37.89 ps at ss and 24.07 ps at ff, with rises of 23.75, 30.14 and 19.71 ps. The table maker took 51, 50 and 67 CPU-s at tt, ss and ff.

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

Bench `deser` in signoff/acaphi.toml (`benches/deser/deser`, `make block-deser CORNER=...`): fixed clocks with 12 ps edges through 50 Ω, slicer-like PWL sources with 15 ps edges through 200 Ω carrying PRBS7 in the slicer timing above (slicer delay 30 ps, edge slicers 31.25 ps earlier, edge streams forty bits ahead of the data stream), sel from the rule, and `rst` released half a cycle after the first f0 edge. Each output drives a two-fin inverter and 0.3 fF, ck2 and ck1 a four-fin inverter. A run is 1.36 ns from zero, with the supplies at vdd, both dividers in reset and every flop holding 0 (rx_deser-bench-operating-point.md): the word launched on the first ck2 edge after reset is skipped and the second is compared (8 data and 8 edge bits), read 20 ps before the next ck2 rising edge. The streams start 33 bits into the PRBS7, where every slicer's bits change at least twice in the compared cycles. A phase passes only with zero errors, the same shift for data and edge, no sample within 30% of vdd of vdd/2, and ck1 rising within 150 ps after the first ck2 edge and every second one and nowhere else. The bench runs phases 0 and 9 of the sixteen 15.625 ps steps, where the rule captures earliest (x = 95 ps, sel 2) and latest (x = 141.9 ps, sel 1) after the data transition. `DESER_PHASES="..." make block-deser` runs others. `benches/deser/check_words.py` does the sampling and compare, and tests/cases/deser holds its tests. Faults found in the bench's own measurements while shortening it are in rx_deser-bench-measures.md.

| Figure | tt | ss | ff | ss, rfactor and cfactor 0.8 |
|---|---|---|---|---|
| phases passed, of those run (rows deser_phases_failed, deser_phases_run) | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 |
| data and edge errors, phases 0 and 9 | 0 | 0 | 0 | 0 |
| data shift, phase 0 and 9 (bits, same for edge) | 11, 8 | 11, 8 | 11, 8 | 11, 8 |
| ck2 to latest q crossing, phase 0 and 9 (ps) | 31.4, 31.4 | 43.2, 43.2 | 24.2, 24.2 | 39.0, 39.1 |
| ck1 with the first and every second ck2 edge | yes | yes | yes | yes |
| supply current over the last 1 ns, phase 0 and 9 (µA) | 141.2, 131.3 | 136.3, 126.9 | 152.4, 142.0 | 116.9, 109.3 |
| CPU for the whole bench with clkdiv (s) | 94 | 94 | 105 | 99 |

All figures are from transistors (deser bench through signoff sim, `--at rfactor=0.8 --at cfactor=0.8` for the last column). The ck2 to q figure reads only the outputs that change at the compared word's ck2 edge; from the zero start nine rise and one falls there, so it is the slower rise. With the operating point start of the earlier runs only falling outputs changed there at tt and ff, and the figures were 29.9, 43.0 and 22.7 ps at phase 0 (rx_deser-bench-operating-point.md). The supply figure is the cell alone (its own clock pairs, dividers, flip-flops and output drivers); the loads and sources have their own supplies. It reads from 0.36 ns and so depends on the start too: 129.6 µA at tt from the operating point start. At tt 141.2 µA is 99 µW, 0.0062 pJ/bit at 16 Gb/s, under a tenth of the 0.07 pJ/bit budgeted for the deserialiser and fixed-domain clocks. The f ports take about 1.5 fF in all from the c2c cells, about 3 µW at 4 GHz, which the c2c supply carries.

The phase decks hold sel at 0 at the start and set it 10 to 20 ps into the run. This was for the operating point, which did not converge at ss with sel1 high; the decks now start from zero, because the operating point failed at ss with the passives at 0.8 by every stepping (rx_deser-bench-operating-point.md).

The removed block runner (10.2 ns a phase, three skipped words and 128 data and 128 edge bits compared) passed phases 0, 2, 4, 6, 8 and 12 at tt (sel 2, 3, 3, 0, 0, 1) and phases 0 and 1 at ss, with zero errors, and a behavioural view of the cell passed phase 0 at tt with the transistors' shift. Its data shift moved by one bit for each 62.5 ps of τ: 15, 14, 14, 13 and 12 bits at tt for phases 0, 2, 4, 8 and 12.

The other fourteen phases were run at tt, ss and ff as a sweep, with the operating point start (`DESER_PHASES`, two bench runs of seven phases at each corner, 461 and 457 CPU-s at tt, 427 and 438 at ss, 424 and 434 at ff, transistors). Every one passed with zero errors, the same shift for data and edge, no unsettled sample and ck1 aligned, with the same shifts at all three corners:

| Phases | sel | data shift (bits) |
|---|---|---|
| 1 to 4 | 3 | 10 |
| 5 to 8 | 0 | 9 |
| 9 to 12 | 1 | 8 |
| 13 to 15 | 2 | 7 |
| 0 | 2 | 11 |

The shift drops by one bit for each 62.5 ps of τ and jumps by four where τ passes 250 ps between phases 0 and 15, as it should.

At ss with rfactor and cfactor 0.8, started from zero, the same fourteen phases passed too, with the same sel and shifts and ck2 to q of 39.0 to 39.1 ps (`DESER_PHASES` with `--at rfactor=0.8 --at cfactor=0.8`, two bench runs of seven phases, 388 and 396 CPU-s, transistors).

Not run: the reset from both starting states of the /4, and a change of sel while running.
