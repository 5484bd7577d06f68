# c2c: duty error of 3 ps

The first c2c had 4-fin NMOS and 5-fin PMOS in its output buffers and gave a duty error of 3.1 ps on all four outputs at tt, each high too long.

Cause: ASAP7's PMOS is about as strong as its NMOS, so the rising edges into the 40-fin slicer load were faster than the falling ones. The keepers at the middle stage only even out the amplifiers, not the buffers.

Fix: 8 NMOS and 6 PMOS fins in each buffer, set from the chain bench. The error is at most 0.45 ps at tt and 0.73 ps at ss (block-rxclk, transistors).
