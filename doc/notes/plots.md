# Training trace and margin plots

Two plots show the link model on the committed tt table set (tests/cases/model/tt): how training moves the codes, and how much margin the trained data code leaves. Both come from the model, on tables that transistor block benches wrote inside the model bench of a whole signoff run (see tests/cases/model/README.md for which run).

| File | Drawn by | From |
|---|---|---|
| doc/plots/training_trace_tt.png | doc/plots/plot_training.gp | `training.trace` of `acaphi_model --trace` |
| doc/plots/margin_scan_tt.png | doc/plots/plot_margin.gp | `margin_scan.table`, `bathtub.table`, `codes.figures` and the printed figures |

The PNGs are generated files, committed with their generators. `make plots` remakes them: it copies tests/cases/model/tt to build/plots/tt, runs `acaphi_model --zcal-only` and then `acaphi_model --trace` there, draws both PNGs in build/plots and copies them to doc/plots. It needs gnuplot (Debian package gnuplot-nox) and stops with a message without it. Two runs give byte-identical PNGs.

## Training trace

The trace covers training and the first 512 words of tracking; the title gives the last word drawn and the trace's last word, because the eight tracking records (doc/model.md) run on for 16384 words.

- Top: edge and data code against the RX word. Codes wrap at 64 (4 UI), so the plot shows them in -32..31 to keep the acquisition dither around code 0 from jumping across the panel.
- Middle: the eight slicer trims and `deser_wphase` (the write phase of the last start). The trims are drawn from thick to thin because equal trims lie on top of each other. The model trains them on the slicers' measured offsets (mismatch seed 1, slicer_offset.table), so they leave 16 during the offset state.
- Bottom: the training state. A dashed line marks the first word counted in tracking.

The trace's columns are listed in doc/model.md (Training trace).

## Margin scan

- Top: the clean margin (no noise, jitter or dither, worst of the four data slicers) at every data code, the trained data code, and `margin_ui` at that code.
- Bottom: the bathtub of each data slicer in the worst of the eight dither records, log10 error rate against the offset from the trained instant, with the target rate marked.
- The plot states that `margin_ui` is an estimate at 1e-12 with 0.7 ps rms jitter and 2 mV rms noise. These values are read from the model's printed figures, not written into the script.

## Results at tt

`make plots`, model on the tt table set (CI's signoff run of commit b35e320, with slicer_offset.table and pulse.figures added by their makers, tests/cases/model/README.md), 3.6 s model CPU and 5.3 s more for the seven other releases. The model trains the trims on seed 1's offsets and starts the RX at the circuits' release.

| Figure | Value |
|---|---|
| training words (restart to done) | 895 |
| handed codes | data 0, edge 57, deser_sel 3, trims 16, 18, 18, 20, 16, 18, 18, 13 |
| trimmed thresholds | within 3.05 mV of the amplifier's output at vref |
| clean margin at data code 0 | 0.577 UI |
| best clean margin | 0.790 UI, at code 50 (0.793 UI at code 2) |
| `margin_ui` at 1e-12 | 0.428 UI, worst of eight records, spread 0.0001 UI |
| dither in tracking | 0.48 codes rms, span 1 code |
| latency | 5.19 word clocks at the circuits' release, 5.19 to 5.94 over the 8 |

Training now lands two codes early of the widest clean margin, because the start moved the RX word phase (doc/notes/model-release.md). Before these changes, on the same tables with no offsets and the RX start at a constant 500 ps:

| Figure | Value |
|---|---|
| training words (restart to done) | 895 |
| handed codes | data 2, edge 57, deser_sel 3, all trims 16 |
| clean margin at data code 2 | 0.793 UI |
| best clean margin | 0.793 UI, at code 2 |
| `margin_ui` at 1e-12 | 0.530 UI, one record |
| dither in tracking | 0.48 codes rms, span 1 code |

With the old interpolator (table set of the run of 433cb3b) training handed data code 9 with 0.331 UI of clean margin against a best of 0.683 UI, and `margin_ui` was 0.095 UI: d0 moved by 16.5 ps from code 7 to 8, and the scan's centre in codes fell where the margin falls off. The clean margin now rises and falls in near-even steps and training lands on its peak.
