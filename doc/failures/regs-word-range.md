# Registers: words outside the VCO range were accepted

## Seen
N = 30 with F = 2^20 - 4096 asks for 805.9 MHz. The register block took it, and with enable set the
sequencer ran the band search and calibration toward a frequency that no band is characterised for.

## Cause
The registers clamped N to 16 to 30 and F to 20 bits but never checked the word as a whole.

## Fix
The registers compare the word with 450 and 800 MHz at the 26 MHz reference (18148431 and 32263876
in units of 2^-20) and show the result as STATUS bit 16 (out_of_range). While it is set the
sequencer stays off, so no lock is attempted. The logic case `out_of_range` checks both edges, a word
that leaves the range while the sequence runs, and a lock once the word is back in range. The logic
bench (`signoff sim signoff/coot.toml logic --corner tt --out build/signoff/h3-logic`) ran 17 cases
with no failure.
