# Corner table sets

The folders tt/, ss/ and ff/ hold table sets for the logic bench's corner cases (scan_centre_CORNER, zcal_CORNER). They are generated files: the block benches' table makers (benches/tables/*) wrote them inside a lane bench run, and they are copied here unchanged.

| Set | Run that made it | Cells |
|---|---|---|
| tt | `make lane CORNER=tt` (`signoff sim signoff/acaphi.toml lane --corner tt`), transistors | cells of that run, before the last div2, pi and c2c changes and before the 16-step phase run |

The ss and ff sets are not made yet, so their cases stay listed misses in tests/cases/logic/misses.
