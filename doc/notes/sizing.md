# Sizing tables

We size devices from gm/ID and inverter delay tables that `tools/sizing` builds from ngspice runs of the ASAP7 BSIM-CMG devices. The program is C++17 and drives ngspice in process through libngspice. It is a design tool, not a bench, so it keeps its own corner list (below) rather than signoff's `$SIGNOFF_HEADER`. A run stops with an error on any ngspice message that `benches/common/run_spice` treats as a failure, on a missing vector or a sweep of the wrong length, and on an unknown corner, an unset `$PDK_ROOT`, a missing OSDI or model file or device.

The .spiceinit is made as `run_spice` makes it outside signoff: the template `benches/common/spiceinit` with its `osdi` line pointed at `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`. The tool writes it to `build/sizing/spice/.spiceinit` and runs it line by line, so it loads the same OSDI with one thread. Each corner's header (models, temperature, vdd, rfactor, cfactor) is written beside it as `build/sizing/spice/CORNER.spice` and included by every deck. No project file names the kit's install path.

| Corner | Models under `$PDK_ROOT/asap7/models/ngspice` | vdd (V) | Temperature (°C) | rfactor, cfactor |
|---|---|---|---|---|
| tt | 7nm_TT.pm | 0.70 | 25 | 1.0 |
| ss | 7nm_SS.pm | 0.665 | 105 | 1.2 |
| ff | 7nm_FF.pm | 0.735 | -10 | 0.8 |

These are the specification's corners, the same values as signoff's. The tables use vdd, the temperature and cfactor; rfactor is written for completeness. A table is written to a temporary file and renamed only when it is complete.

```
make sizing        # build build/sizing/sizing
make tables        # every table into tools/sizing/tables, about 55 s on one core
make sizing-test
build/sizing/sizing gmid nmos_lvt ss
build/sizing/sizing inverter slvt ff
```

Every CSV file begins with one comment line that names the generator and `make tables`.

## gm/ID tables

`gmid_DEVICE_CORNER.csv` covers nmos and pmos in lvt, slvt and rvt at tt, ss and ff. The device is one fin at l=21n with the junction geometry of the block convention, source and bulk at ground. Vgs is swept from 0 to vdd in 5 mV steps at Vds = vdd/2 and at Vds = vdd. PMOS voltages and currents are given as magnitudes.

| Column | Source |
|---|---|
| vgs, vds | V |
| id_per_fin_ua | the model's channel current `ids` |
| gm_over_id | model `gm` over ids (1/V) |
| gm_over_gds | model `gm` over model `gds` |
| ft_ghz | gm / (2π Cgg) |
| cgg_per_fin_af | model `cgg`, the total gate capacitance with overlap and fringe |

The OSDI device exposes gm, gds and cgg as operating-point values, so the columns use the model's analytic derivatives. Every point is checked against finite differences of the DC sweeps, and a disagreement stops the run:

- the drain terminal current agrees with ids within 1% above 1 nA,
- gm agrees with the central difference of the terminal current over ±5 mV of Vgs within 2% above 100 nA,
- gds agrees with the difference of two more sweeps at Vds ± 5 mV within 5% above 1 µA,
- Cgg agrees with the charge difference of the gate charge `qg` over ±5 mV of Vgs within 2% at every point.

We do not take the columns from the differences themselves. The terminal current carries the drain leakage (GIDL, about 1 pA at Vgs = 0 for nmos_rvt at ff), and below a few pA it moves in steps of about 0.5 pA even with abstol at 1e-16, so its differences scatter by several percent in weak inversion. The sweeps run with reltol 1e-7, abstol 1e-16 and vntol 1e-10.

## Inverter tables

`inv_FLAVOUR_CORNER.csv` covers lvt, slvt and rvt inverters at tt, ss and ff. A PWL source with 10 ps edges drives two inverters of the device's own size, so the device under test sees a fan-out-one edge from a real driver. The load is one inverter of fanout times the device's fins, plus 0.15 fF of wire (times cfactor) on every net. Delays are taken between 50% crossings of the device's input and output, slews between 20% and 80% of vdd, with a 0.2 ps maximum step. `tpd_rise_ps` and `slew_rise_ps` belong to the rising output.

The n:p ratios are 1:1 (nfin_n 1, 2, 4, 8) and 2:3 (nfin_n 2, 4, 8, 16). They bracket the balanced ratio. At tt a pmos_lvt fin carries 89% of an nmos_lvt fin's current at full drive, so the 1:1 rise is about 5% slower than its fall and the 2:3 rise about 9% faster. A balanced inverter is near 9:10.

## Key figures

