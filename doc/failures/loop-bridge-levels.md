# Swapped bridge levels stop the run at a falling divider edge

## Seen
With the transistor DTC in place of its stand-in, the settling run drove the divider output and the
code bits through kit inverters (`behav_drive`) instead of the ideal drivers. At 737.28 MHz and DTC
gain 74 it then stopped with "Timestep too small" at 63.13 ns, the first falling divider edge, with
three different step controls (trap at trtol 1 and 2, Gear at trtol 2). The same deck with ideal
drivers behind the bridges ran on past 70 ns. A small deck of the oscillator and divider stand-in,
the transistor PFD and a reference driver stopped at the same edge in 26 CPU seconds, with the
bridge ramp at 25 ps or 100 ps alike.

## Cause
The dac_bridge that fed the drivers had its levels swapped (`out_low` at vdd, `out_high` at 0), so
that the inverting drivers gave the right polarity. The last accepted point sat exactly at the event
time of the delayed divider output, and no step after it converged, whatever its length. We did not
trace it inside the code model. The rising divider edge, and the code bits that change with it, ran
through the same bridge without trouble.

## Fix
The divider output and code bits are inverted in the event domain (`d_inverter`, 1 ps) and the
bridge has plain levels. The small deck then ran past the falling edge. The settling run places the
first divider edge with the extra 1 ps counted.

The small deck went on to stop at 119 ns, 0.36 ns after a divider edge that came 0.86 ns ahead of the
reference, with the steps down to femtoseconds as the PFD resolved. Its open loop let the phase drift
that far. The closed loop starts from a 300 ps error, and this stop has not been seen there.
