# Corner table sets

The folders tt/, ss/ and ff/ hold table sets for the logic bench's corner cases (scan_centre_CORNER, zcal_CORNER) and for `make plots`. They are generated files: the block benches' table makers (benches/tables/*) wrote them inside the model bench of a whole `signoff run signoff/acaphi.toml` (`bash .ci/run` on a clean clone of commit b35e320, the first with the gate-filtered interpolator), on transistors, and they are copied here unchanged from build/signoff/acaphi/spec/model/CORNER/.

Two files were added later by their makers, on transistors, from this branch's makers on the same cells:

- slicer_offset.table, the eight slicers' thresholds for mismatch seed 1, written by the model bench's offset step (benches/model/offsets) through `MODEL_STEPS=offsets signoff sim signoff/acaphi.toml model --corner CORNER`;
- pulse.figures, which gained `tx_pipeline_ps`, written by the pulse table maker (benches/tables/pulse) through `MODEL_STEPS="zcal pulse" signoff sim signoff/acaphi.toml model --corner CORNER` at ss and ff and the whole model bench at tt. Its pulse.table and its other figures are those of the set above, byte for byte, so only pulse.figures was copied.

To renew a set, run `signoff sim signoff/acaphi.toml model --corner CORNER` and copy amp.figures, amp.table, deser.figures, impedance.table, phases.table, pulse.figures, pulse.table, slicer.figures, slicer.table, slicer_offset.table and zcal.table from its run folder.

deser.figures in tt/, ss/ and ff/ is newer than the rest of each set: it holds the elastic rx_deser's figures (doc/notes/rx_deser-elastic.md, Table figures), made by `benches/tables/deser` inside the deser bench of `signoff sim signoff/acaphi.toml deser --corner CORNER` on the transistor cell, copied unchanged from its run folder's tables/deser.figures: tt from the cell before the start-hop fix (doc/notes/rx_deser-start-hop.md), ss and ff after it; at ss the last step, figures.py, was rerun by hand on that run's own measurements after its read hold limit was widened. The other tables of the sets were made with the first rx_deser as a load.
