# Pulse table: the launch stays late, and ss is not repeatable to 1 mV

Two findings from cutting the CPU of benches/tables/pulse (tables-cpu.md, Pulse and slicer, second cut). All runs are transistor decks at zp = zn = 7 (tt), 14 and 13 (ss), 1 and 1 (ff), one ngspice at a time.

## An earlier pulse moved its falling edge by 0.25 ps

The data deck spends 2.6 ns before the pulse, because the TX pipeline starts with stale ones and the line's tail must settle after them. We cleared the stale ones so that the pulse could go in the first word, 0.7 ns into the run, with a run of 2.26 ns instead of 3.76 ns.

- `.nodeset` of every latch output in tx_ser2 and tx_mux4 to 0: no effect. The direct Newton pass failed and dynamic gmin stepping found the ones again.
- `.ic` on the same nodes: the operating point fell through both gmin steppings to source stepping (87 s of a 148 CPU-s run, tt) and the TX clocks started 300 ps earlier than before.
- A bench clamp on the same nodes, a B source of 100 ohm enabled from 10 to 100 ps after the operating point: the pad was at the zeros level from 0.25 ns, the clocks as before, 58 CPU-s for the deck (tt).

In both runs that got the pulse out 1.2 ns in, the data pulse differed from the old table by 4.97 and 5.06 mV at 151 ps, its falling edge about 0.25 ps later; the slot delay moved by 0.02 and 0.06 ps.

- Cause: the TX clock path is still settling at 1.2 ns. The CML tails are enabled at 20 ps, and nbias recovers within about 1 mV only 3 ns after it (rx_bias-enable-droop.md). The old table's pulse leaves 2.7 ns in.
- Fix: the pulse stays in the first word that reaches the pad 2.6 ns or more into the run. Only the loads that do not move the pad went out of the decks.

## A change of time steps alone moves the ss pulse by 10.8 mV

At ss the old data deck with one more pwl source added, 1 mV into 1 kohm with a corner at 1.2345 ns and nothing else on its node, gave a data pulse 10.8 mV off the old table at 115 ps and a slot delay of 120.774 ps against 121.234. The same deck without the eight held slicers gave 10.8 mV and 120.776 ps too. At tt the same added source moved nothing in the table beyond 0.0001 mV.

- So at ss the pulse's rising edge moves by up to 0.46 ps with the solver's time steps alone, and the old ss table is one draw of that. No change to the deck can be held to 1 mV of it at ss; ours differs by 2.65 mV (slot delay 0.08 ps).
- Cause: not found. The difference sits on the leading edge of slot 0, so we suspect a TX stage at ss whose output edge depends on how close its data arrives to its clock.
- Fix: none yet. A check worth adding to the tx bench is the slot 0 edge at ss under a moved time step.

## The data deck's operating point must be found the old way

Source stepping alone (`.options noopiter gminsteps=0`) found the data deck's operating point in 0.7 CPU-s instead of 9.5 through dynamic gmin stepping (tt), and the table moved by 0.016 mV at tt and stayed within 0.72 mV of the old one at ss. At ff the first ck2 rise came at 566.7 ps instead of 691 ps, and the maker stopped on its check of that rise; let through, the table moved by 5.46 mV and the slot delay by 0.19 ps.

- Cause: the TX dividers are bistable at the operating point, and the state they settle in depends on the path of the solver. The pulse leaves at a fixed time after the tails' enable only when they start as in the old run.
- Fix: the data deck keeps ngspice's own sequence.
