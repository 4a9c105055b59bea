# DTC: tap-boundary step above 6 ps after the load was halved

## Seen
The first bench run at tt with the halved ramp load (seeds 1 to 3, gains 217, 219 and 213) put the
fine full scale 0.6 to 1.0 ps below the cell instead of 1.7 ps above it (151.3 ps against 152.0 ps
for seed 1). The boundary steps then ran from 3.4 to 6.7 ps, and `dtc.step_max_ps` read 6.68 ps.

## Cause
The fine loads were halved with the cell load, but the fine stage's output loads and its other fixed
parts were not, so the fine full scale lost about 1.5 % against the cell. Cell mismatch (0.36 to
0.45 % sigma over the 15 cells) spreads the boundaries by about ±1.6 ps around their mean.

## Fix
The five ramp loads of the fine stage are 1.2 % larger (NNl0 1285 fins, and binary multiples of it).
At ss the bench then gave a fine full scale 0.7 to 1.8 ps above the cell and boundary steps of 1.7
to 5.1 ps (gains 247, 247 and 245). At tt, seed 1 at gain 217 gave 3.91 to 6.19 ps on the twelve boundaries that the
swapped-tap fault run leaves untouched, so tt still misses by about 0.2 ps.

That run also read the step from fine code 30 to 31 as 3.94 ps, against 4.5 to 5.1 ps for the other
fine steps. The bench reads code 511 on the second edge after the operating point, before the bias
filters (40 ns) have settled, and the line grows by about 3 ps over the 32 edges. The early fine code
31 shortens the fine full scale by up to about 0.8 ps, which raises every boundary by as much.
