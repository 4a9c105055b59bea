# Settling run: static offset past the offset loop's reach

## Seen
The DTC fit of the settling runs (transistor bias, DTC, PFD, pump and filter, pump code 5, trim
code 16, no mismatch) puts the loop's balance point at +6.35 ps at tt and +13.12 ps at ss, with the
divider edge ahead of refd. The offset loop trims from code 16 with at least 15 steps either way,
and the `pfdcp` bench measures 0.34 ps a step at tt and 0.43 ps at ss, so it reaches 5.1 ps at tt
and 6.5 ps at ss. The `loop_offset` row (within 2 ps, which leaves room for the arbiter's 2 ps)
fails at both corners. Runs: `loop` bench at tt and ss with the stop rule of commit 60c7662, 25 and
30 cycles, fitted afterwards with the fit of commit 7f68c98.

## Cause
Not traced yet. The pump mismatch measured by the same runs (0.33 % at tt, 1.25 % at ss) moves the
balance point by under 1.5 ps at a reset pulse near 86 ps, so most of the offset comes from elsewhere,
such as the skew between the PFD's up and down paths or the pump's switch charge.

## Fix
Open. Either the offset shrinks in the PFD and pump, or the trim gets a larger step or more codes.
