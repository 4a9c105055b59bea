# DTC gain DAC: not monotonic under mismatch

## Seen
A deck of the bias block and the gain DAC alone (tt, mismatch on, an operating point at each of the
256 gain codes) gave these currents into the vbn diode with the first DAC sizes (ibn diode 40 fins,
LSB device 4 fins):

| seed | gain 0 | gain 255 | worst step against the code |
|---|---|---|---|
| 1 | 275 uA | 42 uA | none |
| 2 | 277 uA | 25 uA | +0.9 LSB at 63 to 64 |
| 3 | 333 uA | 54 uA | +2.9 LSB at 63 to 64 |

A positive step is a current that rises with the gain code, so the range falls there.

## Cause
The DAC mirrors run at about 0.27 uA a fin, in weak inversion (gm/Id near 30/V), where a 20 mV
threshold spread for one fin gives 2.6 % on the 512-fin bit 7 alone, about 3 LSB.

## Fix
Every mirror device of the DAC (NNib, NNsrc, NNd0 to NNd7) takes 16 times the fins. The same deck then
gave 309 to 325 uA at gain 0, 36 to 48 uA at gain 255, and a worst step of +0.1 LSB (seed 3, 63 to
64). Bit 7 still matches the lower bits only to about 0.8 LSB (1 sigma), so the DAC is monotonic on
most dies but not on every one. A segmented DAC would fix it at the cost of about 20 more devices in
every DTC deck.
