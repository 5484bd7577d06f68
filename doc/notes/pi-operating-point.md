# pi: operating point fails or warns in the bench

The bench runs the cell with rx_bias and c2c. At tt, codes 49 to 61 failed their operating point. Every node went to NaN, and gmin stepping, source stepping and the transient operating point all failed. At ss, a few codes recovered only after a "singular matrix" warning inside dynamic gmin stepping, which run_spice counts as a failure.

## Cause

The BSIM-CMG devices add no gmin of their own. In the first iterations from all-zero nodes, the parked tail gates, the unit inverters and the c2c keepers have every device around them off. The same code 49 converged with the diode bias in place of rx_bias, and it also converged without the c2c load. The failure needs all three cells together.

## Fixes

- The code lines now come through 1 kΩ, as they would from a driver. Driven straight from ideal sources, the gate-only code nets were named in the singular warnings.
- ntail is now passed by an nmos gated by en, which conducts from the first iteration. The pmos it replaced was named in the warnings.
- The bench sets `.option rshunt=1e9`, 1 GΩ from every node. That ended the NaN failures, and at 1 nA a node it moves no figure by more than the last printed digit.

## Still open

With these fixes, 2 of the 64 codes at ss still print a recovered singular-matrix warning during dynamic gmin stepping (codes 7 and 14), which failed `make block-pi CORNER=ss` at the time. `run_spice` has since stopped failing a run on a recovered warning; block-pi was not rerun after that. At tt, codes 22, 34 and 35 warn the same way, and codes 50 to 63 did not finish. The tt sweep was also stopped from outside at about code 50, so whether those codes fail on their own is not settled. A shunt of 100 MΩ and noopiter did not help code 50. The behavioural view of pi with the same rx_bias and c2c also warned at code 8, naming a device inside rx_bias, so the cause is not in this cell alone. The figures of those runs match the ones with KLU, where code 7 runs clean. We tried KLU, pivtol, source stepping alone and spice3 gmin stepping, and none of them is clean at every code. The lane deck will meet the same problem with four pi and six c2c cells.
