# clkdiv

clkdiv is a static CMOS divide-by-2. A transmission-gate master-slave flip-flop feeds back its own state through a NOR with `rst`, so `q` toggles on every rising edge of `ck` and a high `rst` sampled on `ck` loads a zero. The TX uses one on ck0 (4 GHz) for ck2 and ck2b, and rx_deser uses two for its ck2 and ck1.

| Port | Direction | Level |
|---|---|---|
| ck | in | CMOS clock, q toggles on its rising edge |
| rst | in | CMOS, active high, sampled on ck, holds q low |
| q, qb | out | CMOS, complementary |

## Design

- The clock is buffered locally into `ckb` and `ckd`. The master is open while `ck` is low and the slave while it is high. Both latches keep their state with clocked feedback inverters, so the cell is static and holds through a stopped clock.
- The next state is `NOR(state, rst)`. The loop from a rising `ck` through `ckd`, the slave, the NOR and the master is about seven gate delays, 56 ps at ss by the inverter tables, against 125 ps at 8 GHz.
- `q` is one inverter from the slave node and `qb` two, so on their own they are 13.6 ps apart. A cross-coupled pair of two-fin inverters between `q` and `qb` and a two-fin state inverter pull the edges together (see clkdiv-output-skew.md).
- Every other device is the minimum one fin, which is enough at 8 GHz at ss. Size reasons are beside the devices and cite inv_lvt_tt and inv_lvt_ss from tools/sizing/tables.

## Results

Bench `deser` in signoff/acaphi.toml (`benches/deser/deser`, `make block-deser CORNER=...`), its clkdiv deck: `ck` at 8 GHz from a source with 12 ps edges through 100 Ω, `rst` falling at 356 ps between the second and third ck edges, and four two-fin inverters on each output for the clock inputs of the four tx_ser2 cells. Period, duty and skew are taken over four q periods from the second q rise after release. The supply current includes the eight load inverters.

| Figure | tt | ss | ff |
|---|---|---|---|
| q period at 8 GHz in (ps) | 250 | 250 | 250 |
| q duty | 0.499 | 0.502 | 0.497 |
| ck to q (ps) | 35.7 | 47.5 | 28.5 |
| qb fall minus q rise (ps) | -0.3 | -0.6 | -0.2 |
| qb rise minus q fall (ps) | 1.1 | 1.5 | 0.9 |
| q while rst high (V) | 0.001 | 0.001 | 0.001 |
| first q rise after release, ck edge number | 3 (the first) | 3 | 3 |
| supply current (µA) | 34.5 | 33.5 | 38.0 |

All figures are from transistors (deser bench through signoff sim, at each corner). The row clkdiv_period holds the period to 249..251 ps at tt, ss and ff. At tt the 34.5 µA is 24 µW at 8 GHz. We did not search for the highest toggle frequency at ss.

## Behavioural view

`cells/behavioural/clkdiv.sp` has the same ports. It is a master-slave pair of gated current sources on 2 fF with three threshold poles on the output, which give 33.3 ps from ck to q at tt in the clkdiv bench (the transistor cell gives 35.7 ps). Its input capacitance is 0.25 fF on `ck` and 0.2 fF on `rst`, from 62 aF a fin (gmid_nmos_lvt_tt at Vgs = 0.7 V). It draws no supply current of its own.
