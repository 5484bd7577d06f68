# tx_mux4: dummy clock loads made the matrix singular

The first rank of tx_mux4 loads ck0 and ck180 with 20 gate fins each and ck90 and ck270 with 8, besides the 18 fins of the slot windows on every phase. To keep c2c's four delays equal we first evened the loads with dummy devices whose drain, source and bulk were tied to one rail (6-fin NMOS at vss and 6-fin PMOS at vdd on ck90 and ck270).

- Symptom: the operating point of tx_edge at tt failed its gmin stepping and ngspice warned of a singular matrix at the internal nodes of the PMOS dummy (`n.xmux.nbalance270p#t`, `#di`). run_spice failed the run, as it should.
- Cause: with every terminal but the gate on one node, the BSIM-CMG internal nodes of the dummy have no defined DC path in the OSDI model.
- Fix: a capacitor of 12 fins' gate charge (0.75 fF at 62 aF a fin, gmid_nmos_lvt_tt, scaled by cfactor) on ck90 and on ck270 in place of the devices. The operating point now converges and the four phases carry 2.4 fF each.
