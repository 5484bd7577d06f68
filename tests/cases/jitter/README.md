# Jitter measure cases

Written by hand in the form of ngspice's `print all` of plot noise2 (integrated output noise of each device and of each of its generators, V rms), for benches/jitter/test_measure.py.

| File | Case |
|---|---|
| noise_good.txt | generators of xdut's devices (3 mV from two generators of one name, 4 mV, and 1 mV in a subcircuit whose name holds an underscore), of xload (2 mV), of xdutlike (2 mV, a name that starts like xdut) and of a device at the top (1 mV); one device line is garbage (9.9 kV), as ngspice prints for some OSDI devices |
| noise_short.txt | the same generators under an onoise_total of 10 mV, which they do not add to |
| noise_no_total.txt | no onoise_total line |
| noise_garbled.txt | a generator's noise is not a number |
| noise_unparsed.txt | a generator's line carries a unit |
