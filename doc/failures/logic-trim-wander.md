# Offset loop: the trim walked about its balance in lock

## Seen
The offset loop's tracking moved the trim one code after every 16-cycle window with a majority of
`lead` one way. In the SV model on the fitted ss figures of a pump variant (see the note on the spur
lines of the offset trim) the trim ran over codes 11 to 17 about a balance of 14.05 at 614.4 MHz, and
at 491.52 MHz 23 % of the cycles sat more than 3 codes from the balance. The logic case
`channel_change` then read trim 11 against 14.1 and missed its 3-code check by chance.

On the typed tt parameters (`model/params_tt.svh`, SV model), a copy of the logic testbench held each
channel in lock for 32768 reference cycles after its start-up and counted the trim:

| tracking | 491.52 MHz | 614.4 MHz | 737.28 MHz | trim steps, 614.4 MHz |
|---|---|---|---|---|
| vote over 16 cycles | 15 to 20, mean 17.74 | 16 to 20, mean 17.78 | 16 to 20, mean 18.22 | 1816 |
| count to 16 | 17 to 18, mean 17.72 | 17 to 19, mean 17.95 | 17 to 19, mean 18.26 | 210 |
| count to 32 | 17 to 18, mean 17.73 | 17 to 19, mean 17.95 | 18 to 19, mean 18.27 | 52 |
| count to 64 | 17 to 18, mean 17.72 | 17 to 19, mean 17.94 | 18 to 19, mean 18.29 | 20 |

The balance there is 17.84.

## Cause
A trim code moves the balance by 0.3 to 0.9 ps over the corners, and the time error in lock is 4 to
9 ps rms in the model, most of it the DTC's quantization and the gain's dither. A 16-cycle vote then
comes out one way or the other nearly every window, so the trim makes a step on most windows and
walks.

## Fix
Tracking now counts `lead` up when high and down when low and moves the trim one code when the count
reaches 32 either way, then clears the count. Far from the balance that is still a code every 32
cycles, so the search's last bits are corrected within a few hundred cycles. At an integer word,
where only the trim moves `lead`, the trim alternates between the two codes next to the balance, 32
cycles on each. The logic bench now checks that the trim keeps within three adjacent codes over the
512 cycles in lock of every start-up (`_trim_spread`). With the 16-cycle vote put back on a copy,
that check missed in 7 of 13 start-ups at tt (every case but `reset`) (for example 16 to 19 at 737.28 MHz), and the test
suite applies that vote as a planted fault to `lock_737`.

The same held runs on the parameters that the model bench fitted at ss with the pump of the
static-offset note's third attempt (`signoff sim` of the model bench at ss, merge commit a25370d)
compare the two trackings:

| tracking | 491.52 MHz | 614.4 MHz | 737.28 MHz |
|---|---|---|---|
| vote over 16 cycles | 9 to 16, mean 12.36, 23 % over 3 codes off | 10 to 17, mean 13.80, 1.0 % | 12 to 17, mean 14.25, none |
| count to 32 | 11 to 13, mean 12.24, 0.9 % | 12 to 15, mean 13.62, none | 14 to 15, mean 14.23, none |

The balance there is 14.05. At 491.52 MHz the trim still settles about 1.8 codes below the pump's
static balance. The offset loop centres the median of the time error at the arbiter, and the loop
filter its mean, so a skewed time error (9 ps rms at that word in the model) leaves the two apart
by about 0.8 ps. The logic cases' 3-code check still passes there in 99 % of the cycles, and the
model bench's 17 cases pass at tt, ss and ff.
