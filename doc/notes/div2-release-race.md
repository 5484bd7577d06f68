# div2: the release raced the master latch

The force device on the master's tail must move only while the master is opaque, which is while ckp is high. In the first cut the reset flop's output fell 56.4 ps after the ckp rise that sampled the release at ss and 39.8 ps after it at tt. At 8 GHz ckp falls 62.5 ps after its rise, so at ss the force let go 6.4 ps before the master turned transparent, and at 10 GHz (50 ps high) it let go after. A force that falls while the master tracks can leave it half loaded, and the divider then starts one input cycle early or late.

These figures come from a short scratch deck: the bench clock (0.5 V a side, 50 Ω, 15 ps edges) into rx_clkrx and div2, with 8 fF on each div2 output in place of the pi and c2c inputs, and one release. They are transistor figures.

## Cause

- The CMOS copy of ckp came from a 4-fin mirror-loaded pair and 2-fin inverters, 19.9 ps behind ckp at ss.
- The flop's output went through three inverters after the slave node, the last one of 3 fins into the 32-fin force gate, another 36.5 ps.

## Fix

- Two flops in series on the CMOS copy of ckp, so the release is taken by one and the force moved by the other one cycle later. A release close to a sampling edge then costs one cycle, and the force still moves early in a high phase.
- The clock copy is twice as strong (8-fin pair and mirror, 3- and 4-fin inverters, 90 µA at tt).
- Each flop drives its output from the slave node through one 4-fin inverter, with 2-fin slave gates.

| Corner, input | Force after the ckp rise | Time left before ckp falls |
|---|---|---|
| ss, 8 GHz | 31.9 ps | 30.9 ps |
| ss, 10 GHz | 31.9 ps | 18.4 ps |
| tt, 8 GHz | 23.6 ps | 39.2 ps |
| ff, 8 GHz | 18.6 ps | 44.3 ps |

Same scratch deck, transistors. The div2 bench measures the same lag with the real loads for every release (`div2_force_after_rise_ps`, `div2_force_margin_ps`).
