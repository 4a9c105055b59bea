# Lock time: no margin for a cold start

## Seen
The model bench at tt (`signoff sim signoff/coot.toml model --corner tt`) gave a lock time of
53.90 us at the near-integer words and 38.98 us at the channels. Its fitted bias settled in 0.31 ns,
because the bias figure came from a warm start. The cold supply ramp takes 0.95 to 0.97 us. With the
bias settle set to 1 us in the same fitted params file, the SV model through the RTL locked at
54.87 us at N = 28 with F = 1, 4096 and 2^20 - 1, and at 39.94 us at the other words of the sweep.
A `wide` cycle late in the 64-cycle lock count costs about 2.5 us, so two of them would have taken
the near-integer words past the 60 us lock time row.

## Cause
The start-up schedule was written with generous waits. After release the sequencer waited 9 us, and
after F was restored it waited 8 us, although the model's phase error settles about fivefold every
microsecond. A start-up trace of the model at N = 28 (every reference cycle from enable) gave a mean
error of 280, 50, 8, 1.2 and 0 ps at 3, 4, 5, 6 and 7 us after release, and 20, 9, 4, 1.6 and 0.5 ps
at 2.5, 3, 3.5, 4 and 4.5 us after F is restored. The coarse calibration spent 32 cycles at half a
DAC step after 96 fast cycles, which the fine calibration then repeated.

## Fix
The sequencer's waits were cut where the model shows the loop has settled:

| wait | before | now | what it waits for |
|---|---|---|---|
| after release | 9.08 us | 6.08 us | mean phase error near 1 ps before LMS starts |
| coarse calibration | 128 cycles | 96 cycles | 80 fast cycles reach 160 codes from the preset |
| first fine calibration | 96 cycles | 96 cycles | 64 cycles left N = 28, F = 985088 1.7 codes off (typed tt params) |
| after the word shift | 2.0 us | 1.5 us | the second calibration still ends within a code |
| second calibration | 128 cycles | 128 cycles | 96 cycles left words 1.1 to 1.6 codes off (typed tt params) |
| after F is restored | 8.0 us | 5.0 us | mean error within a few ps before the lock count |
| offset tracking after F is restored | 7.0 us | 4.0 us | mean error within about 5 ps |

Note that the second calibration starts while the loop still pulls in from the quarter-word shift
(a mean error near 400 ps at 1.5 us, and near 200 ps at the old 2 us), so its first cycles only
dither the gain, and its last 2 to 3 us do the work. Its length was therefore kept.

Each trial schedule ran in a copy of the loop testbench that traces every reference cycle from
enable. The gain at lock was compared with the gain at which 512 codes span one VCO period on 26 words from
450 to 800 MHz, 18 of them near-integer, for each trial schedule. The chosen schedule stays within
1.0 code on the fitted tt model, as the old one did. The spur sweep gives -43.38 dBc at worst
(N = 28, F = 2^19), the same as before the change.

| run (SV model through the RTL, bias settle 1 us) | near-integer words | channels |
|---|---|---|
| fitted tt params, old schedule | 54.87 us | 39.94 us |
| fitted tt params, new schedule | 47.13 us | 35.71 us |
| fitted tt params, new schedule, two `wide` cycles late in the lock count (logic case `wide_restart`) | 52.14 us | |

The fitted params file is the one from `signoff sim signoff/coot.toml model --corner tt --out
build/signoff/h3-model-tt`, with BIAS_SETTLE set to 1e-6 by hand. The typed tt params (bias 1.28 us)
give 47.44 and 36.02 us.

The offset search still starts 9.8 us after release, after the coarse calibration, which keeps it
clear of the 8.4 to 8.8 us pull-in of a 2.25 % initial frequency error with R and C 20 % high. The
same trace run with that start (vctrl moved 20.5 mV off the preset at release, both signs, fitted tt
params with R1, C1 and C2 scaled by 1.2, N = 18 with F = 948558 and 349525) locked at 35.71 us with
gain 200 to 203 and trim 16 to 17, as the old schedule did at 39.94 us.

## Runs with the new schedule
The model bench, whose bias figure now comes from the cold ramp, was run at tt and ss (`signoff sim
signoff/coot.toml model --corner tt --out build/signoff/h3-model-tt-new`, and ss likewise):

| corner | bias settle | lock, near-integer | lock, channels | spur | bench |
|---|---|---|---|---|---|
| tt | 1.28 us | 47.44 us | 36.02 us | -43.38 dBc | 2395 s wall |
| ss | 1.60 us | 47.75 us | 36.33 us | -42.61 dBc | 2403 s wall, 1331 CPU s |

The ss run printed every figure but exited 1 on the spur position check at F = 2^19: one of its 16
lines lies on neither the word's grid nor that of the LMS gain cycle (160 reference cycles). The
same kind of miss met the ff run in the note on the model's ss lock.

On the params fitted in the ss run, 15 of the 17 logic cases pass. The gain of `near_integer_high`
ends at 188 against 189.9, and in `trim_beyond` the trim stands at 29 with cal_fail set (the planted
offset needs 33.7 there, just past the rail). The old schedule passed both, but the sign-LMS result
at ss moves by about two codes with small changes of the schedule. A trial with the old 9 us wait
after release and the new waits elsewhere passed `near_integer_high` and left `near_integer_low` at
192 against 194.0. These two misses stay listed until the calibration at ss is tightened.
