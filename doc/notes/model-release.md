# The divider release in the model

The model now starts the RX at the divider release that the circuits give (design review C3): the forwarded clock's first rise reaches the RX pads the pulse table's `tx_pipeline_ps` plus `slot_delay_ps` after `clock_run`, the release comes on its 2nd rise and div2 starts 3 rises later, and the RX's first f0 is the first at or after that (doc/model.md, RX start). Before, the start was a constant 500 ps after `clock_run`, to the first ck2 instant. On the synthetic corner and the tt tables the new start falls where `--release-edge 5` fell before, so every figure taken at release 0 moved to another of the 8 word phases. Two results change with it.

## Training lands on another data code

On the tt tables of the model bench's run below, training hands a data code that depends on the release:

| Release edge | 0 | 1, 2 | 3, 4 | 5, 6 | 7 |
|---|---|---|---|---|---|
| data code handed (edge code 57 at every release) | 0 | 1 | 1 | 2 | 2 |
| clean margin at it, UI | 0.577 | 0.682 | 0.685 | 0.793 | 0.793 |
| `margin_ui` at 1e-12, UI | 0.428 | 0.428 | 0.428 | 0.524 | 0.524 |
| latency, word clocks | 5.188 | 5.438 | 5.688 | 5.938 | 5.188 |

Model on the tables of `signoff sim signoff/acaphi.toml model --corner tt --out build/model-tt2` (transistors), `acaphi_model --tables DIR --release-edge N`. The widest clean margin is 0.793 UI at code 2. At the circuits' release (0) training lands two codes early and leaves 0.577 UI, against 0.793 UI at the start we used before. The edge code is the same at every release, so the offset scan's centre seemed to move with the word phase. The cause turned out to be two things, neither in the release (doc/notes/scan-circle.md, Third attempt). The scan centred its clean run in codes, and tt's codes are uneven (3.0 to 5.8 ps), so the middle offset lay two codes early of the run's middle in time. And the edge code that the scan holds is the loop's dither state when the hold falls (56 or 57 at tt), which depends on the word phase, while the handed code is the trained offset from the edge code held most in tracking. Training now centres the run in time by the interpolator's code steps, and lands on the widest clean margin at the circuits' release at tt, ss and ff, within one code at the other releases. The lane runs the codes handed at the circuits' release: at tt it measured 0.493 UI at data code 0 (margin agreement 17.17%, against 11.1% at code 2 in CI's run of b35e320), every lane row still met (doc/notes/model-bench.md).

## A restart after a wrap loses the latency at two releases

The logic bench's `lock_restart` case (synthetic corner: lock at every code, drift 270 ps each way, restart training, words compared at the trained latency) failed at every lock code once the model started at the circuits' release: after the later wrap the restart came back with 256 of 256 words off the trained latency, and the following earlier wrap restored it. We ran the case at lock codes 0, 16, 32 and 48 from each release through a scratch copy of the bench with the release as a setting (not committed): it fails at releases 0 and 7 and passes at 1 to 6. So the restart keeps the word alignment only when the RX word clock sits in 6 of the 8 phases; the circuits' release is one of the two others. This is the failure that the elastic stage's kept fill is for (design review P1, doc/notes/rx_deser-elastic.md), which starts the write side from the kept data phase at every start. `lock_restart` is a listed miss of the logic bench until that lands (tests/cases/logic/misses); the case itself is unchanged.
