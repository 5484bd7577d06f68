# Corner table sets

The folders tt/, ss/ and ff/ hold table sets for the logic bench's corner cases (scan_centre_CORNER, zcal_CORNER) and for `make plots`. They are generated files: the block benches' table makers (benches/tables/*) wrote them inside the model bench of a whole `signoff run signoff/acaphi.toml` (`bash .ci/run` on a clean clone of commit b35e320, the first with the gate-filtered interpolator), on transistors, and they are copied here unchanged from build/signoff/acaphi/spec/model/CORNER/.

To renew a set, run `signoff sim signoff/acaphi.toml model --corner CORNER` and copy amp.figures, amp.table, deser.figures, impedance.table, phases.table, pulse.figures, pulse.table, slicer.figures, slicer.table and zcal.table from its run folder.

Each deser.figures here is still the capture-select cell's (setup_ps, hold_ps and the slicer's q delays), without the elastic stage's keys, so the model refuses these sets and scan_centre_CORNER is a listed miss until the transistor table maker's elastic figures are copied in.
