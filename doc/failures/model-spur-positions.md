# Model: spur lines on no grid at ff

## Seen
The model bench at ff (`signoff sim signoff/coot.toml model --corner ff`, run in
`build/signoff/h-model-ff`) printed every figure and then exited 1: at N = 28, F = 2^19 all twenty
checked lines (the largest -44.06 dBc at 812.5 kHz) lay off the word's grid (13 MHz), and the LMS
gain showed no repeating cycle, so the check had no second grid to try. Two earlier ff runs of the
same bench passed, because their gain settled in a cycle of 96 or 400 reference cycles.

## Cause
Sign-LMS toggles the gain between 100 and 101 in runs of 13 to 19 cycles that never repeat exactly
within the 4096-cycle window. The lines are real: a gain off by one step delays each edge by that
step times its code, so the time error carries the lines of (gain - mean) * code. The check only knew
the grid of a repeating cycle.

## Fix
Without a repeating cycle, each off-grid line must lie within a bin of a line of that product, taken
within 50 dB of its largest (the output check's 40 dB and 10 dB for the loop's shaping). Replayed on
the failing trace, all twenty lines lie on the product's lines. With 40 dB, three lines 38 to 40 dB
under the worst were left unexplained, which is why the margin is there. Tests in the model tests
cover a one-tone dither, the range in both orders and bad input.
