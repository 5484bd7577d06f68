# rx_deser: the capture instant depends on the flop's starting state

The first version of `benches/tables/deser` started every capture flop from the operating point and bisected on the first clock edge. At tt it gave a rising-data instant of 8.5 ps before the f edge. A probe with the old window bench's replica circuit showed that this was too early: at a 12 ps lead the replica captured the rising edge on its first clock edge but missed it on its second (both transistors, tt).

Cause: the capture flop is a transmission-gate master and slave. When the slave opens on the clock edge it shares charge with the master's output node. A slave still holding the old level pulls the master back toward it, so a new level must arrive earlier. A slave holding the new level helps the master, so a late change away from it is caught later. From the operating point the slave holds whatever state the solver found.

Fix: the window deck sets each capture flop's slave with `.ic`. The cases that bound setup start from the old level, the ones that bound hold from the new level. At tt the rising instant on the light f0 pair is 14.5 ps from the old level and 11.5 ps on the identical f90 pair from the new level. setup_ps is the largest instant of the eight cases and hold_ps minus the smallest, so a wrong guess about which state is worse can only narrow the spread, never drop a case that was run.

The keeper nodes between each latch's clocked and data devices float while the clocked device is off, and their charge moves the instant too. The deck's 1 Gohm shunt on every node, added for the operating point (rx_deser-bench-operating-point.md), starts them at 0 V. Against the first gmin-stepping operating points without the shunt, single instants moved by up to 4 ps (f270 rising from the old level, 12.5 to 16.5 ps at tt) and the figures by up to 3 ps:

| Corner | setup_ps, no shunt | setup_ps, shunt | hold_ps, no shunt | hold_ps, shunt |
|---|---|---|---|---|
| tt | 16.49 | 17.47 | -7.49 | -10.49 |
| ss | 25.49 | 26.49 | -12.49 | -13.49 |
| ff | 11.49 | 11.49 | -4.48 | -5.48 |

In a running cell these nodes keep the level they were last driven to, which neither start reproduces. A prior clock cycle with both data levels would set them as the circuit does but would make each bisection step about three times as long, so we did not add it. The table maker's figures are the shunt column.

The real cell also gives smaller instants than the old replica bench (21.0 ps at tt for a falling edge against 17.5 ps now). The replica had three flops on its light clock pair where the cell has two, and a lumped 0.2 fF on the input inverter. We did not trace the difference further, because the table maker now uses the cell itself.
