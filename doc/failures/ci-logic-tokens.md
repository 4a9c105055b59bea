# Logic bench ran past its limit in the whole sign-off

## Seen
In a whole sign-off from a clean clone (95 minutes) the logic bench, which finishes in 17 s on its
own, had not finished after its 30 minutes, so the three logic rows gave no value and the planted
LMS pairing fault could not be judged. Eleven of its fifteen case logs were written between 1 and
20 minutes into the run; four never started.

## Cause
Every case took one of the benches' core tokens before it ran Icarus. In the sign-off the three
settling runs hold priority slots for about an hour, and the DTC seeds and VCO sweeps take the other
tokens as they come free, so the fifteen short cases queued behind runs of 15 to 60 minutes each.

## Fix
The cases run two at a time outside the tokens. They take about 40 CPU seconds in all, so the two
extra processes barely load the machine. `signoff sim` of the bench then took 17 s while the sign-off's
fault runs were still going.
