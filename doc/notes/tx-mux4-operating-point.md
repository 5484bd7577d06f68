# tx_mux4: no operating point at ff

- Symptom: the tx bench's edge deck at ff stopped at its operating point: dynamic and true gmin stepping and source stepping all failed, then "Transient op failed, timestep too small". tx_mux4 alone with its four clock sources failed the same way. tt and ss converged. The first tx bench had never been run at ff.
- Cause, as far as we found it: the first deck started all four clock sources low. With every clock low, each clocked-inverter latch has its pull-up path on and its pull-down path off, so its nodes have no defined low state. Starting the clocks at their levels alone did not help, nor did the 1 Gohm shunt alone, so the solver also needs the shunt's path on nodes whose devices are off.
- Fix: each clock source starts at the level that its phase has at time 0 (ck0 and ck270 high, ck90 and ck180 low), and the deck carries the lane's 1 Gohm shunt on every node (`.options rshunt=1e9`). With both, tx_mux4 alone converges at ff in one operating point (gmin 1e-10 in place of the shunt also converged), and the tx bench runs at all three corners.
