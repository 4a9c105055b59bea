# Settling run: the DTC trim search stopped 33 % short at ss

## Seen
The first settling run with the transistor DTC at ss probed gains 48 and 112 (787.5 and 900.9 ps of
range against the 1353.7 ps target), then 255 (2722.0 ps). The secant through the two probes nearest
the target, 48 and 112, pointed past the last code, to 255 again, so the search stopped and the run
settled with gain 112, whose range is 33 % short of a VCO period. The fraction's sawtooth then stays
in the time error, and the run was stopped by hand.

## Cause
The gain DAC takes current out of the cells in equal steps, so the range goes nearly as one over a
line in the code, and a straight line through two probes far below the target overshoots. The two
start gains were also the same at every corner, while the trim lies near 150 at tt, 107 at ff and
near 185 at ss.

## Fix
The search interpolates the reciprocal of the range, which is close to linear in the code, and its
two start gains depend on the process corner (120 and 152 at tt, 168 and 200 at ss, 96 and 128 at
ff). A test runs the search on a range that goes as a fixed part plus one over a line in the code.
