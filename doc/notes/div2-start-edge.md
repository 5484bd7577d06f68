# div2: started on the first edge

In the first chain run i rose 11 ps after the first rising edge of ckp after rst fell, not the second.

Cause: the mirror-loaded pair that makes the reset flop's CMOS clock had ckn on its diode side, so its output followed ckn. The flop sampled rst on the falling edge of ckp, released the master half a cycle early, and the slave loaded the 1 on the next rising edge.

Fix: ckp is on the diode side. The flop samples on the rising edge of ckp, and i first rises on the second rising edge at 4 GHz and 8 GHz at tt, and at 3.5, 8 and 10 GHz at ss.
