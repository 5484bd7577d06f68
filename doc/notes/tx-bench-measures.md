# tx bench: two errors in the first analysis

The first version of `benches/blocks/tx/analyse.awk` had two measurement errors, found on the first tt run and by the synthetic cases in `test_analyse.sh`.

- Data-to-clock skew read 14.2 ps. The data crossing phase was taken modulo the UI from time zero, the clock's from the ck0 rise at 200 ps, so the 12.5 ps difference of the two references went into the figure. Fix: both phases are now taken from the ck0 rise. The first tt run then gives 1.7 ps.
- The 10-90% edge took the last sample below 10% and the first above 90%, so each edge read up to one sample (0.5 ps) long on each side. The synthetic 8 ps and 11.2 ps ramps read 9 and 12 ps. Fix: both level crossings are interpolated between samples, and the cases now read within 0.1 ps.

That runner, analyse.awk and its cases were later removed with the other corner runners that swapped headers with sed. The tx bench in signoff/acaphi.toml replaced it.
