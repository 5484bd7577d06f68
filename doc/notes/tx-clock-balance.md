# tx_mux4: dummy clock loads made the matrix singular

The first rank of tx_mux4 loads ck0 and ck180 with 20 gate fins each and ck90 and ck270 with 8, besides the 18 fins of the slot windows on every phase. To keep c2c's four delays equal we first evened the loads with dummy devices whose drain, source and bulk were tied to one rail (6-fin NMOS at vss and 6-fin PMOS at vdd on ck90 and ck270).

- Symptom: the operating point of tx_edge at tt failed its gmin stepping and ngspice warned of a singular matrix at the internal nodes of the PMOS dummy (`n.xmux.nbalance270p#t`, `#di`). run_spice failed the run, as it should.
- Cause: with every terminal but the gate on one node, the BSIM-CMG internal nodes of the dummy have no defined DC path in the OSDI model.
- Fix: a capacitor of 12 fins' gate charge (0.75 fF at 62 aF a fin, gmid_nmos_lvt_tt, scaled by cfactor) on ck90 and on ck270 in place of the devices. The operating point now converges and the four phases carry 2.4 fF each.

## The capacitor overcorrected

- Symptom: the forwarded clock's duty error was 3.7 ps at the TX pad and 2.5 ps at rx_clkrx's output at tt (duty bench, transistors), and the review of the first lane had seen 4.4 ps and 3.0 ps (finding L6). In the same run ck90 rose 64.1 ps after ck0 instead of 62.5 ps, while the TX div2's own quadrature error was 0.08 ps.
- Cause: the flip-flops' clocked devices sit in stacks, so each presents much less than a full gate fin to the clock. The 0.87 fF in each of the three tx_mux4 on the phases (data and both clock replicas) loaded ck90 and ck270 more than the flip-flops load ck0 and ck180. The heavier phases were later and their edges slower, so the clock replica that rises on ck90 and ck270 rose later than the one that rises on ck0 and ck180. With no capacitor at all the error turned to -5.3 ps at the TX pad (TX clock path alone, tt, scratch run), so the capacitor that balances would have been about 0.5 fF at tt and would not track the corners, because it scales with cfactor and the device loads do not.
- Fix: three dummy flip-flops and a dummy latch, the same cells as the first rank with their data input at vss, on ck90 and ck270. The four phases then carry the same devices in the same stacks at every corner, and every node of the dummies has a DC path. In the TX clock path alone at tt, ck90 rises 62.72 ps after ck0 and the differential duty error at the TX pad is 0.11 ps (scratch run, transistors). The duty bench figures are in duty.md.