All figures are from `tools/sizing`, transistors, in the committed tables. gm/ID is at Vds = vdd/2 and interpolated in log(ID). fT peak is the highest fT of the Vds = vdd sweep. Inverter delays are the mean of rise and fall for the 1-fin 1:1 inverter and for the 2:3 inverter of 2 and 3 fins.

| Figure | tt | ss | ff |
|---|---|---|---|
| nmos_lvt ID per fin at Vgs = Vds = vdd (µA) | 42.8 | 29.4 | 61.0 |
| pmos_lvt ID per fin at Vgs = Vds = vdd (µA) | 38.0 | 24.2 | 57.4 |
| nmos_slvt ID per fin at Vgs = Vds = vdd (µA) | 48.6 | 34.1 | 67.8 |
| nmos_lvt gm/ID at 1, 5, 20 µA/fin (1/V) | 26.6, 14.1, 5.0 | 21.1, 10.9, 3.4 | 30.8, 16.9, 6.6 |
| pmos_lvt gm/ID at 1, 5, 20 µA/fin (1/V) | 21.8, 11.5, 3.9 | 16.7, 8.2, not reached | 25.8, 14.3, 5.9 |
| nmos_lvt fT peak (GHz) | 344 | 290 | 384 |
| pmos_lvt fT peak (GHz) | 320 | 237 | 379 |
| LVT 1:1 FO1 / FO4 delay (ps) | 4.9 / 7.8 | 7.3 / 11.0 | 3.4 / 6.0 |
| LVT 2:3 FO1 / FO4 delay (ps) | 3.5 / 6.5 | 5.0 / 8.7 | 2.7 / 5.3 |
| SLVT 2:3 FO1 / FO4 delay (ps) | 3.0 / 5.9 | 4.2 / 7.7 | 2.4 / 5.0 |

At ss a pmos_lvt fin reaches only 18.9 µA at Vds = vdd/2, so its 20 µA figure is missing.

## Tests

`make sizing-test` prints one line a case and fails on any failure.

- Every table is present, has its comment line, and parses as numbers with a constant column count.
- A fresh run of gmid_nmos_lvt_tt, gmid_pmos_lvt_ss, gmid_nmos_lvt_ff and inv_lvt_tt matches the committed file exactly, so each corner row is checked.
- ID per fin of nmos_lvt at tt, Vgs = Vds = 0.7 V, is 42.8 µA within 2%, and within 0.5% of a plain ngspice `.op` run through `run_spice`. The plain decks include a tt header that the test writes itself from `$PDK_ROOT`, not the tool's.
- The 2:3 FO4 LVT row at tt agrees within 2% with ngspice's own `.meas` on a plain deck.
- In every gm/ID table, gm/ID peaks below 1 µA and then falls as ID rises, by at least a factor of 3 at Vgs = vdd.
- The gm column agrees within 3% with a difference of the ID column above 1 µA, and fT with gm and Cgg within 1%.
- In every inverter table, delay grows with fan-out.
- An unknown corner, a missing `.spiceinit` template, an unset `$PDK_ROOT`, a kit root nokit without the OSDI or without the model files, a device or flavour of the made-up kit nokit, and a bad command line each give a clear message and a non-zero exit.

We checked that the tests catch a factor of 2: doubling the ID column or the rise delay of a copy of the tables fails six cases. A copy of the tool with the ss temperature at 25 °C and the ff vdd at 0.70 V fails fresh_gmid_pmos_lvt_ss and fresh_gmid_nmos_lvt_ff.

## Failures met

- The pmos_lvt sweep at ff failed its own check because gds from a difference came out at zero or negative near Vgs = 0. The default abstol of 1 pA swamped the differences of the off current. We tightened the tolerances of the sweeps and took the derivatives from the model.
- gm/ID appeared to rise with ID below 1 nA in eight tables. The terminal current carried the drain leakage and steps of about 0.5 pA. The ID column now uses the channel current, checked against the terminal current above 1 nA.
- Inverter runs failed on a singular matrix warning during gmin stepping, first at 4:6 fins with fan-out 4. We give the chain a nodeset at its settled levels, so the operating point needs no stepping.
- Options set by one circuit outlive it in libngspice, so the inverter decks restore the default reltol, abstol and vntol after the tight gm/ID sweeps.
- `make sizing-test` broke when `benches/common/spice/.spiceinit` was removed, and the tool read corner headers `benches/common/CORNER.spice` that named the kit's install path. The tool now builds its .spiceinit from the template and `$PDK_ROOT` as `run_spice` does, and its corners from its own list and `$PDK_ROOT`; the corner headers are gone. The committed tables were not regenerated: fresh runs at tt, ss and ff match them byte for byte.
