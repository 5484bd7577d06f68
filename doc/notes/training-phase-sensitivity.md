# Training moves a whole UI on 0.02 ps of the phase table

The model bench at tt on this round's phase table (KLU and a 2.0 ns forwarded run, phases-cpu.md) trained to other codes than CI's run of 8784aac, though every other table was the same to the byte:

| Figure | CI's run of 8784aac | This round |
|---|---|---|
| data_code, edge_code, deser_wphase | 2, 56, 0 | 17, 8, 1 |
| clean_margin_ui | 0.801 | 0.684 |
| best_clean_margin_ui (code) | 0.801 (2) | 0.801 (2) |
| scan_distance_codes | 0 | 1 |
| margin_ui | 0.528 | 0.526 |
| tracking_early_minus_late_votes | 73 | -73 |

Both runs are `signoff sim signoff/acaphi.toml model --corner tt` (transistor tables, model training). The two phase tables differ by 0.022 ps at most in the d and e columns (0.013 ps on average) and 0.028 ps in f0.

We ran the model alone (`acaphi_model --tables DIR`, about 12 CPU-s each) on copies of this round's tables with one phase table swapped in:

| phases.table | data_code, edge_code, deser_wphase | clean_margin_ui |
|---|---|---|
| this round's | 17, 8, 1 | 0.684 |
| CI's | 2, 56, 0 | 0.801 |
| this round's with CI's f0 column | 17, 8, 1 | 0.684 |
| CI's with this round's f0 column | 2, 56, 0 | 0.801 |

So the d and e columns, not f0, move the lock. Codes 17 and 8 are codes 2 and 56 moved by 15 and 16 codes, about one UI, with the word phase one step on. The scan still finds code 2 as the widest clean margin, and the trained code is one code from it, which scan_distance's limit of 1 still passes.

Cause: not found. A change of 0.02 ps, about a two-hundredth of one code step, tips the training between two locks a UI apart, whose early-minus-late vote counts are 73 and -73. It may be the same edge as the CDR's dither at other divider releases (scan-circle.md); we did not look further.

Fix: none in this round. The phase table is within its 0.3 ps tolerance; the training's choice between the two locks needs its own look.
