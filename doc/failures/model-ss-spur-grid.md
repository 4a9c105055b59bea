# Model: one spur line at ss on neither grid

## Seen
The model bench at ss (`signoff sim signoff/coot.toml model --corner ss --out
build/signoff/h2-model-ss`, RTL at commit 322895c) printed every figure and exited 1 on the spur
position check at N = 28, F = 2^19. Of the 16 lines off the word's 13 MHz grid, 15 sit on the grid
of the LMS gain cycle of 160 reference cycles, and one at 6844 Hz (-82.35 dBc) sits on neither. The
worst line of that word is -42.74 dBc, inside the -35 dBc row.

## Cause
Not looked into. The line lies about one bin (6348 Hz at 4096 cycles) above zero and 40 dB below the
worst line, at the edge of the range that the position check takes. Spur lines are taken from
10 kHz, so a line reported at 6844 Hz suggests that the lower edge and the printed frequency are not
the same estimate. An earlier ff run failed the same check at F = 2^19 on a gain that toggled
without repeating (see the note on the ss lock at 491.52 MHz).

## Fix
None yet. The bench still exits 1 at ss on this line.
