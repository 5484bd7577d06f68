# Tail headroom cases

Inputs of tests/cases/tails/test_headroom.sh for benches/tails/headroom.awk, written by hand.

- known.data: tails a (4 fins) and b (8 fins) over four samples. From 100 ps on, a keeps
  100 mV of headroom and 40 uA (10 uA a fin), b dips to 50 mV below vdsat and carries 60 uA
  (0.75 of its unit). The sample at 0 ps, before the start, is far worse and must be left out.
