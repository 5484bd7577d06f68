# div2: latch tails in triode at ss

div2's latches stack a pair (nmos_slvt) on a clock device on a 16-fin nmos_lvt tail. With the clock device an lvt of 16 fins and pairs of 16, the tails bench (doc/notes/tails.md, cells of ce6406a, nbias settled) read the latch tails 25-28 mV below vdsat at ss and 68 mV below at ss with the passives at 0.8, over the whole cycle, with 0.87 and 0.80 of their unit current. i and q swung 0.304 V at ss and 0.284 V at ss with the passives at 0.8 (same decks, settled peak).

## Cause

At ss with the passives at 0.8 the latch outputs swing 0.30-0.65 V. The conducting pair device has its gate on the high output and its drain on the low one, so it runs with 60 mV of vds, in triode, and needs 0.40 V of gate to pass the tail current: its source sat at 0.24 V. The lvt clock device below it, on, dropped another 90 mV, and the tail's drain sat at 0.14-0.17 V against a vdsat of 0.21 V. The latch loads of 43k/16, raised earlier for swing, made the low output lowest.

## Fix

Each step in the tails bench at ss with the passives at 0.8, transistors, least latch tail headroom:

| Latch | Headroom |
|---|---|
| lvt clock devices of 16 fins, pairs of 16, 43k/16 loads, replica of ce6406a | -67.5 mV |
| slvt clock devices of 32 fins, pairs of 32, 43k/16, replica stacked as a latch (doc/notes/rx_bias-replica.md) | -34.7 mV |
| the same with 35k/16 loads | -10.1 mV |
| pairs of 48 fins | -1.2 mV |
| loads of 32k/16, the replica's pair at 24 fins | +18.9 mV |

- The clock devices are nmos_slvt with 2 fins a tail fin. An earlier slvt clock pair of 16 fins passed 14-16% of the tail to the idle pair at ss with the resistors low (div2.md). With the common node now at 0.2-0.25 V, the off device carries at most 3.4% of the tail once the clocks are 0.3 V apart, and 2.1% on average once they are 0.25 V apart, at ss with the passives at 0.8 (master latch, tails deck with the device currents saved, outside signoff).
- The track and hold pairs have 48 fins, 3 µA a fin at the crossing.
- The loads are 2.0 kΩ·rfactor (32k/16). A larger load pulls the low output down and the pair on it takes the tail's headroom.

With the lower latch swing the buffers switched less fully and i and q fell to 0.29 V at ss with the passives at 0.8, because the pi gate filters (20k+40k+20k a cell, four cells) load i to ib with 20 kΩ and take a tenth of the swing. The buffer loads went from 35k/32 to 38k/32 (1.2 kΩ·rfactor).

## Result

| Figure | ss before | ss | ss, 0.8, before | ss, 0.8 |
|---|---|---|---|---|
| Latch tail headroom | -28 mV | +75 mV | -69 mV | +16 mV |
| Buffer tail headroom | +70 mV | +70 mV | +32 mV | +13 mV |
| Latch tail current over its unit | 0.87 | 1.016 | 0.80 | 1.025 |
| div2_swing_v (div2 bench) | | 0.3126 V | | 0.3043 V |
| Settled i and q swing (tails deck, last 0.5 ns) | 0.304 V | 0.314 V | 0.284 V | 0.305 V |
| Start edge over 8 releases, misses | 2nd, 0 | 2nd, 0 | 2nd, 0 | 2nd, 0 |

Headroom and current from the tails bench (`--out build/s18-tails`), swing and starts from the div2 bench (`signoff sim signoff/acaphi.toml div2 --corner ss --out build/s18-div2`, which runs both settings, 221 and 205 CPU-s), transistors, with rx_bias's faster loop. The "before" figures are the tails deck on the cells of ce6406a outside signoff (the settled swing is the peak of the last 0.5 ns of that deck, not the div2 bench's figure, which the old bench did not print); the starts before are the README's. The larger i and q swing lowers their common mode, so pi's unit tails lost about 10 mV of headroom (+48 mV at ss, -4 mV with the passives at 0.8, against +69 and +1 mV).

## Still open

- The clock converter (div2_clock) is a mirror-loaded pair driving an inverter: when its output falls it pulls down to the common node, so its tail leaves saturation in every cycle (-86 mV at ss, -126 mV with the passives at 0.8). c2c has the same stage. A converter whose tail stays saturated needs its output low held above about 0.25 V, which the inverter after it does not accept at ff, or a resistor-loaded stage ahead of the inverter.
