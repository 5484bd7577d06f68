# rx_bias

rx_bias gives the lane its reference vref and the CML tail bias nbias. It has no enable and stays on in idle, so neither output has to settle again at wake.

| Port | Use |
|---|---|
| vref | vdd/2 for rx_amp |
| nbias | gate voltage for NMOS LVT tails |

## Design

- vref is a divider of two 40 kΩ resistors with 1 pF of decoupling. It is exact at DC and costs 9 µA at tt.
- nbias comes from a replica of one CML half at full switch: a 4-fin LVT tail under nbias, an 8-fin SLVT pair device with its gate at vdd, and 7.5 kΩ·rfactor (30 kΩ/4) of load split at its midpoint. A five-transistor amplifier holds the midpoint on a divider at 0.77·vdd, so the replica's I·R is 0.46·vdd.
- The amplifier's mirror has 8 fins at 1.25 µA a fin, which puts the mirror node within a few mV of nbias and removes the amplifier's systematic offset.
- nbias carries 0.5 pF of decoupling. It sets the loop's dominant pole and holds the tails' gates against kickback.

## nbias against the contract

The blocks contract asks for 10 µA/rfactor a fin, so that I·R is 0.30 V at every corner. Without an absolute reference on the die the replica's drop can only follow vdd. A drop of 0.30/0.70·vdd gives exactly 10 µA at tt but only 0.285 V at ss, below the floor. We therefore set the drop to 0.46·vdd, so I·R is never below 0.30 V, and the unit current is up to 11% above 10 µA/rfactor at ff.

We propose that Blocks and their interfaces (Conventions) state the contract as it is built: one fin under nbias carries 0.46·vdd/(30 kΩ·rfactor), which is 10.7 µA at tt, and a pair with N fins of tail and a 30 kΩ/N·rfactor load swings 0.306 V at ss, 0.322 V at tt and 0.338 V at ff when fully switched. Blocks whose pairs do not switch fully (div2 is one) need a larger load.

## Results

From `block-rxclk` (bias.sp) at each corner, transistors, DC operating point. The test pair is a 16-fin tail with a 1.875 kΩ·rfactor load and its pair gate at vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| vref - vdd/2 (mV) | 0.0 | 0.0 | 0.0 |
| nbias (V) | 0.409 | 0.410 | 0.411 |
| test pair I·R (V) | 0.322 | 0.306 | 0.341 |
| one fin at vds 0.3 V (µA) | 10.6 | 8.5 | 13.9 |
| one fin times rfactor (µA) | 10.6 | 10.2 | 11.1 |
| supply current (µA) | 90 | 71 | 120 |

vref was only checked at DC. Its disturbance from rx_amp's kickback was not simulated here, because rx_amp is not in this bench.

In the chain bench (block-rxclk at tt, transistors) nbias sits at 0.409 V while rx_clkrx and div2 run at 8 GHz, and 3 ns after the tails are enabled it is within 0.6 mV of its DC value.
