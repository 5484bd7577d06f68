# Corner table sets

The folders tt/, ss/ and ff/ hold table sets for the logic bench's corner cases (scan_centre_CORNER, zcal_CORNER) and for `make plots`. They are generated files: the block benches' table makers (benches/tables/*) wrote them inside the model bench of a whole `signoff run signoff/acaphi.toml` (`bash .ci/run` on a clean clone of commit b35e320, the first with the gate-filtered interpolator), on transistors, and they are copied here unchanged from build/signoff/acaphi/spec/model/CORNER/.

To renew a set, run `signoff sim signoff/acaphi.toml model --corner CORNER` and copy amp.figures, amp.table, deser.figures, impedance.table, phases.table, pulse.figures, pulse.table, slicer.figures, slicer.table and zcal.table from its run folder.

tt/deser.figures is the elastic stage's, from the transistor table maker (benches/tables/deser), copied in unchanged; the other tt tables are still from b35e320. ss/ and ff/ still hold the capture-select cell's deser.figures (setup_ps, hold_ps and the slicer's q delays), without the elastic stage's keys, so the model refuses those sets and scan_centre_ss and _ff are listed misses until their elastic figures are copied in.
