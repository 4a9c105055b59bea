# Model: no lock at 491.52 MHz at ss

## Seen
The model bench at ss (`signoff sim signoff/coot.toml model --corner ss`) measured every block and
ran the SV model at each word of the sweep. Every word locked but the 491.52 MHz channel (N = 18,
F = 948558), which was still unlocked 150 us after enable with these codes:

| band | gain | trim | cal_done | cal_fail | vctrl |
|---|---|---|---|---|---|
| 4 | 255 | 14 | 1 | 1 | 0.3136 V |

Gain 255 is the top of the DTC gain DAC. LMS had run into the rail, so the sequencer failed the
calibration and lock stayed low. Band 4 (283 MHz/V) and the pump were fine: the linear rows of the
same run gave 0.703 MHz and 58.9 degrees there.

## Cause
The SV model took the DTC cell as a straight line in the gain code, the tangent of the measured
curve at the 737.28 MHz trim. The gain DAC takes current away from the cells' source, so the cell
follows a + b / (300 - code) and steepens toward the top codes, where the tangent falls further and
further below it. At 491.52 MHz sixteen cells must span 511/512 of a 2.035 ns period, which is a
cell of 126.9 ps. At ss the tangent at gain 192 reaches only 124.3 ps at gain 255. At tt and ff it
still reached (138.6 and 143.3 ps at gain 255), so only ss failed.

The DTC itself has the range. The curve through the ss probes and a probe run on transistors at the
gain it predicts agree:

| gain | tangent at 192 | curve | transistors (seed 1) |
|---|---|---|---|
| 192 | 84.4 ps | 84.4 ps | 84.4 ps |
| 233 | 110.3 ps | 125.9 ps | 125.8 ps |
| 255 | 124.3 ps | 179.3 ps | not run |

## Fix
The model bench writes the whole cell table (DTC_CELL, one value for each of the 256 gain codes)
into the params file and defines COOT_DTC_CELL_TABLE, so the SV model reads each code's cell from the
curve. The tangent stays among the measured figures, because the noise budget takes the dither of
one gain step at the 737.28 MHz trim.

The curve used to rest on the two probes and the trim, all near the 737.28 MHz trim. The block
measurement now also probes the gain that the curve gives for the 491.52 MHz cell, one edge at
code 0, and fits the curve through all four points. The bench prints the largest departure of a
probe from the curve: 0.27 % at tt (gain 201), 0.11 % at ss (gain 233) and 0.26 % at ff
(gain 173).

No RTL or design value changed. The design needs no change because the DTC reaches the cell with
about 20 codes to spare at ss on seed 1. Its margin over other mismatch draws is the DTC range row's
concern.

## Attempts
1. The params file of the failing ss run with the table added by hand, and a lock run alone at
   N = 18 (`python3 model/sim.py lock --n 18 --f 948558`). Lock came at 38.98 us with gain 234,
   trim 16 and cal_fail 0, for 0.5 CPU seconds. The same file without the table reproduced the
   failure (gain 255, cal_fail 1, no lock).
2. The whole bench at each corner with the fix (`signoff sim signoff/coot.toml model --corner tt`,
   then ss and ff), each with one ngspice process at a time (MEASURE_PROCESSES=1):

| corner | 491.52 MHz gain | lock | spur | bw | PM | jitter |
|---|---|---|---|---|---|---|
| tt | 200 | 53.90 us | -43.38 dBc | 1.060 to 1.146 MHz | 57.2 deg | 8.04 ps |
| ss | 234 | 53.90 us | -42.74 dBc | 0.649 to 0.721 MHz | 58.9 deg | 8.42 ps |
| ff | 172 | 53.90 us | -44.06 dBc | 1.264 to 1.343 MHz | 55.6 deg | 7.30 ps |

Every word locked at every corner, the near-integer words last. Jitter misses its limit on the
ring's device noise, as before.

The ff run printed every figure but exited 1 on the spur position check. At F = 2^19 the LMS gain
toggles between 100 and 101 in runs of 13 to 19 cycles, about 32 cycles a round, but never repeats
exactly within the 4096-cycle window, so the lines near 812.5 kHz are on neither grid. An earlier
ff run with the fix, before the DTC testbench changed, passed that check with a 32-cycle gain cycle
(spur -43.66 dBc, the other figures as above within 0.01).

The worst spur at tt moved from -44.40 dBc before the fix to -42.62 and -43.38 dBc in two runs with
it, between which the DTC testbench that this bench shares with the DTC bench changed. It comes
from F = 2^19, where sign-LMS toggles the gain in a limit cycle whose length (128 to 400 reference
cycles) follows small changes of the cell curve.
