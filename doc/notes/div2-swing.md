# div2: swing below 0.30 V

With 16-fin tails and the contract's 30 kΩ/16 loads, and the latches driving the outputs, div2 swung 0.292 V at tt and 0.263 V at ss, 8 GHz input. Raising the loads to 38 kΩ/16 gave 0.310 V at ss with a light copy of the pi inputs (16-fin pairs). With the pi cells' real inputs (24-fin pairs behind sign gates) it fell to 0.277 V, and 0.294 V with 44 kΩ/16 or with 24-fin latches.

Cause: the clock device between each pair and the tail leaves the tail short of saturation, the pairs never switch fully with 0.3 V on their gates, and the latches could not settle into about 11 fF of pi gates, sign gates and their own pairs within half an 8 GHz cycle at ss.

Fix: two CML buffers (32-fin tails, 1.1 kΩ·rfactor loads) between the latches and the outputs, with the latches back at 16 fins and 38 kΩ/16. Swing is 0.367 V at tt and 0.326 V at ss at 8 GHz, and 0.322 V at ss at 10 GHz. div2 now takes 1.02 mA at tt.
