# Cycles: the DTC does not trim to a 737.28 MHz period

## Seen

The trim deck of the cycles bench drives the transistor DTC from the reference driver into the PFD
input and steps the code from 0 to 511 between two reference edges. With the DTC of 10:33 at tt and
gain 0, refd followed the source edge by 329.4 ps at code 0 and 2365.7 ps at code 511, a range of
2036.3 ps (160 CPU seconds for the 20.5 ns deck). Started in lock, the range must be 511/512 of a VCO
period, 1353.7 ps. Gain 0 is the fastest code, because every gain step starves the cells more.

## Cause

The gain DAC was sized for the shortest range of at least 2.4 ns, which it reaches near gain 200. The
plan also asks it to trim down to 1.2 ns, and at tt it stops at 2.04 ns. With the range 50 % long,
refd would carry an error of up to half a VCO period (0.68 ns) that follows the residue, so the
run could not start in lock.

## Fix

The bench stops at the trim with the nearest range and its gain code when no code comes within 1 %
of the target, instead of starting a run of hours that is not in lock.

The DTC was then redesigned so that its gain DAC spans 27 to 4 times ibn, which trims from 0.80 to
2.42 ns at tt. The range goes as one over a line in the gain code, so the bench now interpolates the
reciprocal of the range. From gains 136 (1301.7 ps) and 152 (1429.1 ps) it picked 143, which gave
1354.1 ps for the 1353.7 ps target (tt, three trim decks of 150 to 200 CPU seconds each).
With the gain DAC's mirrors at 16 times the fins, the same trim picked gain 150 (1250.2 ps at 136,
1372.0 ps at 152, 1355.3 ps at 150), and at ss gain 195 (1354.4 ps) after five decks.
