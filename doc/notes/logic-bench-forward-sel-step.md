# Logic bench: a forward sel step loses a word

In `wrap_later` the data drifts later by 270 ps at 0.2 ps a word after training, so the CDR follows and rx_logic raises sel four times. One RX word four word clocks after each sel step is wrong, and the next words are right again at the trained latency. Only the low bits of that word are wrong (XOR 0001 to 001E). It happens with noise and jitter off too, so it is not a sampling error. Backward steps (`wrap_earlier`) give one wrong word each as well.

| Run | Wrong words a wrap | PRBS checker errors |
|---|---|---|
| model before its per-edge captures, noise and jitter off | 1-2 (XOR 0001 or 8000) | 1-2 |
| model with per-edge captures, noise and jitter off | 3-4 | 7-9 |

Run: `wrap_later` with `noise_mv = 0` and `jitter_ps = 0` added, synthetic corner, model.

Cause (not confirmed): doc/logic.md expects a forward step to capture one bit twice and `word_alignment` to skip it by moving `alignment` up one, a set number of words after the step (register 0x09 bits 10:8, default 2). That move shifts a whole word. It is clean only where the repeated bit falls on a word boundary, as it does in the logic's Icarus loop test. In the model the repeated bit falls a few bits into a word, so no whole-word delay can skip it.

| Step delay (0x09 bits 10:8) | Wrong words a wrap | PRBS checker errors |
|---|---|---|
| 1 | 6 | 34 |
| 2 (default) | 2-4 | 6-11 |
| 3 | 3-4 | 14-20 |
| 4 | 6 | 33 |
| 5 | 9 | 60 |

Run: `wrap_later` with noise and jitter off and `step_delay_words` set, synthetic corner, model with per-edge captures. The delay 1, 4 and 5 rows are from the first start shift only.

Where the repeat lands depends on when rx_deser's sel lines change against its capture sequence, and the transistor rx_deser has not been run through a sel change.

Fix: open, with the logic. Either sel changes at a fixed point of the capture sequence so the repeat falls on a word boundary, or the gearbox skips the repeated bit itself, or the elastic stage that review S1 asks for removes it. The case stays a listed miss until then.

## Fixed by the elastic stage

sel is gone: rx_deser now retimes every slicer onto the data clock and passes the words through a three-entry buffer (doc/notes/rx_deser-elastic.md), so a wrap changes only the buffer's fill. With the logic's write start and the model's elastic stage, `wrap_later` and `wrap_earlier` give no wrong word and no checker error at any of their four start shifts (doc/notes/logic-bench.md, Results), and both left the list of misses.
