# Model: loop rows on the wrong gain and without every selectable band

## Seen
The model bench took one gain for each band, the slope from vpre to 0.45 V, and judged the
bandwidth and margin rows in the band that an exact comparison at vpre picks and the one above it.
A band's gain changes along its control range (band 21 at tt tunes at 537, 774 and 812 MHz/V on
three segments), so the rows read the wrong gain wherever a band locks away from that chord. The
rows at ss read 0.649 MHz, 8 % above the 0.6 MHz limit. Band search also ends on a band by a count
of divider edges, not by an exact comparison, and no band it could pick other than those two was
measured.

## Cause
Band search (`coot_band`) calls a band fast when its count over 64 reference cycles exceeds
T = 64 (N + F) / N. A ring counts the floor or the ceiling of 64 f / (N fref), so a band may read
either way when its frequency at vpre lies between floor(T) / T and (floor(T) + 1) / T of the
target. The search ends on band b after it reads b slow and b + 1 fast:

| channel | T | either way between |
|---|---|---|
| 491.52 MHz | 67.216 | -0.32 and +1.17 % |
| 614.4 MHz | 65.755 | -1.15 and +0.37 % |
| 737.28 MHz | 64.816 | -1.26 and +0.28 % |

So the band below the exact band is selected when the exact band sits within the lower margin, and
the band above when it sits within the upper one, and either then locks away from vpre.

## Fix
The block measurement works out, for each channel, every band the search can end on from the
measured frequencies at vpre, walking out from the exact band until a band on each side cannot be
selected. For each selectable band it measures two VCO points 20 mV apart centred (on a 1 mV grid)
on the lock voltage, moving the pair until the lock voltage lies within 3 mV of its centre, and takes
the gain of the pair. The loop rows run over these bands only, each at its own gain and the pump
code that the logic applied at the channel. A band that needs a control voltage outside 0.20 to
0.45 V is left out and the bench's table says so. The SV model keeps its BAND_F0 and BAND_KV table.

## Runs
Model bench at tt (`signoff sim signoff/coot.toml model --corner tt --out build/signoff/h2-model-tt`,
schematic, transistors): two bands are selectable at each channel, every pair landed in its first
round, and the rows came to 1.113 to 1.176 MHz with 57.1 degrees. The 33 band points took 686 CPU s
of the bench's 1431.

| channel | band | at vpre | lock voltage | gain | bandwidth | margin |
|---|---|---|---|---|---|---|
| 491.52 MHz | 4 | -2.55 % | 0.342 V | 569 MHz/V | 1.176 MHz | 57.11 deg |
| 491.52 MHz | 5 | +0.66 % | 0.314 V | 561 MHz/V | 1.157 MHz | 57.19 deg |
| 614.4 MHz | 12 | -2.10 % | 0.338 V | 695 MHz/V | 1.147 MHz | 57.23 deg |
| 614.4 MHz | 13 | +0.31 % | 0.317 V | 687 MHz/V | 1.133 MHz | 57.29 deg |
| 737.28 MHz | 20 | -2.76 % | 0.345 V | 811 MHz/V | 1.113 MHz | 57.36 deg |
| 737.28 MHz | 21 | -0.86 % | 0.328 V | 813 MHz/V | 1.115 MHz | 57.35 deg |

Model bench at ss (`--out build/signoff/h2-model-ss`, schematic, transistors): the rows came to
0.761 to 0.829 MHz with 58.4 degrees, up from 0.649 MHz, because the bands lock where they tune
faster than the chord from vpre. The 33 band points took 494 CPU s of the bench's 1225.

| channel | band | at vpre | lock voltage | gain | bandwidth | margin |
|---|---|---|---|---|---|---|
| 491.52 MHz | 4 | -0.59 % | 0.312 V | 332 MHz/V | 0.829 MHz | 58.37 deg |
| 614.4 MHz | 12 | -2.34 % | 0.340 V | 382 MHz/V | 0.761 MHz | 58.72 deg |
| 614.4 MHz | 13 | -0.17 % | 0.306 V | 404 MHz/V | 0.805 MHz | 58.51 deg |
| 737.28 MHz | 22 | -1.27 % | 0.324 V | 460 MHz/V | 0.763 MHz | 58.71 deg |

At 737.28 MHz band 22 sits 0.01 % below the -1.26 % edge of the count window, so band 21 is left
out by 74 kHz at vpre. A drift of the ring between band search and this run's bias point would make
band 21 selectable there, locking near 0.45 V, and it has not been measured at its lock voltage.
