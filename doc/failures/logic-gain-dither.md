# Logic cases: the gain read at one instant at ff

## Seen
On the model fitted at ff in the last whole sign-off, `lock_491` and `reset` (its start at N = 18,
F = 948558) missed `startup_gain` and `after_gain` with gain 173 against an ideal of 172.0. The check
allowed one DAC code.

## Cause
The check read the DAC code once, at lock, while LMS keeps tracking at fractional words. A run held
in lock for 4000 cycles at that word on the ff model (model, not transistors) gave a DAC mean of
171.93 against 172.00, with the code moving between 171 and 173 and the integrator's standard
deviation at 0.23 code. The calibration is right; the check caught one end of its dither.

## Fix
The testbench sums the DAC code over the 512 cycles it already holds in lock. `_gain` now takes the
mean within one code of the ideal, and a new `_gain_spread` check allows at most three adjacent codes,
which follows from the tracking step (1/16 code a cycle) and the sign of code - 256 holding for at
most 8 cycles at a fractional word. `phase_step` reads its relocked gain the same way, after 512 cycles
held in lock (`relock_held`). On the fitted tt, ss and ff params and the typed tt params, every
mean at the channel words lies within 0.25 code of its ideal (ff at 491.52 MHz: 172.04 against 172.00,
codes 171 to 173).
