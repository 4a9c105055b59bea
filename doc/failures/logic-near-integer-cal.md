# Logic cases: near-integer calibration two codes low at ss

## Seen
On the model fitted at ss in the last whole sign-off, `near_integer_high` (N = 28, F = 985088, gain
preset 20 codes low) froze the gain at 188 against an ideal of 189.9. A wider sweep of the same logic
(11 near-integer words, presets 20 below and 12 above, four params files) missed by up to 1.9 codes at
ss, and at tt and ff the word F = 985088 with the preset 12 high never locked.

## Cause
Runs of the model (not transistors) with the logic's integrator traced every cycle showed four faults.

| fault | what the trace showed |
|---|---|
| first calibration starts at half a DAC step | near an integer the sign of code - 256 holds for up to 8 cycles, so 32 cycles at half a step left the integrator 4 codes off, and 64 cycles at 1/16 step could not bring it back (187.3 stored against a balance of 189.8) |
| second calibration spent in the pull-in | after the quarter-word shift lead stayed low for 120 of its 128 cycles at ss, so it hardly moved and ended at 187.8 against a balance of 190.9 |
| the average rounded up | the DAC reads the integer part of the integrator, which therefore sits half a step above the code it balances on, and the mean was rounded, not truncated |
| offset search ties | the search cleared a bit when exactly 8 of 16 leads were high; with the gain far off, lead follows the code pattern and ties every window, so the trim went to 0, hit the rail and raised `cal_fail` |

Held in lock at the two shifted words, LMS balanced within 0.03 code of ideal (189.27 and 190.42
against 189.26 and 190.45), so the calibration itself is unbiased and the windows were at fault.

## Fix
| change | module |
|---|---|
| first calibration gears: half a step for 16 cycles, an eighth for 32, then the register step | `coot_seq` |
| second calibration 176 cycles (was 128), at an eighth of a step but for the last 32 | `coot_seq` |
| each calibration keeps the integrator's mean over its last 32 cycles, and the two means are averaged and truncated | `coot_lms`, `coot_seq` |
| a tied window ends the offset search at the trial code | `coot_offset` |

The coarse gear (80 cycles at two steps) was kept, because a shorter one left `gain_rail` at ff six
codes short of the rail.

## Result
All 17 cases pass on the typed tt params and on the fitted tt, ss and ff params. The frozen gains are
152, 145 and 151 (typed), 148, 142 and 148 (tt), 194, 189 and 194 (ss), 105, 98 and 104 (ff) for
`near_integer`, `near_integer_high` and `near_integer_low`, each within 0.9 code of its ideal. The
wider sweep now misses by at most 0.9 code at ss, but by up to 1.4 (tt), 1.5 (ff) and 1.7 codes (typed
params, N = 29, F = 1015808) on single words. Those misses follow a coarse stage that ended far off:
at that word with the preset 20 low the coarse gain ended 10.9 codes below balance, the offset search
then stopped at trim 7, and the first calibration ended 1.7 codes low. At two DAC steps a cycle near an
integer the coarse LMS runs a limit cycle of about 18 codes each way (traced at tt, N = 28, F = 985088),
and its last 16 cycles at half a step can't always take that out. A longer coarse gear costs lock time
that the 10 us margin does not leave, so this spread stays.

A trial that loaded the integrator with its mean over the last 32 fast cycles before the half-step
gear cut the sweep's worst miss to 0.7, 0.6, 0.9 and 0.6 code (typed, tt, ss, ff). It was not taken,
because in that run `reset` at tt read the trim at 18 against a balance of 14.8. The trim wanders in
lock at that channel with either logic (11 to 18, mean 15.8, in the logic as committed), and the
`_trim` check reads one sample of it, so the check would have to be settled first. The sweep at N = 18, F = 20000 never locks on the
typed params, with or without this change.

The longer second calibration moves lock at near-integer words to 49.29 us (tt), 49.60 us (ss) and
49.06 us (ff), from the model's own lock runs on the fitted params at the words of the model bench's
sweep. The channel words lock at 34.2 to 36.3 us. `wide_restart` locks at 54.29, 54.79 and 53.06 us.

## With the DTC's own reference
A DAC step at the 737.28 MHz trim is now 0.52 % of range at ss, against 0.73 % with the subtractive
DAC, so the gain at N + F - 1/8 lies about 1.7 steps above the one at N + F + 1/8. On the model
fitted at ss (`model` by `signoff sim`) four cases froze the gain 1.03 to 1.57 codes low:
`near_integer_high` stored 139.71 from the first calibration and only 139.82 from the second, against
a balance near 141.4 there, because lead was still held by the pull-in after the quarter-word step.

| variant of the second calibration | failed checks at ss |
|---|---|
| two eighths of a step for its first 64 cycles | 2 |
| a 2.25 us wait before it, with or without the faster start | 1 |
| a 3 us wait and 39 cycles less calibration | 4 |
| a 3 us wait | 0 |

The wait before the second calibration is now 3 us (78 cycles), and the restore that follows is
3.5 us (91 cycles), with offset tracking from 3 us, so the schedule keeps its length and lock its
time. All 18 cases pass on the fitted tt, ss and ff params of those runs and on the typed tt params,
with `wide_restart` locking at 54.29, 53.75 and 53.06 us.
