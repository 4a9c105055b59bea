# Model: one spur line at ss on neither grid

## Seen
The model bench at ss (`signoff sim signoff/coot.toml model --corner ss --out
build/signoff/h2-model-ss`, RTL at commit 322895c) printed every figure and exited 1 on the spur
position check at N = 28, F = 2^19. Of the 16 lines off the word's 13 MHz grid, 15 sit on the grid
of the LMS gain cycle of 160 reference cycles, and one at 6844 Hz (-82.35 dBc) sits on neither. The
worst line of that word is -42.74 dBc, inside the -35 dBc row.

## Cause
The line is no line. Its peak is bin 5, the lowest the search takes, and its lobe's power centres
near bin 1, where the loop's slow wander over the 4096 cycles lies. The line's frequency is that
centre, so it sits a bin below its own peak and on no grid.

## Fix
The position check skips a peak whose lobe power centres more than a bin from the peak, since such a
skirt has no position of its own. It still counts in the spur level, so the figure does not get
better. Recomputed from the traces of the tt and ss runs above, every word's worst line is unchanged,
and at ss, F = 2^19 the 15 lines left off the word's grid all sit on the LMS gain cycle's grid. A
model test plants a drift at 0.8 of a bin beside a line on the grid and a line off it.
