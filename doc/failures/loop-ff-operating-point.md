# No operating point for the trim deck at the fast corner

## Seen
The loop bench's trim deck (redesigned DTC at gain 139, bias, PFD as load, reference, divider and
code bits through kit drivers) found no operating point at ff (0.735 V, -40 °C): direct Newton,
dynamic and true gmin stepping, source stepping and the transient operating point all failed, and
the transient stopped at its first point. The same deck ran at tt, and at ss (0.665 V, 125 °C) it
gave a range of 1044.8 ps at gain 139 and 1345.7 ps at gain 185, in 137 and 104 CPU seconds.
The settling-run deck at ff (gain 100, nominal oscillator table) found no operating point either,
while at ss (gain 186) it ran its first 2.5 reference cycles in 211 CPU seconds.

| deck option | result at ff |
|---|---|
| trap, trtol 2, chgtol 1e-17, KLU | no operating point |
| the same without KLU | no operating point within 200 s |
| rshunt 1e12 | no operating point |
| pivtol 1e-20 | no operating point |

## Cause
Every attempt first reports a singular matrix at the internal drain node of a ramp-load MOS capacitor
(`xdtc.nnfc#di`, `xdtc.xc5.nnc#di`, 40,000 fins with drain, source and bulk tied to ground) and at a
cell's bias filter node (`xdtc.xc15.g`). The internal resistances of such a device scale down with
its fin count, so its internal nodes sit behind conductances many decades above the rest of the
matrix. We did not find which node keeps Newton from converging.

## Fix
None in the bench yet. A ramp load of fewer, longer fins or a plain capacitor, as the bias filter
already uses, would take these nodes out of the matrix, which is a change to the DTC itself.
