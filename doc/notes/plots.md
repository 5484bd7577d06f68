# Training trace and margin plots

Two plots show the link model on the committed tt table set (tests/cases/model/tt): how training moves the codes, and how much margin the trained data code leaves. Both come from the model, on tables that transistor block benches wrote inside a lane run at tt (see tests/cases/model/README.md for which cells).

| File | Drawn by | From |
|---|---|---|
| doc/plots/training_trace_tt.png | doc/plots/plot_training.gp | `training.trace` of `acaphi_model --trace` |
| doc/plots/margin_scan_tt.png | doc/plots/plot_margin.gp | `margin_scan.table`, `bathtub.table`, `codes.figures` and the printed figures |

The PNGs are generated files, committed with their generators. `make plots` remakes them: it copies tests/cases/model/tt to build/plots/tt, runs `acaphi_model --zcal-only` and then `acaphi_model --trace` there, draws both PNGs in build/plots and copies them to doc/plots. It needs gnuplot (Debian package gnuplot-nox) and stops with a message without it. Two runs give byte-identical PNGs.

## Training trace

- Top: edge and data code against the RX word. Codes wrap at 64 (4 UI), so the plot shows them in -32..31 to keep the acquisition dither around code 0 from jumping across the panel.
- Middle: the eight slicer trims and `deser_sel`. The trims are drawn from thick to thin because equal trims lie on top of each other.
- Bottom: the training state. A dashed line marks the first word counted in tracking.

The trace's columns are listed in doc/model.md (Training trace).

## Margin scan

- Top: the clean margin (no noise, jitter or dither, worst of the four data slicers) at every data code, the trained data code, and `margin_ui` at that code.
- Bottom: the bathtub of each data slicer, log10 error rate against the offset from the trained instant, with the target rate marked.
- The plot states that `margin_ui` is an estimate at 1e-12 with 0.7 ps rms jitter and 2 mV rms noise. These values are read from the model's printed figures, not written into the script.

## Results at tt

`make plots`, model on the tt table set, about 1 s model CPU (0.9 and 1.0 s in two runs).

| Figure | Value |
|---|---|
| training words (restart to done) | 881 |
| handed codes | data 8, edge 0, deser_sel 3, all trims 16 |
| clean margin at data code 8 | 0.410 UI |
| best clean margin | 0.732 UI at data code 7 |
| `margin_ui` at 1e-12 | 0.100 UI (worst slicer, slicer 2) |
| dither in tracking | 0.43 codes rms, span 2 codes |

The clean margin peaks sharply: 0.34 UI at code 6, 0.73 at 7, 0.41 at 8. In this table set, d0 moves by 12.4 ps from code 6 to 7 and by 17.6 ps from 7 to 8, against 3.9 ps for an even step. That is the code bunching of doc/notes/pi-interpolation-bunching.md, and the set predates the last pi, div2 and c2c changes. So training's choice of code 8 costs 0.32 UI of clean margin against code 7 here. We redraw the plots when a newer tt table set is committed.

## Hazards

- gnuplot reads the string "1e-12" as 1 (it needs "1.0e-12"), so plot_margin.gp reads figures through awk's `%e`.
- The margin plot uses gnuplot's gd `png` terminal. With pngcairo the file is near 70 kB, against about 60 kB allowed for a committed plot. gd draws the dashed marker lines solid, so they are grey instead.
- Both scripts check their input files' headers and row counts, and stop with a message on a missing file or a non-number.
