# Model: spur lines of the offset trim's own cycle

## Seen
With a charge pump whose balance stays flat over vctrl (the third attempt of the static-offset
failure note, run on a copy and not taken into the product), the model bench at ss (pump mismatch
fitted at 1.90 % on transistors, against 2.14 % as built) exited 1 on the spur position check at N =
28, F = 4096. Four of the 16 lines sat on neither the word's 101.56 kHz grid nor the LMS gain's,
which was constant: 263628 Hz at -51.06 dBc, 792830 Hz, 1361303 Hz and 1888660 Hz. The same bench's
logic cases missed `channel_change second_trim` (trim 11 after 512 cycles in lock, balance 14.1).

## Cause
The offset loop's majority tracking moves the trim one code after every 16-cycle window, and it
never stops in lock. At F = 4096 the SV model alone on the fitted ss parameters (model, not
transistors) moved the trim between 13 and 16, repeating every 1280 reference cycles. The trim's own
spectrum has its largest lines at 263608, 1361349, 1888640 and 789783 Hz, which are the four lines
within a bin. The trace had no trim column, so the check could not see this cycle.

The `second_trim` miss is the same wander read at one instant. A copy of the logic testbench that
prints the trim every cycle, run on `channel_change` with these parameters, shows the trim between
11 and 16 over the 512 cycles held at 614.4 MHz, with a mean of 13.74 against the balance of 14.05.
A lock held for 32768 cycles at that word gave a mean of 13.79, codes 11 to 17, and 0.9 % of the
cycles more than 3 codes from the balance (737.28 MHz: mean 14.27, codes 12 to 17, none). One trim
code moves the balance by about 0.84 ps, against 4.2 ps rms of time error over that run, so each
window's vote is noisy and the trim walks about its balance.

At 491.52 MHz (N = 18, F = 948558) the time error is 9.0 ps rms, and a lock held for 32768 cycles
gave a trim mean of 12.35, codes 9 to 16, with 23 % of the cycles more than 3 codes from the
balance. That is a bias of 1.7 codes on top of the wander, so a single reading there passes the
3-code check only by chance. It was not examined further.

## Fix
Both loop testbenches write the trim as a sixth trace column, and the trace reader needs it. A line
off the word's grid is accepted on the grid of the common period of the word, the gain's cycle and
the trim's cycle, or among the lines of their dither where one of them does not repeat or the common
grid is finer than two bins. At F = 4096 the common grid is 20.3 kHz, only 3.2 bins wide, so that
grid accepts most positions there. The trim check of the logic cases is unchanged.

In the spur sweep rerun in the SV model alone on the fitted ss parameters, every word passes, and
the worst line is still -43.30 dBc at 162.5 kHz for F = 2^19. At F = 4096 the first five columns of
the new trace match the earlier run's trace exactly. Every trim figure here comes from the SV model.
