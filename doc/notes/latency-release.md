# Latency over the divider releases

rx_gearbox's word register takes 16 bits at `alignment` from a 64-bit reach: the last three raw words and the two ck2 samples that the next raw word takes on the same ck1 edge. Alignments 32..47 read those samples, a word clock earlier than the same bits at 16..31. Training's alignment search now looks at 24..39, where it looked at 16..31.

## Where the worst release loses its time

The model trains from each of the 8 divider releases and prints the worst latency beside the circuits' release (doc/model.md). Before this change ff gave 5.29 word clocks at the circuits' release and 6.04 at its worst, over the specification's limit of 6 word clocks.

Of the lines in the architecture's latency budget, only "phase to the RX word register" changes with the release. Each release moves the RX clocks one forwarded-clock cycle (125 ps) against the data. The buffer's read on f0 or f180 puts the data into the fixed domain in steps of 250 ps (one entry, 4 bits), so the trained alignment moves 4 bits every two releases. A lower alignment takes older bits, 0.25 word clocks later for every 4 bits. The other lines are the same at every release: on ff's tables, latency plus alignment/16 is 7.166 word clocks at all 8 releases.

| ff release | 0, 1 | 2, 3 | 4, 5 | 6, 7 |
|---|---|---|---|---|
| alignment, search in 16..31 | 30 | 26 | 22 | 18 |
| latency, word clocks | 5.29 | 5.54 | 5.79 | 6.04 |
| alignment, search in 24..39 | 30 | 26 | 38 | 34 |
| latency, word clocks | 5.29 | 5.54 | 4.79 | 5.04 |

Model (`acaphi_model --tables` with the lane's pattern, `releases.table`), on copies of the ff tables of CI's clean-clone run of d196445 (transistor table sets).

The word register's phase cannot take the time back. ck1 comes from rx_deser's dividers, and its phase against the data is what the release sets. The alignment can. Any 16 alignments hold each word once, so the 8 releases always spread over 0.75 word clocks, but the window sets where that spread lies. With 16..31 the word was never taken from the samples, so a release whose match fell at 16..23 waited a word clock that 32..39 does not need.

## Cost

A start after training corrects the alignment by 4 bits for each entry that the output moved (doc/logic.md, Entries a start moves). From 16..31 there were at least 16 bits of room each way. From 24..39 there are at least 8 bits above (2 entries, about 500 ps of net later drift over successive starts without a training) and at least 24 below. The logic bench's `lock_restart` (270 ps each way from 64 lock codes) and the wrap cases pass with it. A window higher still (28..43) would take ff's worst to 5.29, but leave only 4 bits (one entry) above, all of which the 270 ps later legs of `lock_restart` use.

## Results

The TX launch was mended after this change: the model now sends each byte one ck2 cycle after the rise that registered it, and tx_gearbox puts a word's low half on `serial_data` at the edge that registers the word (doc/notes/tx-register-to-line.md). `signoff sim signoff/acaphi.toml model --corner C` on 6c35fce (the model bench's own transistor tables, then the model) gives, in word clocks:

| Release | 0 (circuits') | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, latency (alignment) | 4.697 (39) | 4.947 (35) | 4.947 (35) | 5.197 (31) | 5.197 (31) | 5.447 (27) | 5.447 (27) | 4.697 (39) |
| ss | 4.732 (39) | 4.982 (35) | 4.982 (35) | 5.232 (31) | 5.232 (31) | 5.482 (27) | 5.482 (27) | 4.732 (39) |
| ff | 5.675 (24) | 4.925 (35) | 4.925 (35) | 5.175 (31) | 5.175 (31) | 5.425 (27) | 5.425 (27) | 4.675 (39) |

The worst release is 5.447, 5.482 and 5.675 word clocks at tt, ss and ff, against the specification's 6 (rows `latency` and `latency_every_release`). At ff the circuits' release trains the data code to 63, a UI from the codes 14 and 15 of the other releases, and its alignment falls to the window's floor of 24, so the spread is a whole word clock there.

The logic bench's `training_release_start` (synthetic tables, 32 runs over the releases and start quadrants) gives 4.662 to 5.662 word clocks, against 5.162 to 6.162 with 16..31. A scratch copy of the RTL with this window gave the same range before (doc/notes/rx_deser-elastic-logic.md, Latency against the 6 word clocks), where 16..31 was kept until the latency row judged more than the circuits' release.
