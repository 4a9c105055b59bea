# DTC: tap-boundary step above 6 ps at ff

## Seen
With the fine ramp loads 1.2 % larger, the ff bench (seeds 1 to 3, gains 194, 198 and 186) gave steps
of 3.23 to 7.05 ps, so `dtc.step_max_ps` missed its 6 ps limit. Every step above 6 ps is a tap
boundary:

| corner | fine full scale less cell, by seed | boundary steps, all seeds |
|---|---|---|
| ss | +1.0, +1.8, +0.7 ps | 1.70 to 5.11 ps |
| ff | -0.8, 0.0, -1.3 ps | 3.23 to 7.05 ps |

## Cause
The fine full scale follows the cell within about ±1.3 ps from ss to ff, not ±1 ps. Cell mismatch
(0.40 to 0.50 % sigma at ff) adds about ±1.7 ps, so the boundaries span 5.4 ps over both corners,
which leaves only 0.3 ps on each side of the 0 to 6 ps window.

## Fix
None yet. Moving every boundary down by 1.4 ps (ramp loads another 0.9 % larger) would just fit
both corners. A lasting fix makes the fine stage's output loads follow the gate part of a cell at ff,
where that part is about 23 ps against 18 ps at ss and tt.
