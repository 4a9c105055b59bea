# Model bench: a trim cycle that does not divide the window left a line unexplained

## Seen
The model bench at tt stopped on its spur position check at N = 28, F = 4096: one line at 737 kHz,
-82.6 dBc, lay on neither the word's grid nor the 768-cycle grid of the gain (constant) and the
offset trim, while the time error repeated every 768 cycles to 5e-16 s.

## Cause
The spectrum takes 4096 cycles, 5.33 periods of 768, so each line of the pattern falls between
bins. Harmonics of 33.85 kHz lie 5.3 bins apart, closer than the window's lobes, and two of them
can raise a peak more than a bin from both. Exactly periodic test signals of random harmonics did
the same in 14 of 40 draws.

## Fix
Where the common period of the word, the gain and the trim does not divide the window, lines off
that grid are checked again on the last whole number of periods (3840 cycles here), where each
line sits on a bin. A line planted between the grid's harmonics is still found.

## A second line, after the near-integer schedule changed
The whole sign-off from a clean clone of commit 8aacb78 stopped on the same check at ss, N = 28,
F = 4096: one line at 1294 kHz, -95.4 dBc, 39 dB under the word's worst and just inside the checked
range, with the gain constant and the trim toggling between 14 and 15 without a repeating cycle. It
lay on none of the trim's own lines, but within 0.55 bin of a line of the trim's dither times the
cycle's time error, because the trim steps the pump's UP current and so scales the charge that each
time error drives. Those product lines now count among the dither lines where the trace's time error
is given (a test plants such a product and a line off all of them). On the traces of that sign-off
and of the separate runs before it, no word of the sweep leaves a line unexplained.
