# rx_deser wrap bench: CPU

The deser_wrap bench (`benches/deser/wrap`) runs the clkdiv deck, its own deser table, and four write starts at ss, each moved 270 ps earlier and then to 270 ps later, words compared from the first whole word; CI runs it at ss and at ss with the passives at 0.8 (rows deser_wrap_errors, deser_starts_run, deser_wrap_passives_low). In the clean-clone CI of 8784aac it cost about 2500 CPU-s at ss and 3000 CPU-s at the crossing, about a fifth of it the table maker and the rest four starts of 451 to 500 s of analysis time (624 s at the crossing).

## Changes

- **Table.** The bench runs the table maker of rx_deser-table-cpu.md: 128 to 141 CPU-s a corner against about 520.
- **bypass and KLU in the start decks** (`.options rshunt=1e9 bypass=1 klu`). On the first 0.8 ns of CI's start at θ = 5 at ss, copied under build/ and run alone: 49.3 CPU-s with neither, 48.0 s with KLU, 34.2 s with both, with the same 618 time points and every ck2, ck1 and output crossing the same to 0.001 ps. bypass skips the devices whose voltages have not moved; here it saves what KLU did in the table decks.
- **The first start after the first ck2 rise.** The deck started every flop from zero and let the start chain, the launch and run flops and both pointers settle for three cycles with wstart low. It now sets them by .ic to the state a low wstart leaves (start0..3, launch and wrun low, write pointer on entry 0, a1, a2 and rrun low, read pointer on entry 0), beside the dividers' reset state, so the first start comes at cycle 1, 90 ps after the first f0 edge after the reset's release, as a ck2 rise and a logic clock-to-q after it: two cycles less a start, 5.415 ns against 5.915 ns. The data flops, entries and output flops still settle from zero; no word before the first whole one is compared. wphase holds the first start's P from time 0. The moves, the compare window (from 8 cycles after the start to 4.4 cycles after the moves), the 2 ps steps and the sources are as before, each relative to the start.
- **DESER_PARALLEL** (default 4) runs that many starts side by side; 2 on a shared machine.

## Results

`DESER_PARALLEL=2 signoff sim -j 1 signoff/acaphi.toml deser_wrap --corner ss --out build/s18/wrap` (transistors; the row's ss setting, then its crossing with rfactor and cfactor 0.8), on a machine at a load of 9 to 10:

| Start (θ codes, P) | 5, 0 | 28, 1 | 37, 2 | 60, 3 |
|---|---|---|---|---|
| words compared, ss and the crossing | 6, 6 | 6, 6 | 6, 6 | 6, 6 |
| words in error | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| data and edge shift (bits), both | 23, 23 | 23, 23 | 23, 23 | 23, 23 |
| time points, ss | 4064 | 4044 | 4072 | 4041 |
| time points, the crossing | 4129 | 4047 | 4155 | 4038 |

deser_wrap_errors 0, deser_starts_run 4 and deser_wrap_passives_low 0: all three rows met. Every start compared six words with no unsettled sample and ck1 aligned, as in the clean-clone CI of 8784aac, whose shifts were 31 bits: the starts now come two cycles, eight bits, earlier in the stream. Both settings took 15 centring codes from their own tables.

| CPU-s | ss | the crossing |
|---|---|---|
| CI's clean-clone run of 8784aac (about) | 2500 | 3000 |
| this bench (2820 for both, split below) | about 1360 | about 1460 |
| target | 1200 | 1200 |

The 2820 CPU-s are user plus system time of the whole `signoff sim` run. A run of the bench alone at ss with one start (θ = 5, `DESER_STARTS=5`, outside signoff on the CI run's header and netlist, folder build/wraptest) took 459 CPU-s, of which about 150 s were the table and 6 s the clkdiv deck, so a start costs about 300 CPU-s and the ss setting about 1360; the crossing is the rest. Against CI's run that is 0.54 and 0.49 times, but above the 1200 CPU-s we aimed at for each: the starts are 85 % of it, and each still simulates 21.4 cycles of the whole cell.

## What would cut more, not done

- A table of the start rule's figures alone. The read decks, which give three of its five figures, are three quarters of the maker, and the launch instant shares the window's run and its partial cell; the tap's counting run and the slicer deck, which it could leave out, cost about 7 CPU-s.
- Faster moves. Legs of 3 cycles (90 ps a cycle, within sources.py's limit of 100) would save 3 of 21.4 cycles a start, but the data clock's period would swing from 340 to 160 ps at the turns, where a word was once lost at tt at 67.5 ps a cycle (rx_deser.md, Wrap bench). That is another check, not a cheaper one.
- Fewer words. The six words at ss are the minimum the moves leave: the first holds the entries written as the earlier move begins, the third those at its far end, the last the first entries written after the later move ends, at the shortest fill.
- A shorter settle before the first move. The move waits two cycles after wstart so that the launch flop has taken the tap; starting it earlier moves the data clock under the launch and lands the earlier move's far end before the first whole word.
- The four starts in one deck. KLU makes the matrix cheap, but most of a start's CPU is device evaluation, which four cells multiply by four at every time point, and the time points of four data clock phases add up; run in sequence, each start after the first needs four cycles of gap and its own tail.
- Steps of up to 3 ps. 1948 of the 4064 steps of the start at θ = 5 at ss sat at the 2 ps limit. The same deck (build/s18/wrap's start05.sp, copied under build/ and run alone) at 3 ps took 3217 time points and 256 CPU-s, and at 1 ps 6738 points and 501 CPU-s; all three compared the same six words with none in error at shift 23. Against the 1 ps run every ck2, ck1 and output crossing of the 2 ps run was within 0.107 ps, and of the 3 ps run within 0.274 ps. Four starts of 256 s would bring the ss setting to about 1180 CPU-s, but at two and a half times the 2 ps crossing error on a check whose room at ss is 4.2 ps, so the 2 ps stay.
