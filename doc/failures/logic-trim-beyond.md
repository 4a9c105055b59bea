# Logic cases: the planted trim offset within reach at ss

## Seen
On the model fitted at ss in the last whole sign-off, `trim_beyond` missed `trim_rail` with the trim at
29 and status 0000a006. `cal_fail` was set, so the trim had touched the rail and come back.

## Cause
The case planted -15 ps at every corner. At ss the trim step, the reset pulse and the pump current put
that offset's balance at trim 33.7, only 2.7 codes past the rail, while the trim wanders about 3 codes
around its balance in lock (the other cases' `_trim` checks allow 3). The offset was not beyond reach
there.

## Fix
The testbench plants the offset whose balance needs trim 39, 8 codes past the top rail, from the
corner's own pump figures (the inverse of its balance formula), and checks the arithmetic as
`planted`. The offsets are -11.22 ps (typed tt), -12.82 ps (tt), -18.26 ps (ss) and -10.46 ps (ff).
The trim then ends at 31 with `cal_fail` set and lock low at every corner.
